# Detector: conversion over temperature and the passive corners

## Seen

With one calibration at tt, the gain estimate from the detector missed S21 by up to 1.83 dB at the crossings of the ranges (ss, 1.62 V, 85 C, low passives) and 1.71 dB at the opposite crossing (ff, 1.98 V, -20 C, high passives), against the 2 dB of the specification and the 1.5 dB that the design aims at. The detector alone, driven at RFOUT with the amplitude of the production test, gave these steps (schematic, block bench):

| Case | Step (mV) | Against tt (dB) |
|---|---|---|
| tt | 10.31 | 0 |
| tt at -20 C | 11.87 | +0.61 |
| tt at 85 C | 8.82 | -0.68 |
| tt, high resistors and capacitors | 11.70 | +0.55 |
| tt, low resistors and capacitors | 8.91 | -0.63 |
| ss, 1.62 V, 85 C, low passives | 7.26 | -1.52 |
| ff, 1.98 V, -20 C, high passives | 15.04 | +1.64 |

## Cause

The follower ran at a fixed 20 uA, twice the DETB current, near weak inversion. Its square-law step goes as the curvature of its drain current over its transconductance, which is 1/(n kT/q) in weak inversion and 1/Vov in strong inversion, so at a fixed current it fell by 1.3 dB from -20 to 85 C. The 32 fF coupling capacitor worked against about 25 fF at the gate, so the MIM corner moved the gate's share of RFOUT's swing, and the step with it, by about 0.6 dB each way. At the crossings both effects add.

## Fix

The sink now runs at a set overdrive instead of a set current. DETB flows through Rtop, Rov and a diode MD of the sink's length, and the sink's gate sits on Rov's drop above MD, so the sink carries K/2 (Vov)^2 with K its own mobility term. The follower carries the same current with the same W/L, so its overdrive stays near Vov (about 0.15 V) whatever the process and the temperature, and the step, which goes as 1/Vov, follows. Rov's drop was split with MD's own overdrive so that the resistor corner and the temperature move the step by about the same small amount. The coupling capacitor is larger (5.5 x 5.5 um, about 63 fF) against a gate of about 25 fF, so the MIM corner moves the gate's swing less. The sink and MD use twice the follower's length at the same W/L, which halved the spread of the step from mismatch (sigma 4.5% to 2.2% of the step, 30 samples at tt on the schematic). The detector draws 41 to 57 uA in detector mode, DETB included.

Steps on the extracted detector, block bench at -10.6 dBm on RFOUT with the multiplexer still schematic, against tt:

| Case | Against tt (dB) |
|---|---|
| tt (8.70 mV) | 0 |
| tt at -20 C | +0.16 |
| tt at 85 C | -0.14 |
| tt, high passives | -0.15 |
| tt, low passives | +0.11 |
| ss_cold | +0.01 |
| ss_hot | -0.30 |
| ff_cold | +0.31 |
| ff_hot | +0.01 |
| ss, 1.62 V, 85 C, low passives | -0.11 |
| ff, 1.98 V, -20 C, high passives | -0.03 |

On the split-tank core with the drawn multiplexer, calibrated again at tt, the block bench at -9.9 dBm reads within 0.16 dB of its constant at the four crossings of lna.crossings, and with 30 mismatch samples of the detector's own devices at each corner (the row detector_conversion) the error stays within 0.61 dB (ff_cold, sample 15), 0.60 dB (ss_hot), 0.35 dB (ss_cold), 0.30 dB (tt) and 0.24 dB (ff_hot). The 155 runs of that row took 403 s of CPU with `-j 1`.

In the whole amplifier (extracted core, DAC, multiplexer and detector, one calibration at tt), the gain estimate meets S21 within:

| Case | Earlier detector (dB) | Resonant 17 nH core (dB) | Split tank (dB) |
|---|---|---|---|
| tt | 0.03 | 0.00 | 0.00 |
| ss_cold | | 0.14 | 0.13 |
| ss_hot | | 0.19 | 0.22 |
| ff_cold | | 0.01 | 0.16 |
| ff_hot | 1.35 | 0.34 | 0.19 |
| ss, 1.62 V, -20 C | 0.17 | 0.16 | 0.21 |
| ff, 1.62 V, 85 C | 0.54 | 0.16 | 0.13 |
| ss, 1.62 V, 85 C, low passives | 1.83 | 0.39 | 0.26 |
| ff, 1.98 V, -20 C, high passives | 1.71 | 0.09 | 0.02 |
| sf, 1.62 V, 85 C, low passives | | 0.52 | 0.29 |
| fs, 1.62 V, 85 C, low passives | | 0.26 | 0.18 |
| sf, 1.98 V, -20 C, high passives | | 0.12 | 0.06 |
| fs, 1.98 V, -20 C, high passives | | 0.13 | 0.05 |

The largest part of what is left comes from the amplifier's side, where the transient gain at RFOUT differs from S21 by an amount that changes with the corner (on the split tank, 0.20 dB short at tt and 0.40 dB short at sf, 1.62 V, 85 C); on the resonant core the detector alone read within 0.09 dB of tt at the four skewed cases. The first column is the sign-off run and the crossings of the earlier detector on the resonant core, before the multiplexer was drawn.

DETB now sits at 1.17 V at tt and 1.25 V at ss_cold, 0.37 V below VDDA, and the DAC's detector leg gives 9.91 uA at tt and 9.75 uA at ss_cold (MD's current, with the whole amplifier in detector mode on the resonant core); the 1.6% loss at ss_cold is inside the figures above.

## Command

    signoff sim signoff/lna.toml detector_block --corner C --samples 0
    signoff sim -j 1 signoff/lna.toml detector_block
    signoff sim signoff/lna.toml detector --corner C
    python3 -m lna.crossings --bench detector
    python3 -m lna.crossings --bench detector_block

The skewed cases (sf and fs) ran the detector bench on a copy of signoff/lna.toml written by lna.crossings' crossing_config with those cases as corners. The single-quantity cases (tt at one temperature or with one passive corner) were run with the same deck on a copy of the configuration with those corners.
