# Planted fault: C1 and C2 exchanged does not fail S21

## Seen

The planted fault exchanges the series capacitor C1 and the shunt capacitors C2 of the tapped-capacitor output match in lna_top. The sign-off command ran the rf bench on the patched copy at every corner, and S21 stayed above the 10 dB limit everywhere, so the fault check failed with "no item of spec:s21 went from pass to fail".

| Corner | S21 clean (dB) | S21 with the fault (dB) | Loss (dB) |
|---|---|---|---|
| tt | 15.24 | 11.01 | 4.23 |
| ss_cold | 14.97 | 11.27 | 3.70 |
| ss_hot | 13.85 | 10.11 | 3.74 |
| ff_cold | 14.59 | 11.80 | 2.79 |
| ff_hot | 13.54 | 10.76 | 2.78 |

## Cause

C1 and C2 are in series across Ld, so their exchange keeps the tank's total capacitance and its tuning. Only the tap ratio changes: the 50 ohm load, which the match lifts to the 930 ohm of Ld at 2.44 GHz (C2 over C1 of 2.96), is lifted to only about 85 ohm after the exchange. The loss of 2.8 to 4.2 dB is smaller than the margin of 3.5 to 5.2 dB that the design keeps over the limit at every corner.

## What was tried

A second reading of the same slip was run: the instances keep their places and exchange their sizes, so C1 becomes one 23.7 um square MIM and C2 two 19.5 um squares. That costs less, 1.7 to 2.1 dB: S21 reads 13.56 dB at tt, 11.80 dB at ss_hot and 13.87 dB at ff_hot (local rf measurement at each corner on a patched copy of the top level, trimmed codes 7, 7 and 7).

The sizing was run for Ld of 7, 8 and 10 nH (`python3 -m lna.sizing --ld 8e-9`). C2 over C1 rises only from 2.96 to 3.37, because Ld's own loss sets the tank resistance, so a larger Ld would not make the exchange cost much more. The design is kept as it is, because a design is never made weaker so that a fault gets caught.

## Status

The fault stays in signoff/lna.toml as it is planned, and its failed catch is listed in signoff/pending. A fault that the specification rows do catch (for example the model fault of TRIM0 and TRIM3 exchanged) comes with the model bench.

## Command

    signoff run signoff/lna.toml

with the fault's run in build/signoff/lna/faults/tapped_cap_swapped.
