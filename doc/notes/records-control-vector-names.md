# Records: a supply level read from the node vdd

## Seen

The first CW run of the linearity deck read a transient gain of -29.0 dB at -40 dBm, against 15.09 dB from the ac run of the same deck. VDD sat at -0.12 V through the whole transient, so the core was off.

## Cause

The deck held the fixture's supply sources with `alter @vsupply[pwl] = [ 0 $&vdd 1 $&vdd ]` after its ac run. The ac run had put the node vdd, with its small-signal voltage, in the current plot, and `$&vdd` took that vector before the `.csparam` constant of the same name (see "Benches: control vectors of the decks"). The trim pins `trim0` to `trim3` are node names too. After an `op` the lookup returns the node's DC voltage instead, within a few millivolts of the supply, so a deck that runs `op` first hides the error.

## Fix

The records and linearity decks take the fixture's `logic_high` for the supply and name the pin levels `pin0_v` to `pin3_v`, which are no node's names. The CW gain at -40 dBm then read 15.088 dB against 15.091 dB from ac (extracted core and DAC, tt, code 7).

## Command

    python3 -m lna.linearity
