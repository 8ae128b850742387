# Model: time step and level steps of the compression runs

## Seen

The model's compression runs on the transistors once took four 15 ns transients (two levels at each of two codes), each started from the operating point. At 10 ps steps each took about 19 s on the extracted core and DAC. The compression law that replaced the cubic needs three levels at each of its two codes, which as separate runs would add half again to the runs' transient time.

## Cause

Two things set the cost. The compression fit needs ratios of output amplitudes at the same code, not their absolute values, so a coarse step's error cancels where it is the same at every level. And most of each 15 ns run is spent settling from the operating point, while a step from one level to the next settles much faster.

## Fix

The compression runs take 20 ps steps, and the detector runs keep 10 ps, because the detector fit reads the TEST step against RFOUT's amplitude in absolute terms. The step was chosen with the earlier cubic fit (-25 and -16 dBm at codes 0 and 15) at tt:

| Step | a3 at code 15 (1/V^2) | a3 at code 0 (1/V^2) | Output at -25 dBm, code 15 | Run time of the deck |
|---|---|---|---|---|
| 5 ps (reference) | 61.59 | 79.70 | 105.74 mV | 167 s |
| 10 ps | 61.45 | 79.55 | 105.69 mV | 96 s |
| 20 ps | 61.09 | 79.91 | 105.51 mV | 63 s |

At 20 ps the output amplitude reads 0.019 dB low, and a3 lies 0.8 % below the reference at code 15 and 0.3 % above it at code 0, which moved that model's input P1dB by 0.035 dB at most.

The three levels of each code are now stepped in one transient. An envelope source (a PWL source times a sine, with 0.2 ns ramps) holds -34 dBm to 8 ns, -28 dBm to 13 ns and -21 dBm to 18 ns. The amplitude is fitted over whole cycles in the 4 ns before the first step and in the 2 ns before each later step and the end. At tt, code 7, 20 ps steps, with the levels -30, -25 and -20 dBm stepped at 10 and 14 ns:

| Window | Stepped run | Separate run from the operating point (10 to 15 ns) |
|---|---|---|
| -30 dBm, 4 to 6 ns and 8 to 10 ns | -25.6507 and -25.6512 dBV | -25.6510 dBV |
| -25 dBm, 12 to 14 ns | -20.8649 dBV | -20.8692 dBV |
| -20 dBm, 16 to 18 ns, then 2 ns windows to 40 ns | -16.7221 dBV, then -16.720 to -16.731 dBV | -16.7243 dBV |

So the first level has settled 4 ns after the start, and a level 2 ns after its step reads within 0.005 dB of a run of its own. With the chosen levels, the law fitted from the stepped run at tt, code 7, gave an input P1dB of -20.61 dBm and an IIP3 of -9.06 dBm, against -20.61 and -9.13 dBm from three separate runs. The runs now hold 36 ns of transient a corner at 20 ps (two codes of 18 ns) against the 60 ns of the former four runs.

The 20 ps step costs about 0.1 to 0.2 dB of P1dB, on the late side. At tt, code 7 (law fitted with rin = 50 ohm), the stepped fit gives:

| Step, first level's end and window, later levels' length | P1dB | IIP3 from a3 | Transient length over the step, two codes |
|---|---|---|---|
| 20 ps, 8 and 4 ns, 5 ns (chosen) | -20.61 dBm | -9.06 dBm | 1800 |
| 20 ps, 6 and 2 ns, 4 ns | -20.61 dBm | -8.60 dBm | 1400 |
| 10 ps, 8 and 4 ns, 5 ns | -20.72 dBm | -9.21 dBm | 3600 |
| 10 ps, 8 and 4 ns, 4 ns | -20.72 dBm | -8.89 dBm | 3200 |
| Transistors, `make linearity` (5 ps, two tones) | -20.73 dBm | -9.60 dBm | |

At ff_hot the 10 ps fit with 4 ns levels gives -22.85 dBm against -22.97 dBm. The shorter windows cost IIP3 accuracy, because a3 rests on the small change of gain between -34 and -28 dBm. The 10 ps step would take 3200 to 3600 steps of the maximum size against the 3000 of the former four runs, which would lengthen the bench, so the 20 ps step stays.

## Command

The 20 ps table: the model_cw deck of that revision at tt through a local context, with `compression_step` set to 5, 10 and 20 ps and `detector_stop` to 6 ns, and a3 fitted by the cubic fit of that revision with the tt input resistance of 43.33 ohm.

The step table: the model_cw deck at tt through a local context with `detector_stop=6n`, and `compression_step`, `first_stop`, `first_window` and `level_time` as listed.

The level steps: the linearity_cw deck at tt, code 7, through a local context with `max_step=20p`, its CW source replaced by the envelope source and a 40 ns run, the amplitude fitted with `lna.transient.sine_amplitude` over 2 ns windows. The separate runs are the same deck with `settle=10n` and `window=5n` at each level, and both laws are fitted with `lna.model.fit_saturation`.
