# Detector transient from power-up

## Seen

The first detector transient started, as the fixture sets it, with the supplies and logic pins ramping up from zero. VB rose to 1.75 V before the replica took over, and the input gate followed through Rfeed, so the RFOUT amplitude was still changing after 600 ns and TEST had not settled in a 500 ns run.

## Cause

The operating point that a transient begins from uses the sources' values at t = 0, which are zero in the fixture. The bias network's power-up then has to finish before the detector can settle, and its duration depends on blocks other than the detector.

## Fix

After the RF-off operating point, the bench alters the fixture's supply and pin sources to hold their final levels from t = 0, so the transient starts from the settled bias and only the detector and its 20 pF voltmeter settle (time constant about 60 ns at ss_hot). Power-up itself is covered by the whole-circuit bench.

## Command

`python3 -m lna.benches.detector` at tt, with TEST and RFOUT saved from t = 0 over 800 ns.
