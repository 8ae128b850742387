# Detector: step on the extracted layout

## Seen

The first drawing of the detector with the overdrive-setting sink gave a step of 6.24 mV at tt in the block bench, against 9.42 mV for its schematic, a loss of 1.9 dB. TEST with RF off rose by 24 mV, and the drop across Rov read 98.9 mV against 89.2 mV in the schematic.

## Cause

Two things differed. The resistors were drawn as series bars (Rtop as four bars of 10 um, Rov as two of 4 um, Rb as four of 13.5 um), and each bar of res_high_po_0p35 carries its own head resistance, while the schematic wrote each resistor as one piece with two heads. Rov's drop rose by 11%, and the follower's overdrive with it. The gate net also picked up about 11 fF of wiring and resistor capacitance (the gate's m2 track along the row's bus, its trunk, and the coupling capacitor's bottom plate, which was on the gate side), so the 43 fF coupling capacitor delivered a smaller share of RFOUT's swing.

## Fix

The schematic now writes every resistor as the bars that the layout draws, so that both carry the same heads, and Rov is two bars of 3.5 um. The coupling capacitor grows to 5.5 x 5.5 um (about 63 fF), with its top plate on the gate and its bottom plate on IN, where the bottom plate's capacitance to the substrate loads the 50 ohm node instead of the gate.

| Run (block bench at tt) | Step (mV) |
|---|---|
| schematic, before the layout | 9.42 |
| first extracted layout | 6.24 |
| extracted layout after the fix | 8.70 |

## Command

    signoff sim signoff/lna.toml detector_block --corner tt --samples 0
