# Detector bias stack above the DETB compliance

## Seen

The first detector bias stacked a diode-connected copy of the follower on top of the sink's reference diode, both fed by the DETB current, so that the follower source idled at exactly one Vgs above ground. DETB then sat at 1.24 to 1.42 V at tt, depending on the device sizes, because the upper diode carries the body effect of the lower one. At ss, 1.62 V and -20 C the stack grows by about 0.1 V, while the bias DAC's unit current sources need about 0.22 V plus their switch drop below VDDA. The DAC would have left its saturation region in detector mode.

## Cause

Two nfet_01v8 Vgs in series, each 0.55 to 0.7 V at 10 µA even for wide devices, plus the body effect of the upper one, leave too little room below a 1.62 V supply.

## Fix

DETB now feeds a single diode (xmd) through a res_high_po level shift of about 40 kΩ (xrs). The follower gate is biased from DETB, and the sink mirrors the diode below the resistor, so the sink keeps about 0.35 V of drain voltage while DETB stays near 1.0 V at tt and 1.07 V at ss_cold.

| Corner | DETB (V) | TEST in detector mode, RF off (V) |
|---|---|---|
| tt, code 8 | 0.988 | 0.338 |
| ss_cold, code 15 | 1.067 | 0.332 |

## Command

The operating points came from the sizing deck of the detector alone, with an ideal 10 µA into DETB and an ideal 50 Ω RF source, and then from the whole amplifier in detector mode (`python3 -m lna.benches.detector`, which logs every node of the operating point in detector_tran.log).
