# Planted fault: C1 and C2 exchanged fails S21 at one corner only

## Seen

The planted fault exchanges the values of the series capacitor C1 and the shunt capacitors C2 of the tapped-capacitor output match in lna_top. On the first core, S21 stayed above the 10 dB limit at every corner (10.11 dB at worst, at ss_hot), so no row caught it. On the present design, with the pad, the drain snubber and Ld at 8 nH, the rf bench on the patched copy reads (extracted core and DAC, trimmed codes 7 and 8):

| Corner | S21 clean (dB) | S21 with the fault (dB) | Loss (dB) |
|---|---|---|---|
| tt | 15.10 | 11.97 | 3.13 |
| ss_cold | 15.00 | 13.96 | 1.04 |
| ss_hot | 14.20 | 13.19 | 1.01 |
| ff_cold | 15.15 | 10.09 | 5.06 |
| ff_hot | 14.50 | 9.38 | 5.12 |

So spec:s21 fails at ff_hot, by 0.62 dB, and the fault is caught there alone.

## Cause

C1 and C2 are in series across Ld, so their exchange mostly keeps the tank's tuning and changes the tap ratio. Now that the 250 fF pad is part of the shunt side, the exchange also moves the resonance: up at the fast corners, where the MIMs are smallest, and so the loss is largest there.

## What was tried

On the first core: the value exchange, the exchange of instance sizes (1.7 to 2.1 dB of loss), and Ld of 7 to 10 nH in the sizing, which barely raised C2 over C1. The design was never made weaker so that the fault would be caught.

## Status

The fault stays in signoff/lna.toml. Its catch rests on one corner with 0.6 dB of margin, so a later change to the output match can lose it again; the fault run of the sign-off shows that at once.

## Command

    signoff run signoff/lna.toml

with the fault's runs in build/signoff/lna/faults/tapped_cap_swapped.

## With the resonant middle inductor

With LM at 17 nH, the L-match and C2 as two 7.5 um MIMs, the patched copy reads S21 of 10.06 dB at tt, 11.98 at ss_cold, 11.30 at ss_hot, 8.13 at ff_cold and 7.50 at ff_hot at the design's codes (scratch band runs on the extracted core), and the trimmed rf bench on a patched copy gives 7.50 dB at ff_hot (`signoff sim signoff/lna.toml rf --corner ff_hot`). The fault now fails s21 at two corners.

## With the tank split

With LM at 10 nH and the MIM at M1's drain, the trimmed rf bench on a patched copy (`signoff sim signoff/lna.toml rf --corner C`, extracted core and DAC, schematic detector) reads S21 of 11.58 dB at tt, 12.91 at ss_cold, 11.97 at ss_hot, 10.15 at ff_cold and 9.36 at ff_hot. The fault fails s21 at ff_hot alone again, by 0.64 dB, because the design's gain rose by about 0.7 dB with the split. No other row moves with it: the detector's estimate follows S21 through the same output, and the whole bench is too long to rerun at every corner for a fault.
