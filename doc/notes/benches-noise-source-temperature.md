# Benches: noise source temperature in the deck

## Seen

With the source resistor of the noise deck written as `rsrc src rfin 50 dtemp={16.85 - temper}`, so that it would sit at 290 K at any corner without a value from Python, a small test deck ran without an error or a warning, but `show r` listed no such resistor. The source was silently left out of the circuit.

## Cause

ngspice-45 drops an instance whose parameter expression uses temper in this place, and prints nothing.

## Fix

The noise deck takes `.param dtemp`, with the default for 27 C, and the rf bench and `python3 -m lna.deck` set it to 16.85 C less the corner's temperature (`lna.rf.source_dtemp`). The rf bench at tt gave the same noise figure as before (3.06073 dB).

## Command

    ngspice -b t.spice   (two 50 ohm resistors, one with dtemp={16.85 - temper}, then show r)
