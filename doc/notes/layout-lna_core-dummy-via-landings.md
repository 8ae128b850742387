# Core layout: via landings on the dummy stripes of the cascode row

## Seen

With the size arithmetic mended, DRC still failed at both ends of the cascode row:

    fail lna_core/m1.2: KLayout: 2 of 'm1.2 : min. m1 spacing : 0.14um' at (16.475, 12.495), (-16.475, 12.495)
    fail lna_core/met1.2: Magic: 52 of 'Metal1 spacing < 0.14um (met1.2)' at (-16.405, 11.71), ...

## Cause

An end dummy sits between two stripes of the source net (S2), and each of them gets a via1 column onto the S2 track. `sky130::via1_draw` widens metal 1 to 0.36 um round a 0.26 um via, and at M2's finger pitch of 0.49 um two such landings on neighbouring stripes are 0.13 um apart. At M1's pitch of 0.64 um the same pair is 0.28 um apart, so the input row passed.

## Fix

Where two neighbouring stripes carry the same net, the script fills metal 1 between their via columns over the height of the track, so the landings merge into one shape. The fill lies over the dummy's gate poly and touches no other net.

## Command

    make layout-lna_core
    signoff run signoff/lna_core.toml --only drc -j 2
