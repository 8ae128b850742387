# Core: cascode drain unstable above 5 GHz on the extracted core

## Seen

The first rf run on the extracted core gave K = -136 at 10 GHz, with |S22| above 0 dB from 6 GHz up and µ at 0.99 (tt, code 7, LM 9.6 nH). The schematic had K of 3.3 or more.

## Cause

The extraction adds about 43 fF between M2's drain and source, mostly the coupling of the interleaved finger stripes. With the gate at AC ground and a capacitive source node, the drain admittance of a common-gate device has the real part -w^2 Cds Cs gm / (gm^2 + w^2 (Cs + Cds)^2), which is about -1 mS at 8 GHz here. Adding 43 fF between d2 and s2 to the schematic showed the same fault (K -174), and so did 20 fF (K -4.9); 10 fF left K at 3.3. Shorting LM did not cure it (K -5), so the fault is in the cascode and not in the resonant node.

## What was tried

Each on the schematic with the extracted couplings added, tt, code 7:

| Change | S21 (dB) | K min |
|---|---|---|
| none | 17.4 | -121 |
| 150 fF and 300 fF MIM from M2's source to ground, LM smaller to keep the resonance | 16.4, 15.8 | -43, -28 |
| 100, 300 and 1000 ohm in series with the cascode gate | 16.0, 13.9, 13.1 | -14, -10, -10 |
| 15 ohm in series with M2's source | 16.4 | -122 |
| M2 at half width (25 fingers) | 15.9 | -58 |
| 50 ohm and 100 fF from M2's source to ground | 16.9 | -64 |
| 700 ohm and 40 fF from M2's drain to ground | 16.0 | 4.1 |
| 1 kohm and 50 fF from M2's drain to ground | 15.4 | 4.7 |

## Fix

A snubber of 700 ohm (res_high_po, w = 1.41 um, l = 1.83 um) and 40 fF (a 4.3 um MIM) from M2's drain to ground in the top level. Its conductance is about 0.95 mS at 8 GHz and 0.22 mS at 2.44 GHz. With the output match tuned again (Ld 8 nH, C1 14 um, C2 two 8 um MIMs), the extracted core reads S21 of 14.2 to 15.2 dB and K of 2.3 or more at every corner.

## Command

    signoff sim signoff/lna.toml rf --corner tt
