# Top level: whole-circuit gain read while the gate bias settled

## Seen

The whole-circuit bench at tt read 14.49 dB of transient gain against 15.33 dB of S21 at the same code. At 360 ns, 310 ns after EN, M1's gate sat at 0.769 V against 0.796 V at 600 ns, and the core drew 1.83 mA instead of 2.41 mA.

## Cause

M1's gate is fed from the replica through Rfeed, and Rfeed charges Cin (5.5 pF) and M1's Cgs together. With Rfeed at 16.1 kohm the time constant was about 95 ns, so the bias had not settled when the tone was measured.

## Fix

Rfeed is 6.5 kohm (res_high_po, w 0.69 um, l 13 um). The time constant is about 40 ns, and its noise costs about 0.04 of noise factor (NF 2.86 dB against 2.76 dB at tt). The tone starts at 350 ns and the bench reads the last 40 ns before 450 ns. The gate then sits within 1 mV of its final value, and the transient gain reads 15.17 dB against 15.24 dB of S21.

## Command

    signoff sim signoff/lna.toml whole --corner tt
    signoff sim signoff/lna.toml rf --corner tt
