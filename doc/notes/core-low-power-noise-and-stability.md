# Core: noise and stability in low-power mode

## Seen

With LOW_POWER high the core runs at half current from the full-power trim code. Before the mode's rows were written, the S-parameters and noise were run at every corner in both modes, at code 7, on the extracted core with the DAC from its schematic (scratch runs of the rf_sp and rf_noise decks, 2026-12-22).

- K held at every corner and code, because the cascode gate resistor (added for the output's negative conductance above 10 GHz) already removes the cause of the low-power instability that the design review showed on the earlier core. The least low-power K was 3.76 (code 15, ff_hot) and the least mu from 10 to 30 GHz 1.0043.
- The noise figure in low-power mode was 5.01 dB at ss_hot and 4.69 dB at ff_hot, against the 5 dB row. S21 at the trimmed code was 11.28 dB at ss_hot.

## Cause

At half current M1's gm falls by about 1/sqrt(2), and every loss in front of or beside it weighs more. A noise breakdown at ss_hot, low power, 2.48 GHz gave the source 31.9% of the output noise, the cascode gate resistor 8.2%, Lg 5.8%, Ls 3.3% and LM 3.2%. The 45 ohm resistor's noise voltage reaches M2's source, which the middle inductor's tank holds at a high impedance near the carrier, so M2 passes it on.

## Fix

A series 2 nH and 2.1 pF (32 um MIM) across the gate resistor resonates at 2.44 GHz and shorts it in the band, with 3 ohm of coil loss. From 10 to 30 GHz the branch is over 100 ohm, so the resistor still damps M2's source load there. Tried first, a plain 1 nH across the resistor took K to -0.61 at ss_hot at full power (10 GHz), because it also bypassed the resistor where it is needed.

| Corner, code 7 | NF full / low power (dB) before | after | least K, low power, after | least mu 10 to 30 GHz after |
|---|---|---|---|---|
| tt | 3.14 / 3.97 | 2.91 / 3.70 | 5.61 | 1.0033 |
| ss_hot | 3.96 / 5.01 | 3.60 / 4.59 | 6.95 | 1.0027 |
| ff_hot | 3.73 / 4.69 | 3.53 / 4.48 | 5.22 | 1.0038 |
| ss_cold | 2.67 / 3.38 | 2.41 / 3.07 | 6.20 | 1.0025 |

S21 at full power rises by about 1 dB (14.89 dB at ss_hot, code 7) and S11 stays under -16 dB at the trimmed code. At ff_cold the scratch noise run stopped on a failed operating point in the schematic DAC, which the sign-off runs on the extracted DAC do not show; its S-parameters gave a low-power K of 4.66 or more. The sign-off run's figures are in the datasheet.

## Command

    python3 /work/scratch/lp/var.py NAME CORNER 7 '[[pattern, replacement], ...]'   (scratch, not in the project)
