# Planted fault: EN and TRIM3 exchanged at the bias DAC

## Fault

The model fault is a pin-order slip in the top level: at the instance of bias_dac, the EN and TRIM3 pins are exchanged (tests/faults/dac_enable_trim3_swapped.patch). The DAC's enable then follows TRIM3 and its most significant trim input follows EN, so the DAC is off at codes 0 to 7 and gives the currents of codes 8 to 15 at codes 8 to 15. The top level stays schematic in every run, so the slip reaches the simulated netlist, where a slip in the drawn core or DAC would not (their extracted netlists are simulated).

## Result

The slice reads 0.04 to 0.09 µA at codes 0 to 7 and 102% to 130% of its target at codes 8 to 15, so the trim still finds a code (8 at every corner). The fit still returns numbers: S21 at code 0 is -27.3 to -29.7 dB against 14.9 to 15.6 dB at code 15, so the gm law takes an exponent near 8, and the model at code 8 lies about 16 dB below the transistors. With the bent gain law through codes 0, 4 and 15 (see "Model: gain in low-power mode"), the same exchange gave s21_error_db of 52.2 to 65.8 dB at the five corners on the schematic, and the sign-off's fault check on the extracted blocks 32.8 to 35.1 dB. The model bench on the patched copy (local contexts, extracted core and DAC) reads:

| Corner | Clean code | Clean s21_error_db | Fault code | Fault S21, model / transistors (dB) | Fault s21_error_db |
|---|---|---|---|---|---|
| tt | 7 | 0.110 | 8 | -1.60 / 15.17 | 16.77 |
| ss_cold | 8 | 0.094 | 8 | -2.23 / 15.00 | 17.23 |
| ss_hot | 7 | 0.126 | 8 | -2.67 / 14.28 | 16.95 |
| ff_cold | 7 | 0.104 | 8 | -1.27 / 15.21 | 16.49 |
| ff_hot | 7 | 0.143 | 8 | -1.64 / 14.57 | 16.21 |

Every corner fails model_s21 by far more than 0.5 dB plus the clean error, and no run crashed. This was the first attempt, so no other slip was tried.

Since the cubic is fitted at codes 0 and 15 as well, the cubic fit of the patched copy finds no compression at code 0: with the DAC off, the output grows faster from -25 to -16 dBm than the input (a3 of -12.26 /V² at tt and -22.46 /V² at ff_hot). A first version of that fit stopped the bench there with exit 1, which left model_s21 without a figure, and the sign-off counts a bench that stops as no catch. The bench now keeps the small-signal comparison when no compression law can be fitted, because the gain law does not use the cubic: it prints s21_error_db and leaves p1db_dbm and iip3_dbm unprinted, with the reason in its log, so those two rows read "not measured" in such a run. `signoff sim signoff/lna.toml model --corner tt` on a patched copy of the resonant design then gave s21_error_db = 16.08 (model -1.48 dB against 14.60 dB for the transistors at code 8), and p1db and iip3 not measured. The other corners were not run on this copy; the sign-off's faults check runs the row at every corner.

The compression law is now fitted at code 15 and at the trimmed code (see "Model: compression law against the transistors"). On the patched copy the trim lands on code 8, where the DAC is on, so the law is fitted there and the bench prints P1dB and IIP3 again: `signoff sim signoff/lna.toml model --corner tt` on a patched copy of the 17 nH design gave s21_error_db = 16.08 (model -1.48 dB against 14.60 dB at code 8), p1db_dbm = -20.81 and iip3_dbm = -9.66. On a patched copy of the split tank (10 nH with a 0.16 pF MIM at M1's drain) the same command gave s21_error_db = 17.70 (model -2.36 dB against 15.34 dB at code 8), p1db_dbm = -18.17 and iip3_dbm = -7.34. The bench still prints s21_error_db when no law can be fitted: with the law's fit forced to fail on the unpatched split design at tt, it printed s21_error_db = 0.1676, left P1dB and IIP3 unprinted and exited 0.

## Slips not chosen

TRIM0 and TRIM3 exchanged was not run, because it only relabels codes and the trim brings the core current back to its target. A slip in the schematic of lna_core or bias_dac does not reach the extracted netlists that every bench simulates.

## Command

The project was copied to build/model/faultcopy/ without build/ (the extracted netlists and build/lna.osdi copied in), the patch applied with `patch -p1`, and `python3 -m lna.benches.model` run there at each corner with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and SPICE_USERINIT_DIR set from a local context, as the sign-off command sets them. The clean column is `signoff sim signoff/lna.toml model --corner CORNER` on the unpatched tree, which gave the same figures as the local runs there.
