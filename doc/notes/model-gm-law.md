# Model: power law of gm against the transistors' S21

## Seen

With gm = gm_nom (I/I_nom)^n through codes 0 and 15, the model's S21 at 2.44 GHz lies 0.09 to 0.14 dB below the transistors' at the trimmed code (7 or 8) at every corner. At tt the transistors read 14.300, 14.816, 15.168, 15.362 and 15.554 dB at codes 0, 4, 8, 11 and 15, and the model 14.300, 14.717, 15.062, 15.288 and 15.554 dB.

## Cause

The transistors' S21 rises by 2.5 dB per neper of bias current between codes 0 and 4 and by 1.5 dB per neper between codes 11 and 15, because the input match and the output resistance move with the current as well as gm. A power law is a straight line in those units, so the chord through codes 0 and 15 lies below the curve in between.

## Fix

None at first: the error stayed under 0.15 dB against the 0.5 dB of the specification's model row. The low-power mode later needed the gain at half current, where the same chord misses by up to 0.75 dB, and the law gained a bend in the logarithm of the current, fitted through codes 0, 4 and 15 (see "Model: gain in low-power mode"). A fault that bends the gain law between codes 0 and 15 shows up in the same figure (see "Planted fault: EN and TRIM3 exchanged at the bias DAC").

## Command

    signoff sim signoff/lna.toml model --corner tt

and the transistors at codes 4, 8 and 11 from benches/model_sp.spice (local context at tt, extracted core and DAC).
