# 2.44 GHz low-noise amplifier for SKY130

This IP is the low-noise amplifier of a Bluetooth Low Energy receiver for a wearable medical patch. It is a single-stage, inductively source-degenerated cascode of nfet_01v8 with a middle inductor LM between the input device M1 and the cascode M2. A 4-bit bias DAC sets the core current through a cascoded 1:25 replica, and a DC test mode lets a production tester check gain and bias with a CW source and DC meters. The detector voltage or a 1:25 slice of the core current is placed on one TEST pin, and a Python routine trims the bias code against the slice current.

```
              VDD (1 nH, 0.1 ohm)                          VDDA
               |     Cdec, Rdamp + Cdamp                     |
               Ld                                   +--------+---------+
               +--- C1 ---+--- RFOUT (50 ohm, pad)  | bias_dac         |
               |          C2   |   Rbleed           | IREF mirror,     +-- VB --- replica MR, MRC
     VCAS --- M2 -- Rsnub |    +--- detector ---+   | 70 % + 4 % x code|
     Ccas      |  + Csnub VSS                   |   | VCAS, DETB       +-- VCAS
              LM (resonant with the node)       |   +------------------+
               |                 MS --- MSC ----+--- test_mux --- TEST
 RFIN - Cin - Lg - M1 (gate fed from VB through Rfeed)
  (pad)            |
                   Ls --- VSS
```

Every circuit is hand-written SPICE on the SKY130 PDK: one block a file in `cells/`, with the reason for each size beside the device. Inductors are lumped models with a Q of 10 at 2.44 GHz (`models/ind_q10.spice`), capacitors are cap_mim_m3_1 and resistors res_high_po, with one res_generic_po in the decoupling's damping branch. The core (M1, M2, the slice, the replica and their resistor copies) and the bias DAC are drawn by Magic scripts in `layout/` and signed off as blocks; every bench simulates their extracted netlists. The detector, the test multiplexer and the top level stay schematic, with estimated wire loads, and the fixture puts a 250 fF pad on RFIN and RFOUT.

## Results

Every figure below comes from the sign-off run `signoff run signoff/lna.toml` of `make check` on this revision (figures in `build/signoff/lna/spec/values.csv` after the run), on the extracted core and bias DAC with the detector, the test multiplexer and the top level as schematic. The sign-off table marks these rows "met on the schematic" because those two blocks are not drawn; `build/signoff/lna/netlists/lna_core.spice` and `bias_dac.spice` of the run begin "extracted by Magic". Each figure is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row says otherwise, and the bias rows include 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst (extracted core) | Corner | Typical (tt) |
|---|---|---|---|---|
| S21 at 2.44 GHz, after trim | at least 10 dB | 14.19 dB | ss_hot | 15.09 dB |
| NF, 2.40 to 2.48 GHz, after trim | at most 5 dB | 3.75 dB | ss_hot | 3.06 dB |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.5 dB | ff_cold | -19.6 dB |
| Rollett K, 0.1 to 10 GHz, codes 0, 15 and trimmed | above 1 | 2.30 | ff_cold | 2.67 |
| Core current after trim, 30 samples | 2.2 to 2.8 mA | 2.299 to 2.637 mA | ff_cold (low end) | |
| Core current at code 8, untrimmed, 30 samples (reported) | 2.2 to 2.8 mA | 2.412 to 2.719 mA | ss_cold (high end) | |
| Detector gain estimate against S21, -25 dBm | at most 2 dB | 1.00 dB | ff_hot | 0 dB (calibration) |
| Supply power, code 15, detector test mode | at most 10 mW | | | 6.60 mW |
| Whole circuit from power-up, transient gain | at least 10 dB | 14.14 dB | ss_hot | 15.03 dB |
| Model S21 against the transistors | at most 0.5 dB | not built | | |
| Input P1dB, IIP3 (model, stretch) | -18 dBm, -8 dBm | not built | | |

The rf and bias benches also print figures that no row of the specification holds. From the same run, on the extracted core:

