# Core layout: metal on the p-tap ring

## Seen

With the ring drawn by `sky130::guard_ring` and only `plus_diff_type psd plus_contact_type psc sub_type psub`, LVS left the bodies and the resistor copies to ground unconnected:

    in the layout, port VSS lacks 6 nfet_01v8 body, 2 res_high_po end;
    unmatched nets of the layout: untied_substrate (6 nfet_01v8 body)

With `viagb`, `viagt`, `viagl` and `viagr` all at 100, DRC failed at the four corners of the ring:

    fail lna_core/m1.1: KLayout: 8 of 'm1.1 : min. m1 width : 0.14um' at (-53.35, -9.85), ...
    fail lna_core/met1.1: Magic: 4 of 'Metal1 width < 0.14um (met1.1)' at (-53.42, 18.84), ...

## Cause

Without a `viag*` key the ring gets tap, contacts and local interconnect only, so the VSS label and the resistor straps, which are on metal 1, touch nothing of the ring. With metal on all four sides, the generator leaves metal 1 slivers narrower than 0.14 um where the sides meet.

## Fix

The ring is drawn with `viagb 100` alone. Its bottom side carries metal 1, which takes the VSS label and the straps from the source-inductor copies, and its local interconnect ties the other three sides to it. The substrate under the ring is one net, so the bodies reach VSS through it.

## Command

    make layout-lna_core
    signoff run signoff/lna_core.toml --only drc,lvs -j 2
