# Core: earlier compression with the resonant middle inductor

## Seen

`make linearity` on the resonant design (LM 17 nH, L-match, cascode gate resistor; extracted core and DAC, trimmed code 7) gives an input P1dB of -20.73 dBm at tt and -22.97 dBm at ff_hot, and an IIP3 of -9.60 dBm at tt and -12.96 dBm at ff_hot. The same record on the 7 nH design gave -15.58 and -16.24 dBm for P1dB and -5.81 and -7.71 dBm for IIP3 (doc/linearity.md of that revision). The model's figures in the sign-off run are -19.09 to -20.25 dBm for P1dB and -9.46 to -10.62 dBm for IIP3 over the five corners, so the stretch rows (P1dB of -18 dBm, IIP3 of -8 dBm, both on the model) are missed at every corner, and the transistors' P1dB is lower still.

## Cause

M1 leaves saturation on the troughs of its own drain swing. At resonance M1's drain sits at several hundred ohms, so at -40 dBm it already swings 14 times as far as the gate (0.405 to 0.492 V against 0.803 to 0.809 V), and at -21 dBm, near the 1 dB point at tt, it swings from 0.144 to 0.829 V around 0.45 V while the gate moves only 31 mV either way. Its troughs fall below M1's Vdsat of about 0.17 V. M2's drain swings from 1.23 to 2.32 V at the same level and keeps M2 in saturation (CW transients of `benches/linearity_cw.spice` with the core's nodes saved, tt, code 7, extracted core). The model's cubic, fitted at -25 and -16 dBm, reads the compression 1.1 dB late at tt and 3.1 dB late at ff_hot, because at -16 dBm the transistors are already 2.5 dB into compression.

## What would move it

More room under M1's drain needs a higher VCAS, but VCAS also sets the slice cascode MSC, whose drain sits behind the TEST gate's drop in slice mode; at ss_cold MSC keeps only 133 mV over Vdsat in the sign-off run, so VCAS can rise by about 30 mV, not the 150 to 300 mV that the swing asks for. A separate gate bias for M2 and MSC, or a lower-impedance resonance (a smaller LM with a MIM at M1's drain, which lowers the current transfer), are the levers left. Neither was tried.

## Status

Open. Both stretch rows stand in signoff/pending with these figures. The cause is found, but no attempt to recover the compression point has been made, so none is recorded; the specification's binding rows do not depend on it.

## Command

    make linearity
