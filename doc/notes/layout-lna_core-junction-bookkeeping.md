# Core layout: source junctions of S1 and S2 counted twice by the extraction

## Seen

The extracted core carries about twice the source junction area of the schematic on S1 and S2. The drawn diffusion does not. `make junctions` compares the source and drain diffusion of each net in the GDS (diff not under poly, read by KLayout) with the sums of ad/as and pd/ps in the netlist of `signoff extract signoff/lna_core.toml lna_core`:

| Net | Schematic area (um²) | Drawn area (um²) | Extracted area (um²) | Schematic perimeter (um) | Drawn perimeter (um) | Extracted perimeter (um) |
|---|---|---|---|---|---|---|
| S1 | 37.70 | 40.60 | 79.03 | 275.1 | 296.24 | 576.61 |
| D1 | 36.25 | 37.70 | 37.70 | 264.5 | 275.08 | 275.08 |
| S2 | 30.16 | 32.48 | 63.22 | 223.1 | 240.24 | 467.61 |
| D2 | 29.00 | 30.16 | 30.16 | 214.5 | 223.08 | 223.08 |

The figures are the same for the core as drawn before the slice was put on M1's centroid and after, and for the netlist that `signoff sim` simulates (`build/signoff/lna/netlists/lna_core.spice`).

## Cause

The extraction, not the drawing. In the netlist, one end dummy of each row, whose drain, gate and source are all on the node, carries the whole node's diffusion as its source (as = 40.6 um² and ps = 296.24 um on S1, as = 32.48 um² and ps = 240.24 um on S2). Every finger of M1 and M2 and the other dummy carry their own shares as well, which add up to a further 38.43 um² on S1 and 30.74 um² on S2. D1 and D2 hold no dummy and are booked once.

The drawn diffusion serves the devices. S1 holds 28 stripes of 0.29 × 5 um: the 26 source stripes of M1's 50 fingers and the outer stripe of each end dummy. The two dummy stripes are the 2.9 um² by which the drawing exceeds the schematic, and S2 is the same with 4 um fingers.

## Effect

The rf bench at tt, on the extracted core and bias DAC with the detector, the test multiplexer and the top level as schematic, at the trimmed code 7. The second column uses a copy of the extracted core in which the dummy holding the whole node keeps only the rest, so that each node's sums equal the drawn area and perimeter (S1: as 40.6 to 2.175 um², ps 296.24 to 15.87 um; S2: as 32.48 to 1.74 um², ps 240.24 to 12.87 um). Both runs go through the rf bench's own measurement with a local context, and the first reproduces `signoff sim signoff/lna.toml rf --corner tt` to the last digit.

| Figure | As extracted | Junctions as drawn |
|---|---|---|
| S21 at 2.44 GHz | 15.09 dB | 15.26 dB |
| Worst in-band noise figure | 3.063 dB | 3.012 dB |
| Worst in-band S11 | -19.68 dB | -19.81 dB |
| Least Rollett K | 2.676 | 2.923 |
| Cascode node capacitance | 362.3 fF | 320.9 fF |
| LM resonance with the cascode node | 2.433 GHz | 2.520 GHz |

The extra 30.7 um² on S2 adds about 41 fF to the cascode node, so LM is tuned against a capacitance that the drawn core does not have. Once the extraction books each node once, LM's resonance moves up by about 90 MHz at tt and has to be centred again.

## Status

Not worked round. The layout keeps its dummies, because LVS drops a dummy only when its drain, gate and source are one net ("Layout notes: drawing SKY130 blocks by script for signoff", section 7). The sign-off simulates the extracted netlist as it is, so every extracted figure carries the double count until the extraction books the shared node once.

## Command

    make junctions
    signoff sim signoff/lna.toml rf --corner tt
