# Core: input L-match against the noise figure

## Seen

With LM at 17 nH and the former input (Lg 3.5 nH, Ls 2.2 nH, no shunt capacitor), Re{Zin} sits near 29 ohm at tt and S11 reaches -8.65 dB at ff_cold, code 15. The first L-match, a 0.5 pF MIM (15 um side) on the source side of Lg with Lg at 4.5 nH, gave -20 dB at tt, but the worst in-band noise figure at ss_hot rose to 3.95 to 4.01 dB, against the 4 dB that the design aims for at every corner.

## Cause

At resonance M1's drain sits near 700 ohm, so the Miller capacitance of Cgd1 sets the gate's resistance near 30 ohm whatever Ls. The L-match transforms the 50 ohm source down toward that resistance, which moves the source impedance that the input device sees away from its noise optimum. The larger the shunt capacitor, the closer the power match and the higher the noise figure.

## What was tried

Grids at ss_hot (noise figure) and ff_cold (S11 at codes 0, 15 and trimmed), extracted core, with the other parts of the design as they are now. Selected points:

| Lg (nH) | MIM side (um) | Ls (nH) | NF, ss_hot (dB) | S11 worst, ff_cold (dB) | S21, ss_hot (dB) |
|---|---|---|---|---|---|
| 4.5 | 15 | 2.2 | 3.95 | -13.3 | 14.18 |
| 4.5 | 0 | 2.2 | 3.45 | -9.0 | 14.04 |
| 4.5 | 10 | 2.2 | 3.65 | -10.9 | 14.16 |
| 4.5 | 10 | 2.5 | 3.62 | -11.9 | 13.87 |
| 4.5 | 10 | 2.8 | 3.62 | -13.0 | 13.57 |
| 4.0 | 15 | 2.2 | 4.16 | -13.9 | 14.29 |

Ls below 2.2 nH lowers in-band K sharply (K of -1.9 at ff_cold with Ls 1.5 nH and Lg 3.5 nH).

## Fix

Lg 4.5 nH, a 0.22 pF MIM (10 um side) and Ls 2.5 nH. Ls 2.8 nH would give 1 dB more S11 margin, but its copy in the slice moves the slice ratio too far over the resistor corners (see "Core: slice ratio over the resistor corners with the resonant middle inductor").

## Command

Scratch copies of lna_top with `rf_band`, `rf_noise` and `rf_sp` through `python3 -m lna.deck`; the chosen design is the rf bench's `signoff sim signoff/lna.toml rf`.
