# Model: time step of the compression runs

## Seen

The model's cubic is fitted at codes 0 and 15, so the model bench needs CW runs at code 0 that it did not run before. At 10 ps steps, each 15 ns compression run on the extracted core and DAC takes about 19 s, and the four runs (two levels at each of the two codes) would add about a minute to every corner.

## Cause

The compression fit needs the ratio of the output amplitudes at two levels of the same code, not their absolute values. The step's own error is nearly linear in the signal (the output match's resonance is warped the same way at both levels), so it cancels in the ratio, while it does not cancel in the detector fit, where the TEST step is read against RFOUT's amplitude in absolute terms.

## Fix

The compression runs take at most 20 ps steps, and the detector runs keep 10 ps. At tt, in amplifier mode at -25 and -16 dBm, the cubic coefficient read:

| Step | a3 at code 15 (1/V^2) | a3 at code 0 (1/V^2) | Output at -25 dBm, code 15 | Run time of the deck |
|---|---|---|---|---|
| 5 ps (reference) | 61.59 | 79.70 | 105.74 mV | 167 s |
| 10 ps | 61.45 | 79.55 | 105.69 mV | 96 s |
| 20 ps | 61.09 | 79.91 | 105.51 mV | 63 s |

At 20 ps the output amplitude reads 0.019 dB low, and a3 lies 0.8 % below the reference at code 15 and 0.3 % above it at code 0. That moves the model's input P1dB by 0.035 dB at code 15 and 0.013 dB at code 0, and by 0.013 dB at code 7 through the fitted law. The run times include the operating point, the TEST impedance and two detector runs cut to 6 ns.

## Command

The model_cw deck at tt through a local context (extracted core and DAC), with `compression_step` set to 5, 10 and 20 ps and `detector_stop` to 6 ns, and a3 fitted from its four compression raw files with `lna.model.fit_cubic` and the tt input resistance of 43.33 ohm, as the model bench does. With the deck's defaults this is

    python3 -m lna.deck model_cw --code 15 --corner tt --set compression_step=5p --set detector_stop=6n
