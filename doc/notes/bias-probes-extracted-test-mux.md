# Bias: steering probe on the extracted test multiplexer

## Seen

With the drawn multiplexer in `signoff/lna.toml`, every run of the bias bench stopped:

    ngspice: Error: no such device or model name m.xlna.xmux.xsteer.msky130_fd_pr__pfet_01v8

## Cause

The bias deck read the slice current steered to VDDA in amplifier mode from the drain current of `xsteer`, the schematic's steering PMOS. The extracted multiplexer numbers its devices anew and has one device a finger, so the steering PMOS is two devices (w = 5 um each), and the extraction may write a finger's drain and source either way round.

## Fix

The bias bench finds every PMOS of the simulated multiplexer whose gate is slice_on and whose drain and source are SLICE and VDDA, and sums their drain currents, negating a finger whose drain is VDDA (`steer_current` in `lna/bench.py`, with pytest cases). The deck takes the sum as its control variable `steer_current`, which defaults to the schematic's `xsteer`. At tt the bias bench then gives the same VDDA bias current (0.14014 mA) on the extracted multiplexer as on the schematic one.

## Command

    signoff sim signoff/lna.toml bias --corner tt --samples 0
