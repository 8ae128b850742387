# Calibration run outside the sign-off command

## Seen

The first calibration, made in a local context, read delta V = 15.12 mV and S21 = 15.41 dB at tt, while the sign-off command's run of the same cells read 14.92 mV and 15.34 dB. TEST with RF off differed by 21 mV (0.361 V against 0.339 V).

## Cause

The sign-off command starts ngspice with `set ngbehavior=hsa`, which picks the parameter bin of a multi-finger device from its finger width. The local runs had no start-up file, and ngspice then picks the bin from the total width. Current per 4 µm finger at Vgs = 0.75 V, Vds = 0.45 V, tt, l = 0.15 µm:

| Instance | Without hsa | With hsa (sign-off) |
|---|---|---|
| w = 4, nf = 1 | 25.9 µA | 25.9 µA |
| w = 8, nf = 2 | 32.0 µA | 25.9 µA |
| w = 100, nf = 25 | 32.0 µA | 25.9 µA |

Every multi-finger device of the detector and the multiplexer was therefore simulated in another bin than the sign-off command uses.

## Fix

Every run outside the sign-off command (calibration, sizing and studies) now reads the kit's own ngspice start-up file, which sets `ngbehavior=hsa`, through SPICE_USERINIT_DIR. The calibration and the sign-off run now agree at tt (gain error 0 dB, delta V 14.96 mV in both).

## Command

`python3 -m lna.calibrate` followed by `signoff sim signoff/lna.toml detector --corner tt`.
