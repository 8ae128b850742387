# Model: cubic coefficient against the trim code

## Seen

With the cubic fitted at codes 0 and 15 and a3 = a3_nom (I/I_nom)^a3_exp through both, the model's input P1dB at the trimmed code 7 fell from -15.64 dBm (cubic of code 15 held at every code) to -16.13 dBm at tt, while the transistors read -15.58 dBm there (`make linearity`). The transistors' cubic coefficient, fitted in amplifier mode at -25 and -16 dBm at tt, is 79.9 /V² at code 0, 61.2 /V² at code 7 and 61.1 /V² at code 15, and the law gives 69.1 /V² at code 7.

At ff_hot the coefficient rises with the current instead (81.1 /V² at code 0, 90.6 /V² at code 15), and the law gives 86.1 /V² at code 7. There the model's P1dB is -16.76 dBm against the transistors' -16.24 dBm, where the cubic of code 15 held had given -17.00 dBm in the last sign-off run. The model's IIP3 at ff_hot is -7.13 dBm against the transistors' -7.71 dBm. The coefficient at code 7 was not fitted directly at ff_hot.

## Cause

The transistors' coefficient is not a power law of the bias current. At tt it falls steeply from code 0 to code 7 and stays flat from code 7 to code 15. The flat part points to a second limit that grows with the gain, such as the output swing, taking over from M1's overdrive, but the two were not separated. A power law through codes 0 and 15 spreads the fall evenly over the span, so at mid-scale it reads 13 % high and the model compresses about 0.5 dB early.

## Fix

None in the model's form: the law is the stated one, fitted at the same two codes as the gm law, and its P1dB error at the trimmed code is on the safe side at both recorded corners (the model compresses early). A law that follows the flat part would need a third fit code or a shape chosen from the transistors at mid-scale.

## Command

    signoff sim signoff/lna.toml model --corner tt

`make linearity` (transistors and model at tt and ff_hot), and the model_cw deck at tt through a local context with `second_code=7` and `compression_step=20p` (extracted core and DAC), its a3 fitted with `lna.model.fit_cubic` as the model bench does.
