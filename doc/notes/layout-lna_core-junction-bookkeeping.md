# Core layout: source junctions of S1 and S2 counted twice by the extraction

## Seen

The extracted core carried about twice the source junction area of the drawing on S1 and S2. `make junctions` compares the source and drain diffusion of each net in the GDS (diff not under poly, read by KLayout) with the sums of ad/as and pd/ps in the netlist of `signoff extract signoff/lna_core.toml lna_core`. With the end dummies on the outer source stripes of each row, it printed:

| Net | Drawn area (um²) | Extracted area (um²) | Drawn perimeter (um) | Extracted perimeter (um) |
|---|---|---|---|---|
| S1 | 40.600 | 79.025 | 296.240 | 576.610 |
| D1 | 37.700 | 37.700 | 275.080 | 275.080 |
| S2 | 32.480 | 63.220 | 240.240 | 467.610 |
| D2 | 30.160 | 30.160 | 223.080 | 223.080 |

## Cause

The extraction tool, not the drawing. When the netlist is written from Magic's .ext file, a device whose drain, gate and source are one net is given that whole net's diffusion as its own area and perimeter, on top of every finger's share. The end dummies of both rows were such devices: each was the outer finger of an end cell, with its gate tied to the outer source stripe, so drain, gate and source were all S1 (input row) or S2 (cascode row). One dummy of each row carried as = 40.6 um² and ps = 296.24 um on S1, and as = 32.48 um² and ps = 240.24 um on S2. The .ext file itself holds the drawn totals. D1 and D2 hold no dummy and were booked once.

## Fix

Each end dummy is now a single finger on its own diffusion, with drain, gate and source joined on m1 and run out to the VSS ring (`layout/lna_core.tcl`, `tie_dummy` and `dummy_to_ring`). The dummy keeps the row's poly pitch and width, but its diffusion has to stop short of the outer source stripe. Its inner stripe sits 0.56 um from that stripe (0.145 um of diffusion beyond each stripe and the 0.27 um diffusion space), so its gate lies 1.20 um from the outer gate of M1 instead of 0.64 um, and 1.05 um from that of M2 instead of 0.49 um. LVS still drops the dummies, because their drain, gate and source are one net (VSS), and the extraction now books its extra copy on VSS, where a junction from VSS to the VSS body does nothing.

The left and right sides of the VSS ring carry mcon and m1 to take the dummies' straps. At full coverage their corner contacts clashed with the bottom side's (ct.2, mcon.2 and met1.1 at the four corners), so those sides are covered at 90%.

## Result

`make junctions` after the change:

| Net | Drawn area (um²) | Extracted area (um²) | Drawn perimeter (um) | Extracted perimeter (um) |
|---|---|---|---|---|
| S1 | 37.700 | 37.700 | 275.080 | 275.080 |
| D1 | 37.700 | 37.700 | 275.080 | 275.080 |
| S2 | 30.160 | 30.160 | 223.080 | 223.080 |
| D2 | 30.160 | 30.160 | 223.080 | 223.080 |
| VSS | 10.440 | 15.660 | 76.640 | 114.960 |

S1 and S2 now equal the schematic's as and ps of M1 and M2 (37.7 and 30.16 um²).

The rf bench at tt (`signoff sim signoff/lna.toml rf --corner tt`), on the extracted core and bias DAC with the detector, the test multiplexer and the top level as schematic, trimmed code 7 in both runs:

| Figure | Dummies on S1 and S2 | Dummies on VSS |
|---|---|---|
| S21 at 2.44 GHz | 14.569 dB | 14.582 dB |
| Worst in-band S11 | -15.771 dB | -14.932 dB |
| Worst in-band noise figure | 2.978 dB | 2.961 dB |
| Least Rollett K | 3.714 | 3.764 |
| Measured LM resonance (`lm_resonance_ghz`) | 2.4028 GHz | 2.4002 GHz |

The resonance barely moves, because LM now resonates mainly with M1's drain capacitance, which was booked once already, while M2's source sits near 1/gm2. The 38 um² taken off S1 shifts the input match, and S11 is 0.84 dB worse at tt, well inside the -8 dB row. `signoff run signoff/lna_core.toml` ends SIGNOFF PASS with the slice-to-core ratio error at 1.89% at worst (ss_hot) and its planted layout fault caught by LVS.

## Command

    make junctions
    signoff sim signoff/lna.toml rf --corner tt
    signoff run signoff/lna_core.toml
