# Core: compression after the tank split, and three attempts at the stretch rows

## Seen

With LM at 17 nH alone, M1's drain sat at about 710 ohm at the carrier and swung into triode near the 1 dB point, so the input P1dB was -20.7 dBm at tt and -23.0 dBm at ff_hot on the transistors (`doc/notes/core-resonant-compression.md`). Splitting the tank between a smaller LM and a MIM from M1's drain to ground brings that impedance down while the measured resonance stays near the carrier. The middle-inductor study (`make middle-inductor`, tt) shows the compression at -18 dBm falling from 2.12 dB at 17 nH to 1.11 dB at 10 nH, and then only to 0.99 dB at 8.5 nH and 0.76 dB at 7 nH, although the drain impedance keeps falling (435, 360 and 282 ohm).

## Cause

Below about 10 nH, M1's drain no longer limits. Near the 1 dB point the current in LM, which is M2's source current, swings from 0.11 to 4.68 mA around its 2.44 mA bias at ff_cold (7 nH with a 10.5 um MIM, -18 dBm, a CW transient with LM's current saved). The tank passes 2.4 to 2.8 times M1's signal current into M2, and M2 nearly cuts off on the troughs. This is the class-A limit of the cascode's bias current, and it follows the transconductance from the source to M2's current rather than the drain impedance. A higher cascode gate makes it worse (+50 mV and +100 mV on VCAS raised the compression at -18 dBm at ff_cold from 1.44 to 1.70 and 2.03 dB), and a smaller load inductor too (Ld of 5 nH matched again compressed by 1.54 dB against 1.48 dB at 6 nH), because the output then needs more of M2's current for the same power. So the input P1dB rises only when less of the input's power reaches M2's current, which takes gain and noise figure: more Ls (degeneration) or a lower transfer. Both raise the share of the noise made behind M1. At tt the 45 ohm cascode gate resistor gives 2.5 % of the output noise with 17 nH alone, 5.0 % with the design and 9.4 % with 7 nH and Ls of 3 nH (`.noise` with each device's contribution at 2.44 GHz), because its noise drives the low-impedance series path of LM and the drain capacitance.

## Attempts

Each attempt is a design run at all five corners, on copies of the top level with the extracted core and DAC of the split design (LM copies of 383 ohm), at the trimmed code (7, or 8 at ss_cold). The RF figures come from the rf bench's own measurement on each copy. P1dB and IIP3 come from the transistors with the method of `make linearity`, thinned for the number of runs: CW levels in 2 dB steps from -26 to -10 dBm and three levels 0.5 dB apart around the 1 dB point, each against a -50 dBm reference, and one two-tone run 15 dB below the 1 dB point. These copies are not a make target.

| Design | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1: LM 8.5 nH, MIM 10 um, Ls 2.5 nH, Lg 4.5 nH | P1dB (dBm) | -17.68 | -16.89 | -16.35 | -19.67 | -19.61 |
| | IIP3 (dBm) | -7.06 | -6.05 | -5.89 | -9.49 | -9.62 |
| | NF (dB) | 3.29 | 2.81 | 4.20 | 2.61 | 3.88 |
| | S11 (dB) | -16.98 | -13.73 | -13.66 | -24.06 | -23.04 |
| 2: as 1, Ls 2.75 nH | P1dB (dBm) | -17.36 | -16.58 | -16.03 | -19.30 | -19.24 |
| | IIP3 (dBm) | -6.83 | -5.77 | -5.64 | -9.24 | -9.34 |
| | NF (dB) | 3.35 | 2.90 | 4.30 | 2.64 | 3.91 |
| | S11 (dB) | -15.14 | -12.44 | -12.33 | -23.05 | -22.01 |
| 3: LM 7 nH, MIM 12 um, Ls 3 nH, Lg 4.5 nH | P1dB (dBm) | -16.24 | -15.53 | -14.89 | -18.00 | -17.82 |
| | IIP3 (dBm) | -5.84 | -4.88 | -4.59 | -7.91 | -7.91 |
| | NF (dB) | 3.78 | 3.36 | 4.91 | 2.92 | 4.28 |
| | S11 (dB) | -10.83 | -9.23 | -9.23 | -14.57 | -14.14 |
| design: LM 10 nH, MIM 8.5 um, Ls 2.5 nH, Lg 4.5 nH | P1dB (dBm) | -18.33 | -17.43 | -16.91 | -20.49 | -20.48 |
| | IIP3 (dBm) | -7.65 | -6.48 | -6.29 | -10.46 | -10.67 |
| | NF (dB) | 3.14 | 2.64 | 3.96 | 2.51 | 3.73 |
| | S11 (dB) | -19.33 | -15.29 | -15.75 | -20.29 | -21.74 |

The measured resonance is 2.47 to 2.50 GHz at tt in every attempt, and K stays at 2.6 or more. The fast corners always hold the least P1dB, because the gain is highest there.

Attempts 1 and 2 hold every aim of the design except NF at ss_hot (4.20 and 4.30 dB against 4 dB) and miss both stretch rows at the fast corners by 1.2 to 1.7 dB. Attempt 3 reaches -18.00 dBm and -7.91 dBm at ff_cold, on the limits, but its NF at ss_hot is 4.91 dB, 0.09 dB inside the specification's binding 5 dB row, and its S11 misses the design's -10 dB aim at the slow corners. That margin would not survive the detector's load, mismatch or the crossings of the ranges, so a design that holds the stretch rows costs a binding row.

## Status

The design keeps LM at 10 nH with the 8.5 um MIM, which holds every binding row and every aim (NF 3.96 dB at ss_hot against the 4 dB aim) and gains 2.5 dB of P1dB at ff_hot over 17 nH alone (-20.48 against -22.97 dBm on the transistors). Its stretch rows miss by 2.5 dB at the fast corners. p1db_stretch and iip3_stretch stay in signoff/pending with these attempts. They can be closed as out of reach only by the owner of the locked limits; no out_of_reach entry was written here.
