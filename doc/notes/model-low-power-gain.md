# Model: gain in low-power mode

## Seen

With gm = gm_nom (I/I_nom)^gm_exp fitted through codes 0 and 15, the model with low_power=1 lay above the transistors' S21 at 2.44 GHz in low-power mode at the trimmed code, by more than the 0.5 dB of the project's row model_lp_s21 at four corners. Model bench, every block from its schematic (`signoff sim signoff/lna.toml model --corner CORNER --schematic --samples 0`):

| Corner | Code | Transistors (dB) | Model (dB) | Error (dB) |
|---|---|---|---|---|
| tt | 7 | 14.024 | 14.620 | 0.596 |
| ss_cold | 8 | 14.631 | 15.084 | 0.453 |
| ss_hot | 8 | 13.466 | 14.021 | 0.555 |
| ff_cold | 7 | 13.858 | 14.433 | 0.574 |
| ff_hot | 7 | 12.692 | 13.441 | 0.749 |

## Cause

The input resistance and the tank's loss, which the model holds, barely move with the current. At tt the transistors' input impedance at the carrier is 43.0 - j15.2 ohm at code 7 and 42.4 - j20.8 ohm in low-power mode, and the output impedance 42.6 - j11.1 and 41.4 - j9.9 ohm. The larger input reactance costs about 0.1 dB of match.

The rest is the gain law. The transistors' S21 at tt, at full power (codes 0, 4, 8, 12 and 15) and in low-power mode at the same codes, from `benches/model_sp.spice`:

| Current over nominal | 0.35 | 0.43 | 0.51 | 0.59 | 0.65 | 0.70 | 0.86 | 1.02 | 1.18 | 1.30 |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 (dB) | 12.31 | 13.41 | 14.20 | 14.79 | 15.14 | 15.38 | 15.96 | 16.34 | 16.58 | 16.69 |

The exponent of the gain against the current is about 0.62 near 0.4 of nominal and 0.12 near 1.24, so it falls steadily as the current rises. That is how M1's gm behaves between moderate inversion and velocity saturation, and M2's source impedance, which rises at low current, would add to it; the two shares were not separated. A power law through 0.70 and 1.30 takes the mean exponent there (0.24 at tt), which is right across the trim span and too shallow at half current.

## Fix

gm's exponent now changes linearly with the logarithm of the current, ln(gm / gm_nom) = gm_exp x + gm_bend x² / 2 with x = ln(I / I_nom), fitted through three full-power codes (0, 4 and 15) that one ngspice run sweeps. The fit still sees full-power runs only. The third code sits in the lower half of the span, where the exponent changes fastest, and away from the codes that the trim picks (6 to 9). Through codes 0, 8 and 15 the law would have missed by up to 0.14 dB at ff_hot, and through 0, 12 and 15 by up to 0.21 dB, computed from the same runs. gm_bend came out at -0.35 to -0.55.

| Corner | Code | Low power, transistors / model (dB) | Error (dB) | Full power, error (dB) |
|---|---|---|---|---|
| tt | 7 | 14.024 / 14.011 | 0.012 | 0.003 |
| ss_cold | 8 | 14.631 / 14.636 | 0.004 | 0.001 |
| ss_hot | 8 | 13.466 / 13.447 | 0.019 | 0.004 |
| ff_cold | 7 | 13.858 / 13.832 | 0.027 | 0.004 |
| ff_hot | 7 | 12.692 / 12.604 | 0.089 | 0.011 |

With the core, the detector and the test multiplexer extracted and the DAC from its schematic (its drawing has no low-power units yet), the low-power error was 0.011, 0.005, 0.016, 0.030 and 0.092 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (transistors 13.652, 13.757, 12.587, 14.060 and 12.967 dB), and the full-power error 0.011 dB at most.

The same runs with EN and TRIM3 exchanged at the DAC's instance, on a patched copy, gave s21_error_db of 52.2 to 65.8 dB at the five corners, so the model fault is still caught.

## Command

    signoff sim signoff/lna.toml model --corner tt --schematic --out build/sim_model_tt --samples 0

and, for the extracted blocks with the DAC as schematic, the same command on a copy of signoff/lna.toml whose bias_dac entry has no layout key.

and the transistors at more codes with `python3 -m lna.deck model_sp --corner tt --schematic --set "codes=( 0 4 8 12 15 )" --set "low_power_codes=( 0 4 8 12 15 )"`.
