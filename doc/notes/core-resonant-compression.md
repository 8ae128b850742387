# Core: earlier compression with the resonant middle inductor

## Seen

`make linearity` on the resonant design (LM 17 nH, L-match, cascode gate resistor; extracted core and DAC, trimmed code 7) gives an input P1dB of -20.73 dBm at tt and -22.97 dBm at ff_hot, and an IIP3 of -9.60 dBm at tt and -12.96 dBm at ff_hot. The same record on the 7 nH design gave -15.58 and -16.24 dBm for P1dB and -5.81 and -7.71 dBm for IIP3 (doc/linearity.md of that revision). The model's figures in the sign-off run are -19.09 to -20.25 dBm for P1dB and -9.46 to -10.62 dBm for IIP3 over the five corners, so the stretch rows (P1dB of -18 dBm, IIP3 of -8 dBm, both on the model) are missed at every corner, and the transistors are lower still.

## Cause

Not isolated. The gain of the resonant design is close to that of the 7 nH design, so its output compresses about 5 dB earlier as well. Two mechanisms fit the figures and were not separated by a run: M1's drain now sits at several hundred ohms at the carrier, so it swings much further for the same signal current and reaches M1's headroom, and the L-match drives the gate from about 30 ohm instead of 45, so the gate sees more voltage for the same input power. The model's cubic, fitted at -25 and -16 dBm, reads the compression 1.1 dB late at tt and 3.1 dB late at ff_hot, because at -16 dBm the transistors are already 2.5 dB into compression.

## Status

Open. Both stretch rows stand in signoff/pending with these figures, and no attempt to recover the compression point has been made; the specification's binding rows do not depend on it.

## Command

    make linearity
