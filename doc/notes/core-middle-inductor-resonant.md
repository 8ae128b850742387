# Core: middle inductor resonant with the cascode node

Superseded: the resonance is now measured from the current transfer of the cascode node (see "Core: middle inductor resonance measured, not summed"), and LM is 17 nH.

## Seen

The first core sized LM at 0.375 nH for a resistive drain load of M1. With the node capacitance that the rf bench now reads from the operating point, that LM resonates near 12.2 GHz, not at 2.44 GHz, so the specification's technique was not in the circuit (rf bench at tt, schematic, before this change).

## Cause

The note "Core: middle inductor sized to resonate the cascode node" traded the resonance away to keep Re{Zin} high with the input match of that time. With the input matched again around a resonant LM, Re{Zin} stays positive and K above 2, so the trade is not needed.

## Fix

LM resonates with the cascode node at the trimmed code, which is M1's drain, M2's source and their wires. The rf bench reads the node's capacitance with M1's gate and source and M2's drain held at AC ground (see "Core: cascode node capacitance read with its neighbours held"). On the schematic with 35 fF of wire on each end, the node is 442 fF, which needs 9.6 nH. The extracted core adds the finger and stripe capacitance (249 fF on M1's side and 362 fF on M2's at tt), so LM is 7 nH, and the printed resonance is 2.44 GHz at tt and 2.39 to 2.49 GHz at the other corners. The input is matched again around it, with Ls at 2.2 nH and Lg at 7 nH. The slice and replica copies of 25 R_LM follow LM's 10.7 ohm: one res_high_po of w = 2.85 um and l = 1.1 um, 268 ohm.

## Command

    signoff sim signoff/lna.toml rf --corner tt
    make middle-inductor
