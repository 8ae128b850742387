# Core: cascode node capacitance read with its neighbours held

Superseded: the resonance is now measured from the current transfer of the cascode node (see "Core: middle inductor resonance measured, not summed"), and LM is 17 nH.

## Seen

The first reading of the cascode node took the shunt admittance of M1's drain and of M2's source from the 2 x 2 impedance matrix between them, with the rest of the circuit as it is. M2's side then read from -109 fF at ff_cold to 350 fF at ss_cold, and 148 fF at tt (rf bench, schematic, LM 6.1 nH and Ld 10 nH). The resonance that it gave moved from 2.5 to 4.8 GHz over the corners for one LM.

## Cause

With M2's drain on the output tank and M1's gate on the input match, the row sums of the admittance matrix hold the Miller and feedback terms of those networks as well as the node's own capacitance. Near the tank's resonance they are large and change sign between corners.

## Fix

The node deck holds M1's gate and source and M2's drain at AC ground with 1 F each, which leaves their DC levels alone. The row sums are then the devices' and wires' own capacitance: 192 fF and 250 fF at tt on the schematic, within 10% over the corners. LM is the only branch between the two nodes, so the deck also reads LM back as -1/Y12.

## Command

    signoff sim signoff/lna.toml rf --corner ff_cold
