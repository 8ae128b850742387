# Benches: run time on the extracted core and DAC

## Seen

On the extracted core and DAC, one bias sample took 57 s and the rf bench 44 s at one corner. The detector bench's transient took about 16 ms a time point with other runs on the machine, about 22 minutes for its 400 ns, and the whole bench would take longer still. That would have put CI well past 30 minutes.

## Cause

The extracted circuit has 2,327 equations against 921 for the schematic, because the fingers are separate devices, the DAC keeps the devices of its shorted dummy units, and it has 849 parasitic capacitors. In the bias and rf benches, every trim code was set with alterparam and reset, and each reset expanded the netlist again (0.5 s of expansion and 0.4 s of parsing each time).

## Fix

The benches set the pins of the fixture with `alter` on their sources, which keeps the mismatch sample and needs no reset. One bias sample now takes 14.5 s and the rf bench 23 s, with every figure unchanged (ff_hot and tt, no mismatch). The detector bench stops at 250 ns, where TEST lies within 0.5% of its final step (a 25 ps run of the schematic at tt read 348.51 mV at 200 ns, 348.63 mV at 250 ns and 348.69 mV at 400 ns).

## Command

    signoff sim signoff/lna.toml bias --corner ff_hot --samples 0

The whole bench and the detector bench step at most 10 ps. On the schematic, the whole bench's gain against a 4 ps run moved by -0.01 dB at ss_hot (13.845 against 13.854 dB) and +0.04 dB at ff_cold (14.256 against 14.217 dB), in about half the time. Steps left to ngspice's error control (about 50 ps) were off by -0.48 and +0.72 dB, so they are not used.
