# Detector bias headroom

## Seen

With the detector's first input stage, a stack of two diode-connected NMOS devices on DETB, DETB sat at 1.51 V at ss_cold. The detector bias units then ran in triode and gave 7.2 uA in place of 10 uA.

## Cause

A PMOS unit needs its Vsd,sat plus the switch drop below VDDA, about 0.3 V, and at 1.62 V the stack left 0.11 V.

## Fix

The detector now puts DETB on one diode over a resistor level shift, and DETB sits at 1.07 V at ss_cold. The bias leg delivers 9.8 to 10.1 uA at the five corners with the detector on, and under 10 nA with EN or TEST_EN low.

## Command

An operating point at ss_cold, code 15, with EN and TEST_EN high, printing `v(xlna.detb)` and `@m.xlna.xdac.xdet0.xm.msky130_fd_pr__pfet_01v8[id]`.
