# Core: input match from the first gm/ID sizing

## Seen

The first sizing took M1's transit frequency as gm/Cgs and gave Ls = 0.66 nH and Lg = 7.2 nH. At tt and the trimmed code, Re{Zin} at 2.44 GHz was 36 Ω and S11 reached −15.0 dB in band, short of the −20 dB that the other values of the core give. S21 was 16.1 dB and NF 2.69 dB.

## Cause

Cgd1 sees M1's drain swing, which is about as large as the gate's with a drain load near 1/gm2, so the gate carries about Cgs + 2·Cgd. The degeneration gives gm·Ls/C with that whole capacitance, not with Cgs alone, so Re{Zin} came out about 30% low.

## Fix

The sizing now uses ωT = gm/(Cgs + 2·Cgd) in ωT·Ls = Rs − R_Lg − R_Ls, which gives Ls = 0.84 nH. The same equation sets Lg to 7.07 nH, which put the S11 minimum near 2.5 GHz, and Lg = 7.4 nH centres it. With both, Re{Zin} is 42 Ω at 2.44 GHz and S11 is −20.4 dB at tt, for 0.7 dB less S21.

## Command

Set `xls` to `l=0.66n` and `xlg` to `l=7.2n` in a copy of the top level, then run the rf bench on it. On the committed values:

    signoff sim signoff/lna.toml rf --corner tt --samples 0
