# Planted fault: the input fault chosen again after the tank split

## Seen

After the tank split (LM 10 nH with an 8.5 um MIM at M1's drain) the input is matched by Lg and Ls alone, and the former catch of the exchange of Lg and Ls by S11 at ff_cold no longer describes the design. Each candidate slip was applied to a copy and the trimmed rf bench was run at all five corners (`signoff sim signoff/lna.toml rf --corner C --out build/sim_rf_C` in the copy, extracted core and DAC, schematic detector, trimmed codes 7 and 8):

| Candidate | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Lg and Ls exchanged (4.5 and 2.5 nH): K | -5.89 | -18.35 | -15.58 | 2.41 | 2.54 |
| same: S11 (dB) | -8.49 | -7.63 | -7.23 | -8.24 | -8.48 |
| same: S21 (dB) | 12.86 | 12.23 | 11.19 | 13.67 | 12.98 |
| the MIM at M1's drain wired to M2's source: S11 (dB) | -8.76 | -9.20 | -9.53 | -7.37 | -7.57 |
| LM written as 10p instead of 10n | bench stops | bench stops | bench stops | bench stops | bench stops |
| Lg and LM exchanged (4.5 and 10 nH): S11 (dB) | -7.50 | -7.92 | -7.50 | -7.53 | -7.09 |
| same: NF (dB) | 4.69 | 4.08 | 5.70 | 3.89 | 5.37 |

With LM at 10 pH the cascode node has no resonance left in 0.5 to 10 GHz, the rf bench stops with "the current transfer peaks at the sweep's edge", and the sign-off counts a bench that stops as no catch. The MIM on the wrong side of LM moves the measured resonance to 3.1 to 3.2 GHz and misses S11 by 0.4 to 0.6 dB at the fast corners only. Lg and LM exchanged misses S11 at every corner, by 0.08 to 0.9 dB.

## Cause

With Ls at 4.5 nH and Lg at 2.5 nH, the input turns negative-resistance above the band: |S11| is 1.010 to 1.011 from about 7 to 10 GHz at codes 0, 15 and the trimmed code at ss_cold, and mu falls to -1.005. K therefore falls far below 1 at tt, ss_cold and ss_hot, while the trim still lands on code 7 or 8.

## Fix

The planted fault stays the exchange of Lg and Ls and is aimed at the k row, which it fails at three corners by more than 6. The design was not changed for it.

## Command

    signoff run signoff/lna.toml

with the fault's runs in build/signoff/lna/faults/input_inductors_swapped.
