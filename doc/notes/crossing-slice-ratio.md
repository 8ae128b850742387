# Core: slice ratio at fast devices with slow passives

Closed with the resonant middle inductor: the copies of R_Ls now sit 4% under 25 R_Ls, which centres the error at tt between the resistor corners (see "Core: slice ratio over the resistor corners with the resonant middle inductor"), and `make crossings` reads 1.883% at this crossing and at most 1.89% at the five corners. The text below is the record of the 7 nH design.

## Seen

`make crossings` ran the drawn core's ratio bench at ff, 1.98 V and -20 C with high resistors and capacitors: the core drew 2.556 mA against 25 times the slice's 100.1 uA, an error of 2.13% against the 2% that the core's own configuration allows. At the five corners the signed error runs from -1.03% (ff_cold) to +1.93% (ss_hot) on the extracted core.

## Cause

The res_high_po copies of 25 R_Ls and 25 R_LM follow the resistor corner, while the series resistance of the lumped inductor models does not. With high resistors the copies drop more than the inductors do, so the slice runs low against the core, and fast devices at -20 C add to it.

## What was tried

Shortening the copies of 25 R_Ls from 1.69 to 1.45 um moved the error by about -0.8% at every corner (schematic, tt, ss_hot and ff_cold), so about 1.5 um would centre the spread at about +-1.6%. That shift also lowers the trimmed core current everywhere, and at ff_cold the least of 30 samples is 2.299 mA, 99 uA over the specification's 2.2 mA (sign-off run of `make check`). The copies stay at their nominal 25 R_Ls, and the case is listed in signoff/pending. At this crossing the specification's rows are met: the trimmed core current is 2.522 mA without mismatch, and S21, NF, S11, K and the detector's gain error are within their limits (doc/crossings.md).

## Command

    make crossings
