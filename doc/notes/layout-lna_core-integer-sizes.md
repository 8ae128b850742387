# Core layout: integer sizes in Tcl arithmetic

## Seen

The first drawing of the core shorted three ports and broke the spacing of the resistors to the input row:

    fail lna_core: the ports G1 and S1 are shorted; the ports G1 and D1 are shorted
    fail lna_core/m1.6: KLayout: 2 of 'm1.6 : min. m1 area : 0.083um²' at (-20.6, 2.775), (20.6, 2.775)
    fail lna_core/poly.9: Magic: 58 of 'Poly resistor spacing to poly < 0.48um (poly.9)'

## Cause

The size block holds `set m1_w 5`, and Tcl's `expr` divides two integers as integers, so `$m1_w / 2` gave 2 instead of 2.5. Every coordinate taken from half the finger width (the m2 tracks, the gate straps, the dummy ties and the place of the source-inductor copies) moved by 0.5 um against the generator's cells, which take the width as a real number. The gate straps landed on the drain and source stripes, the dummy ties missed their pads, and the resistor implant (rpm) of the lower resistors came within 0.24 um of M1's gate poly.

## Fix

The script turns every width and length of the size block into a real number (`expr {double(...)}`) before it draws, so the block can be written as the schematic writes it (`5` or `5.0`). The resistors also keep 1.5 um from the rows, since the generator's rpm reaches about 0.2 um beyond the resistor's poly.

## Command

    make layout-lna_core
    signoff run signoff/lna_core.toml --only drc,lvs -j 2