| Figure | Aim | tt | Other corners |
|---|---|---|---|
| LM resonance with the cascode node | 2.2 to 2.7 GHz at tt | 2.436 GHz | 2.389 to 2.490 GHz |
| Worst in-band S22 | -8 dB at tt | -18.0 dB | -9.3 to -8.2 dB |
| Least Re{Zin}, 0.1 to 10 GHz, codes 0, 15 and trimmed | above 0 | 0.29 ohm (at 10 GHz, where the pad dominates) | 0.27 ohm or more |
| S21 peaks above 0 dB below 1.5 GHz | none | none | none |
| Highest S21 below 1.5 GHz (the pass band's skirt at 1.5 GHz) | reported | 0.70 dB | 2.57 dB at most (ss_cold) |
| M1, MS, MR and MSC over Vdsat at code 15, both modes, 30 samples | 100 mV | 214 mV | 137 mV at least (ff_hot) |

The drawn blocks pass their own sign-off (`signoff run signoff/lna_core.toml` and `signoff/bias_dac.toml`, both SIGNOFF PASS in the same `make check`): zero DRC errors, LVS matched, and their rows met on the extracted netlists at every corner (slice-to-core ratio error 1.93% at worst, within the core's own 2%; DAC output 69.98 to 71.29 uA at code 0 and 129.96 to 132.30 uA at code 15). The runs at the crossings of the ranges are in `doc/crossings.md` (`make crossings`). The curves at tt are in `doc/img/rf_tt.png` (`make plots`, extracted core), and the layouts in `doc/img/lna_core_layout.png` and `doc/img/bias_dac_layout.png` (`make layout-plots`).

![S-parameters, noise figure and K at tt](doc/img/rf_tt.png)

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. It runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`. |
| ngspice 45 | every simulation |
| Magic 8.3 with the kit's magicrc | drawing the core and the DAC (`make layout`); signoff also uses it, Netgen and KLayout for DRC, LVS and extraction |
| SKY130 PDK under `PDK_ROOT` (`sky130A`) | device models |
| Python 3.11 with `requirements.txt` | benches, measurement, trim, tests |
| GNU make, patch | targets, planted faults |

## Getting started

Set up the Python packages once with `python3 -m pip install -r requirements.txt`, and then use these two commands:

- `make sim` runs every bench at tt and prints the results table.
- `make check` draws the core and the DAC, runs `signoff run` on `signoff/lna_core.toml`, `signoff/bias_dac.toml` and `signoff/lna.toml` on every corner, sample and planted fault, and then the pytest cases of the measurement code. It takes about 21 minutes on 8 cores.

Other targets: `make layout` (the GDS of both drawn blocks in `build/gds/`), `make sizing` (gm/ID tables from ngspice and the first-cut sizes), `make calibrate` (the detector constant in `lna/calibration.json`), `make middle-inductor` (the study in `doc/middle_inductor.md`), `make crossings` (the runs in `doc/crossings.md`), `make plots` and `make layout-plots`. Run these one at a time, because each one draws the layouts again in `build/`.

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

LM resonates with the capacitance of the cascode node, M1's drain and M2's source with their wires, at 2.44 GHz: 7 nH against 0.61 pF on the extracted core at tt. The rf bench reads that capacitance from the operating point, with M1's gate and source and M2's drain held at AC ground, and prints the resonance. The input is matched around the inductive drain load that LM gives M1 (Lg 7 nH, Ls 2.2 nH), and the slice and replica carry res_high_po copies of 25 times LM's series resistance.

`make middle-inductor` compares LM resonant with LM shorted, each with the input matched again, at the same core current (`doc/middle_inductor.md`, extracted core at tt). The resonant LM adds 0.77 dB of S21 and takes 0.19 dB off the worst in-band NF. It costs 14 mV of M1's headroom at code 15 and 4 dB of S11 margin (-15.0 against -19.1 dB), because Ls must double. K rises from 2.07 to 2.88. A 2 nH LM gives 0.4 dB more S21 than the resonant one at tt, but K then falls to 1.61.

The extracted M2 has about 43 fF between drain and source. With LM's capacitive node at its source, that gives M2's drain a negative conductance above 5 GHz, so a snubber (700 ohm and 40 fF) from M2's drain to ground keeps K above 2. With the output match tuned again around it, S21 at tt went from 17.2 dB (with K at -136) to 15.1 dB (`doc/notes/core-cascode-drain-instability.md`).

## Open items

`signoff/pending` lists what is not built or not met, and CI prints it with every run: the Verilog-A model with its rows and its planted fault, the datasheet, and the core's slice ratio at one crossing of the ranges (2.13% against the core's own 2%, at fast devices with slow passives; `doc/notes/crossing-slice-ratio.md`). Both planted circuit faults are caught. Lg and Ls exchanged drops S21 to 3.5 to 5.0 dB at every corner with the trim still working. C1 and C2 exchanged is caught at ff_hot only (9.38 dB), with 0.6 dB to spare (`doc/notes/fault-tapped-cap-swap.md`). The planted layout fault (the slice gate tied to M1's gate net) fails LVS of the core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | lna_core, bias_dac, detector, test_mux and lna_top |
| `layout/` | Magic scripts of the drawn core and DAC, and the layout plot script |
| `models/` | the Q = 10 inductor model |
| `benches/` | the fixture, the power deck and the decks of the drawn blocks' own sign-off |
| `lna/` | ngspice runs, measurement, trim, sizing, studies; `lna/benches/` holds the command benches |
| `signoff/` | the configurations (the amplifier, the core and the DAC), the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, middle-inductor study, crossings, plots |
