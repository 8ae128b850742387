# Core: output negative conductance above 10 GHz

## Seen

Run to 30 GHz, the 7 nH design had |S22| of 1.0016 to 1.0021 from 12 to 30 GHz and mu down to 0.9979 at ff_cold, at every code; the resonant design with the L-match read the same at every corner (mu 0.9979 to 0.9985, rf_sp to 30 GHz, extracted core).

## Cause

The drain admittance of a common-gate device with a source admittance Ys is j w Cds Ys / (gm + j w Cds + Ys), whose real part is w^2 Cds (G Cds - Cs gm) / |gm + G + j w (Cds + Cs)|^2 for Ys = G + j w Cs. M2's source load is almost purely capacitive above the band (Cgs2, its junction and the wire; LM is an open there), so the real part is negative, about -1.5 mS at 20 GHz with the extracted 43 fF between drain and source. The drain snubber (700 ohm, 40 fF) supplies about +1.4 mS, so the output sits at the edge. Holding M2's source at AC ground removed the fault (|S22| 0.9964) and holding M1's drain did not, so the cause is M2 and its capacitive source.

## What was tried

Each at ff_cold with the resonant design, worst over codes 0, 15 and trimmed, 10 to 30 GHz; NF and S21 at tt:

| Change | mu least | abs S22 largest | S21, tt (dB) | NF, tt (dB) |
|---|---|---|---|---|
| none | 0.9980 | 1.0019 | 15.35 | 3.12 |
| 25 ohm and 400 fF from M2's source to ground | 1.0001 | 0.9999 | 15.22 | |
| 15 ohm and 600 fF from M2's source to ground | 1.0008 | 0.9992 | 15.09 | 3.32 |
| 20 ohm in series with the cascode gate | 1.0006 | 0.9994 | 15.16 | 3.18 |
| 40 ohm in series with the cascode gate | 1.0033 | 0.9967 | 14.90 | 3.23 |

## Fix

A res_generic_po of about 45 ohm at tt (w 2 um, l 1.8 um; 37 ohm at the low resistor corner) between the cascode gate capacitor and the core's VCAS pin. Cgs2 then has a resistance in series with it, which makes M2's source load lossy above the band, while in band 45 ohm is small against the 300 ohm of Cgs2. The drain snubber is unchanged. Across the five corners and codes 0, 15 and trimmed, mu from 10 to 30 GHz is 1.0031 or more and |S22| 0.9969 or less (rf bench, extracted core). The cost is about 0.1 dB of noise figure and 0.4 dB of S21 at tt. These figures assume lumped inductors with a fixed series resistance, which are optimistic above the band.

## Command

    signoff sim signoff/lna.toml rf --corner ff_cold
