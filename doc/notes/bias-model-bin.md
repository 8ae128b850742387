# Slice and replica in another model bin

## Seen

With the first core sizes (M1 w = 100 um in 20 fingers, slice and replica single 4 um fingers, all at l = 0.15 um), the core ran 15% above 25 times the replica at tt and code 8 (2.93 mA against 102 uA), and the slice read the same 15% low. The resistor copies explained only about 1.5% of it.

## Cause

ngspice picks the sky130 nfet_01v8 parameter bin from the instance's total width, not the finger width. The w >= 7 um bin and the 3 to 5 um bin differ, so a 4 um device carries about 19% less current per micrometre than the same finger inside a 100 um device. At Vgs = 0.75 V, Vds = 0.45 V, tt and l = 0.15 um:

| Instance | Current per 4 um finger |
|---|---|
| w = 100, nf = 25 | 32.3 uA |
| w = 8, nf = 2 | 32.3 uA |
| w = 4, nf = 1 | 26.1 uA |

At l = 0.35 um the gap is about 8%.

This holds for ngspice without the kit's start-up file. With it (`set ngbehavior=hsa`), which the sign-off runs and every run of the project's own code use, the bin follows the finger width, and at the same bias a 4 um finger carries 25.9 uA against 32.5 uA for a 5 um finger, the same current per micrometre. Under the sign-off runs the 15% of the first core is therefore not explained by the bin alone. The placeholder resistor copies of that core also differed from 25 R_Ls and 25 R_LM, and that run was not repeated to split the two causes.

## Fix

Every copy of M1 or M2 has the same finger width as the device it copies and at least 7 um of total width, so that it lands in the same bin with or without the start-up file. The core now uses two fingers for the slice and the replica (w = 10, nf = 2 against M1's w = 250, nf = 50), and the ratio error without mismatch is within 1.8% at every corner. The cascode bias diode in the bias DAC (w = 1.6 um) sits in another bin than M2. Its offset is taken up by the resistor value at tt, and it tracks M2 across the corners.

## Command

An operating point of the instances in the table, side by side in one scratch deck at tt, with `print @m.X.msky130_fd_pr__nfet_01v8[id]` for each. The system-level figure came from `signoff sim signoff/lna.toml bias --corner tt --samples 0` on the first core.
