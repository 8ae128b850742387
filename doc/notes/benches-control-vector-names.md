# Benches: control vectors of the decks

## Seen

In a small deck, `.csparam vdd={vdd}` gave 1.8 in the `.control` block before the first analysis and 1.0, the voltage of a node named vdd, after an `op`. An `alter` that scaled a pin level by `vdd` would then have set the wrong level once the deck had run an analysis. A `.csparam last={last}` stopped with "RHS " last" invalid", and `$&last` with "no such variable".

## Cause

An analysis adds a vector for every node to the current plot, and a name is looked up there before the constants that `.csparam` sets. The fixture has a node vdd. The word last is taken by the control language and cannot name a vector.

## Fix

The fixture hands the logic level to the control blocks as `logic_high`, which no node is called, and the slice deck names its last code `final_code`. `ngspice.check_output` now stops a run on "is not available or has zero length", which a missing vector prints.

## Command

    ngspice -b t.spice   (a 1 kohm resistor on a node vdd, .csparam vdd and an op)
