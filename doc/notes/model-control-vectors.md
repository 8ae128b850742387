# Model: control-block vectors lost after each analysis

## Seen

The first sweep of the model deck printed `level_ =` with no value, and ngspice warned "vector k is not available or has zero length". The reference EMF printed after a transient failed with "&emf: no such variable".

## Cause

A `let` vector belongs to the plot that is current when it is made. Each `tran` or `ac` makes a new current plot, so a loop counter or a level set before the analysis is out of sight after it.

## Fix

The loop counts with a `set` variable (`set level_index = "$&next"`), which does not belong to a plot, and every value printed after an analysis is computed again from `.csparam` values in that analysis's plot.

## Command

    python3 -m lna.benches.model
