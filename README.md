# 2.44 GHz low-noise amplifier for SKY130

This IP is the low-noise amplifier of a Bluetooth Low Energy receiver for a wearable medical patch. It is a single-stage, inductively source-degenerated cascode of nfet_01v8 with a middle inductor LM between the input device M1 and the cascode M2. A 4-bit bias DAC sets the core current through a cascoded 1:25 replica, and a DC test mode lets a production tester check gain and bias with a CW source and DC meters. The detector voltage or a 1:25 slice of the core current is placed on one TEST pin, and a Python routine trims the bias code against the slice current.

```
              VDD (1 nH, 0.1 ohm)                          VDDA
               |        Cdec                                 |
               Ld                                   +--------+---------+
               +--- C1 ---+--- RFOUT (50 ohm)       | bias_dac         |
               |          C2   |   Rbleed           | IREF mirror,     +-- VB --- replica MR, MRC
     VCAS --- M2          |    +--- detector ---+   | 70 % + 4 % x code|
     Ccas      |         VSS                    |   | VCAS, DETB       +-- VCAS
              LM                                |   +------------------+
               |                 MS --- MSC ----+--- test_mux --- TEST
 RFIN - Cin - Lg - M1 (gate fed from VB through Rfeed)
                   |
                   Ls --- VSS
```

Every circuit is hand-written SPICE on the SKY130 PDK: one block a file in `cells/`, with the reason for each size beside the device. Inductors are lumped models with a Q of 10 at 2.44 GHz (`models/ind_q10.spice`), capacitors are cap_mim_m3_1 and resistors res_high_po.

## Results

Every figure below comes from the schematic (transistors with junction areas, no layout yet), from the sign-off run `signoff run signoff/lna.toml` of `make check` on this revision (the figures are in `build/signoff/lna/spec/values.csv` after the run), and is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row says otherwise. The bias rows include 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst (schematic) | Corner | Typical (tt) |
|---|---|---|---|---|
| S21 at 2.44 GHz, after trim | at least 10 dB | 13.54 dB | ff_hot | 15.24 dB |
| NF, 2.40 to 2.48 GHz, after trim | at most 5 dB | 3.46 dB | ss_hot | 2.86 dB |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.9 dB | ff_hot | -21.0 dB |
| Rollett K, 0.1 to 10 GHz, codes 0, 15 and trimmed | above 1 | 6.49 | ff_cold | 8.13 |
| Core current after trim, 30 samples | 2.2 to 2.8 mA | 2.337 to 2.756 mA | ss_cold | |
| Core current at code 8, untrimmed, 30 samples (reported) | 2.2 to 2.8 mA | 2.420 to 2.695 mA | ss_cold | |
| Detector gain estimate against S21, -25 dBm | at most 2 dB | 0.87 dB | ff_hot | 0 dB (calibration) |
| Supply power, code 15, detector test mode | at most 10 mW | | | 6.53 mW |
| Whole circuit from power-up, transient gain | at least 10 dB | 13.49 dB | ff_hot | 15.17 dB |
| Model S21 against the transistors | at most 0.5 dB | not built | | |
| Input P1dB, IIP3 (model, stretch) | -18 dBm, -8 dBm | not built | | |

The typical column is the rf, detector, power and whole benches at tt from the same run. The curves at tt are in `doc/img/rf_tt.png` (`make plots`).

![S-parameters, noise figure and K at tt](doc/img/rf_tt.png)

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. It runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`. |
| ngspice 45 | every simulation |
| SKY130 PDK under `PDK_ROOT` (`sky130A`) | device models |
| Python 3.11 with `requirements.txt` | benches, measurement, trim, tests |
| GNU make, patch | targets, planted faults |

## Getting started

Set up the Python packages once with `python3 -m pip install -r requirements.txt`, and then use these two commands:

- `make sim` runs every bench at tt and prints the results table.
- `make check` runs `signoff run signoff/lna.toml` on every corner, sample and planted fault, and then the pytest cases of the measurement code.

Other targets: `make sizing` (gm/ID tables from ngspice and the first-cut sizes), `make calibrate` (the detector constant in `lna/calibration.json`), `make middle-inductor` (the study in `doc/middle_inductor.md`) and `make plots`.

## Pins

| Pin | Kind | Notes |
|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked by Cin |
| RFOUT | RF output | 50 ohm through the tapped-capacitor match, DC path through Rbleed |
| VDD | core supply | 1.62 to 1.98 V, 2.5 mA at tt |
| VDDA | bias and test supply | same range |
| VSS | ground | |
| IREF | reference | 10 uA drawn out of the pin by the tester or the receiver |
| TRIM0 to TRIM3 | trim code | binary, TRIM0 is the least significant bit |
| EN | enable | low: no bias current, M1's gate pulled to VSS |
| TEST_EN, TEST_SEL | test mode | see the mode table |
| TEST | analog test pin | detector voltage or slice current |

| EN | TEST_EN | TEST_SEL | Mode | TEST |
|---|---|---|---|---|
| 0 | x | x | off | high impedance |
| 1 | 0 | x | amplifier, detector off, slice current to VDDA | high impedance |
| 1 | 1 | 0 | detector test | detector voltage (voltmeter of 10 Mohm or more) |
| 1 | 1 | 1 | slice test | slice current, with TEST held at 0.9 V |

The DAC gives 70 % + 4 % x code of the nominal bias, so code 0 is 70 % and code 15 is 130 %. Code 8 is the untrimmed reference.

## Production test

1. Trim: in slice test mode, hold TEST at 0.9 V and read its current at every code. `lna.trim.trim(measure, 100e-6)` returns the code whose reading is nearest 100 uA. It steps all 16 codes, so a non-monotonic DAC is handled, and it stops with an error for a target outside the span of readings or a reading that is missing, negative or not a number.
2. Gain: in detector test mode at the trimmed code, read TEST with RF off and with a -25 dBm CW tone at 2.44 GHz on RFIN. The gain estimate is G = 10 log10(dV / c) + 25 dB, with c from `lna/calibration.json` (`lna.detect.gain_estimate_db`).

## Middle inductor

LM is sized together with the cascode node capacitance and Cgd1 so that the drain load of M1 stays close to resistive (0.375 nH, a 31 ohm load within 9 degrees from 0.1 to 10 GHz). A larger LM that resonates the node near 2.44 GHz turns the drain load inductive, and Cgd1 then pulls Re{Zin} down. The study in `doc/middle_inductor.md` sweeps LM from a short to 8 nH with the input matched again for each value and gives the trade between S21, S11 and stability.

## Open items

`signoff/pending` lists what is not built or not met, and CI prints it with every run. In short: the Verilog-A model and its rows, the drawn core and bias DAC, the model and layout faults, the runs at the crossings of the ranges, and the datasheet. The planted circuit fault (C1 and C2 of the output match exchanged) costs 2.8 to 4.2 dB of S21 but leaves 10.11 dB at worst, so the S21 row does not catch it. It is listed as open, and `doc/notes/fault-tapped-cap-swap.md` gives the figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | lna_core, bias_dac, detector, test_mux and lna_top |
| `models/` | the Q = 10 inductor model |
| `benches/` | the fixture and the power deck |
| `lna/` | ngspice runs, measurement, trim, sizing, studies; `lna/benches/` holds the command benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, middle-inductor study, plots |
