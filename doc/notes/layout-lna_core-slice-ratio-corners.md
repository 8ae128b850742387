# Core layout: slice ratio at the corners, schematic against layout

## Seen

The ratio bench (`benches/lna_core_ratio.spice`, Ls = 2.4 nH, LM = 10 nH, 100 uA into VB) misses its 2% row on the schematic at ff_cold and meets it on the extracted layout at every corner:

| Corner | Schematic (%) | Extracted layout (%) |
|---|---|---|
| tt | 0.22 | 0.22 |
| ss_cold | 1.65 | 0.96 |
| ss_hot | 1.88 | 1.30 |
| ff_cold | 2.65 | 1.95 |
| ff_hot | 1.90 | 1.30 |

## Cause

Two effects add up. The copies of 25 R_Ls and 25 R_LM are res_high_po and follow the resistor corner, while the inductor models keep their series resistance, so the slice's degeneration is no longer 25 times the core's away from tt. The resistor corner alone (tt transistors, res "low") gives 1.73%, and ff_cold transistors with nominal resistors give 1.02%.

The second effect is how the fingers are written. The layout extracts as one device a finger (w = 5 um for M1 and MS, w = 4 um for M2 and MSC). A copy of the schematic with every device written finger by finger (`nf=1`, same total width) gives exactly the extracted figures (1.95% at ff_cold, 0.96% at ss_cold), while the schematic's `nf=50` against `nf=2` gives 2.65% and 1.65%. The kit's corner models treat a multi-finger instance differently from the same fingers as separate devices, and at tt the two agree.

## Status

The layout meets the row at every corner, with 0.05 points of margin at ff_cold. The schematic row is not changed, and the limit stays at 2%.

## Command

    signoff sim signoff/lna_core.toml ratio --corner ff_cold --schematic
    signoff run signoff/lna_core.toml -j 2
