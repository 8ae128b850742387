# Bias: cascode headroom with the resonant middle inductor

## Seen

With LM resonant (9.6 nH, 14.7 ohm of series resistance) and the cascode bias resistor at 58 um, the bias bench read at ff_hot and code 15 in slice mode: M1 66 mV, MS 39 mV and MR 40 mV over Vdsat at worst over 30 samples, against the 100 mV that the plan asks (schematic).

## Cause

LM's DC drop and Ls's larger series resistance take their share of the drain voltage that VCAS leaves to M1, MS and MR, and ff_hot has the most current at code 15.

## Fix

The cascode-bias resistor is 68 um, drawn and written as four bars of 17 um whose contact heads the schematic now holds, and the start-up kick's copy follows it. VCAS rises by about 70 mV. Over 30 samples the least margin is 115 mV (MS in slice mode at ff_hot), and MSC keeps 151 mV in slice mode at ss_cold (schematic); on the extracted core at ff_hot without mismatch the least is 159 mV (MR).

## Command

    signoff sim signoff/lna.toml bias --corner ff_hot

## Later

With M1, MS and MR at L = 0.4 um the bars are 18 um again (72 um in all, 24.9 kohm); see "Core: slice matching and the channel length of M1, MS and MR".
