# Transient step and the detector's gain error

## Seen

With a 25 ps maximum step the detector bench gave a gain error of 0.66 dB at ss_hot and 0.82 dB at ff_cold. The transient gain from the RFOUT amplitude disagreed with S21 by -0.50 dB at ss_hot and +0.30 dB at ff_cold, while the two agreed within 0.07 dB at tt.

| Maximum step | ss_hot: S21, transient gain (dB) | ff_cold: S21, transient gain (dB) |
|---|---|---|
| 25 ps | 13.93, 13.44 | 14.69, 14.99 |
| 10 ps | 13.93, 13.81 | 14.69, 14.70 |
| 5 ps | 13.93, 13.87 | 14.69, 14.65 |

## Cause

The trapezoidal rule shifts the resonance of the output match by about (ωh)²/12, which is 1.2% at 16 points a cycle. At the corners the gain slope at 2.44 GHz is steep (S22 near -5 dB), so that small shift moves the gain by tenths of a dB. The calibration at tt hides the error there but not at the other corners.

## Fix

The bench used a 5 ps maximum step, and a run took about 65 s of CPU at one corner on the schematic. On the extracted core it uses 10 ps and a 250 ns transient; see "Benches: run time on the extracted core and DAC".

## Command

`signoff sim signoff/lna.toml detector --corner ss_hot` and `--corner ff_cold`, with MAX_STEP_S at 25 ps, 10 ps and 5 ps.
