# Core: middle inductor sized to resonate the cascode node

## Seen

With LM at 6 nH, which resonates the 0.4 pF or so at M1's drain and M2's source near 2.44 GHz, Re{Zin} fell to 21 Ω at 2.44 GHz and 18 Ω at its lowest in the sweep. S11 rose to −7.0 dB in band and K fell from 7.9 to 4.1 at tt. S21 gained 2.4 dB and NF fell by 0.1 dB.

## Cause

An inductive drain load turns Cgd1 into a negative resistance at the gate (the design review, finding 1). The resonant LM transforms M2's 1/gm2 of about 30 Ω to a larger and inductive load at M1's drain, which both cuts the degeneration's real part and lifts the voltage gain across Cgd1. Re{Zin} stayed positive here only because M1's gm·Cgd is modest at L = 0.35 µm.

## Fix

LM is sized so that M1's drain load is resistive at 2.44 GHz: it is the smallest root of Im{Z_D1} = 0, with C_D1 = 151 fF on M1's side and C_S2 = 245 fF on M2's. The sizing gives 0.375 nH, a drain load of 31 Ω, and a drain-load phase under 9° from 0.1 to 10 GHz. No Cmid is needed. Against LM shorted, this LM adds 0.2 dB of S21 at tt, because the node's susceptance is small against gm2 and costs only about 0.15 dB without it.

## Command

Set `xlm` to `l=6n` in a copy of the top level and run the rf bench on it. On the committed values:

    python3 -m lna.sizing
    signoff sim signoff/lna.toml rf --corner tt --samples 0

## Later

The resonance was restored once the input was matched again around it: see "Core: middle inductor resonant with the cascode node".
