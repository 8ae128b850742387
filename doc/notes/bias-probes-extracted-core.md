# Bias: device probes on the extracted core

## Seen

With the drawn core in the configuration, a probe such as `@m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]` stopped the bias bench and the middle-inductor study with "no such device or model name".

## Cause

The extracted core numbers its devices anew (X0 to X117) and has one device per finger.

## Fix

The benches find one finger of M1, MS, MR and MSC in the simulated netlist by its drain, gate and source nets, which the extraction keeps, and probe it. A finger carries the device's current density, so its Vds and Vdsat are the device's. The steered slice current in amplifier mode is read from the test multiplexer's steering PMOS, which stays schematic.

## Command

    signoff sim signoff/lna.toml bias --corner tt --samples 0
