# Model: compression law against the transistors

## Seen

The model's cubic, fitted at -25 and -16 dBm at codes 0 and 15 with a3 a power law of the bias current through both, read the compression late. At the trimmed code 7 its input P1dB was -19.63 dBm at tt and -19.89 dBm at ff_hot, against -20.73 and -22.97 dBm on the transistors, and its IIP3 was -10.00 and -10.26 dBm against -9.60 and -12.96 dBm (`make linearity` on the resonant design before this change).

CW sweeps of the transistors at codes 0, 15 and the trimmed code, each level a transient of its own from the operating point at 20 ps steps, show that more current compresses sooner:

| Corner (trimmed code) | P1dB at code 0 | P1dB at the trimmed code | P1dB at code 15 |
|---|---|---|---|
| tt (7) | -19.32 dBm | -20.57 dBm | -22.43 dBm |
| ff_hot (7) | -20.78 dBm | -22.76 dBm | -24.75 dBm |
| ss_cold (8) | -18.97 dBm | -20.01 dBm | -21.50 dBm |

The former cubic of code 15 gave -19.92 dBm at tt and -19.95 dBm at ff_hot there, 2.5 and 4.8 dB late.

## Cause

There are three causes.

1. At -16 dBm the transistors are 2.2 to 3.4 dB into compression, where their gain flattens, so a cubic drawn through that level is too weak near the 1 dB point.
2. A cubic places IIP3 9.6 dB above P1dB. The transistors show 11.1 dB at tt and 10.0 dB at ff_hot, so no single a3 meets both figures.
3. The compression is not a power law of the bias current. The resonant drain swings further as gm rises (see "Core: earlier compression with the resonant middle inductor"), and the law below, fitted with rin held at 50 ohm, gives these a3 values:

| Corner | a3 at code 0 | a3 at the trimmed code | a3 at code 15 | Power law through codes 0 and 15, at the trimmed code |
|---|---|---|---|---|
| tt | 82.1 /V^2 | 109.1 /V^2 | 240.4 /V^2 | 147.2 /V^2 (IIP3 1.3 dB low) |
| ff_hot | 128.7 /V^2 | 272.2 /V^2 | 610.9 /V^2 | 300.1 /V^2 (IIP3 0.4 dB low) |
| ss_cold | 74.2 /V^2 | 84.7 /V^2 | 153.3 /V^2 | 115.3 /V^2 (IIP3 1.3 dB low) |

## Fix

The transconductor's law is now gm v / (1 + 4 a3 v² + knee a3² v⁴)^(1/4). Its series is v - a3 v³ - (knee - 10)/4 a3² v⁵, so a3 alone sets the two-tone IM3 at small levels and knee sets how sharply the gain falls near the 1 dB point. The current rises with v and is bounded for any knee above 0, so the former clamp is gone. The model bench fits a3 and knee from the fundamental of the law at -34, -28 and -21 dBm, at code 15 and at the trimmed code, which it now finds before the fit. a3 is a power law of the current and knee a straight line through both codes, so the law is exact at the trimmed code.

The levels were chosen on the sweeps above. At the trimmed code, against the sweep's P1dB and the two-tone IIP3 of `make linearity` (tones 20 dB below the 1 dB point, 5 ps steps):

| Levels | tt: P1dB error, IIP3 from a3 | ff_hot: P1dB error, IIP3 from a3 |
|---|---|---|
| -30, -25, -20 dBm | +0.02 dB, -9.46 dBm | -0.15 dB, -13.96 dBm |
| -34, -28, -22 dBm | -0.09 dB, -9.07 dBm | -0.02 dB, -13.00 dBm |
| -34, -28, -21 dBm | -0.04 dB, -9.13 dBm | +0.07 dB, -13.10 dBm |
| -34, -30, -25, -20 dBm | +0.03 dB, -9.40 dBm | -0.03 dB, -13.71 dBm |
| Two-tone on the transistors | -9.60 dBm | -12.96 dBm |

A first level of -34 dBm pins a3 best, because the transistors' compression softens above -30 dBm at ff_hot. With -34, -28 and -21 dBm the law reads the sweep's P1dB within 0.14 dB at all nine codes and corners of the table above, including codes 0 and 15, where the 1 dB point lies up to 3.8 dB away from -21 dBm. The model bench then measures the compiled model's own P1dB and its IIP3 with two tones 20 dB below its 1 dB point, as `make linearity` runs the transistors.

On the design with the 17 nH LM, `make linearity` (extracted core and DAC) gives, model against transistors at the trimmed code: P1dB +0.13 dB at tt, +0.29 dB at ff_hot and +0.08 dB at ss_cold, and IIP3 +0.33, -0.23 and +0.43 dB. With the tank split into 10 nH and a 0.16 pF MIM at M1's drain, `make linearity` (extracted core, DAC and test multiplexer) gives the transistors' P1dB as -18.33, -20.48 and -17.43 dBm at tt, ff_hot and ss_cold and their IIP3 as -7.26, -10.38 and -6.10 dBm. The model reads P1dB +0.26, +0.16 and +0.54 dB and IIP3 -0.01, +0.24 and -0.41 dB against them. About 0.2 dB of the P1dB error comes from the fit's 20 ps steps, since the transistors' sweep at 20 ps gives -20.57 and -22.76 dBm at tt and ff_hot where the record's 5 ps steps give -20.73 and -22.97 dBm.

## Command

    signoff sim signoff/lna.toml model --corner tt
    make linearity

The sweeps: the linearity_cw deck through a local context at each corner and code, with `max_step=20p`, `settle=10n` and `window=5n`, at levels from -40 to -16 dBm, the RFOUT amplitude from `lna.transient.sine_amplitude`, and the law fitted with `lna.model.fit_saturation` at rin = 50 ohm.
