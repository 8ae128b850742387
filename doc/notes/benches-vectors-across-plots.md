# Benches: figures from an earlier operating point

## Seen

The low-power part of the DAC's codes deck divides each low-power current by the full-power current of the same code. In a small deck that ran `op`, `let i0 = i(v1)`, then `alterparam`, `reset`, a second `op` and `let ratio = i1 / i0`, ngspice stopped the line with "vector i0 is not available or has zero length" and `RHS "i1 / i0" invalid`, and printed no ratio. Carrying the value in a variable with `set i0_value = $&i0` gave a ratio, but the variable held -0.00081 for a current of -0.000810005 A, two digits only. `set numdgt = 12` did not change it.

## Cause

Every analysis opens a new plot (op1, op2, and so on), and `let` puts its vector in the current plot. A name is looked up in the current plot only, so the vectors of an earlier `op` are out of reach by their bare names. `$&` turns a vector into text with a short format of its own.

## Fix

The deck records each full-power plot's name with `set plot_code0 = $curplot` after its `op`, and reads the figure later as `{$plot_code0}.ib_code0_ua`, at full precision. The braces are needed, because `$plot_code0.ib_code0_ua` is read as the name of one variable. The plot names are not written into the deck, so the deck does not depend on how many analyses ran before it.

## Command

    ngspice -b t.spice   (a resistor on a 1 V source, two op runs with alterparam and reset between them)
    signoff sim signoff/bias_dac.toml codes --corner tt
