# Test multiplexer layout: wire estimates in the schematic

## Seen

The first run of `signoff run signoff/test_mux.toml` on the drawn multiplexer passed DRC and its two rows and failed LVS:

    fail test_mux: the schematic holds ideal elements, which can't be drawn: cw_tsel_b, cw_slice_b, cw_slice_on, cw_det_b, cw_det_on and 1 more

## Cause

While the multiplexer stayed schematic, `cells/test_mux.spice` carried its own wire estimates: 5 fF on each of the five select nets and 22 fF on TEST for the wire to its pad. LVS compares the layout with that schematic, and an ideal capacitor has no drawn counterpart.

## Fix

The estimate of TEST's wire to its pad (22 fF, 200 um of 2 um met3) now sits in `cells/lna_top.spice` with the other estimates of the top level. The select nets' estimates are dropped, because the extraction of the drawn block supplies their capacitance. The multiplexer's other ports (DET, SLICE and the logic pins) had no estimate of their own. The run then ended SIGNOFF PASS.

## Command

    signoff run signoff/test_mux.toml
