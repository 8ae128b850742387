# Core: slice matching and the channel length of M1, MS and MR

## Seen

After the DAC gained its low-power units, the sign-off run of signoff/lna.toml (M1, MS and MR at L = 0.35 um, extracted blocks) missed the core_current row at one of its 150 samples: ss_cold sample 2 read 2.806 mA after trim, against at most 2.8 mA. The slice read 101.9 uA at the trimmed code 10, and the core was 10.2% above 25 times the slice. The same seed was the worst sample at every corner (6.4 to 10.2%). Over the 30 samples of each corner, the signed error of the core against 25 times the slice was:

| Corner | Mean (%) | Sigma (%) | Least (%) | Largest (%) | Core current after trim (mA) |
|---|---|---|---|---|---|
| tt | +0.17 | 2.59 | -3.95 | +8.17 | 2.354 to 2.700 |
| ss_cold | +1.51 | 2.82 | -2.88 | +10.15 | 2.416 to 2.806 |
| ss_hot | +1.71 | 2.37 | -1.99 | +9.01 | 2.412 to 2.724 |
| ff_cold | -1.54 | 2.80 | -5.98 | +7.14 | 2.324 to 2.669 |
| ff_hot | -0.86 | 2.35 | -4.61 | +6.36 | 2.348 to 2.696 |

## Cause

The core current after trim is 25 times the slice current that the trim brings within 2% of 100 uA, times the slice-to-core ratio. Three parts add:

- The random part is MS's threshold against M1's. MS is 1/25 of M1, so its area (3.5 um² at L = 0.35 um) sets a ratio sigma of 2.4 to 2.8%, largest at the cold corners where gm/ID is highest.
- The systematic part follows the resistor corner. The copies of 25 R_Ls are poly and move by 14% with the corner, while the inductor's series resistance does not, so the mean moves by about +1.6% at the slow corners (high resistors) and -1.2% at the fast ones.
- The trim's residual is up to half a 4% step.

At 3 sigma that is 8.5% + 1.6% + 2%, which fills the 12% of the row. Sample 2 lies 3.1 sigma out at tt. The earlier runs of the same seeds drew other values for MS, because the DAC's new units come before the core in the netlist and take their own mismatch draws. The row passed there by the draw, not by margin.

## Attempts

Each was run on a copy with `signoff sim signoff/lna.toml bias --corner ss_cold` (30 samples, extracted blocks).

1. The slice and replica copies of 25 R_Ls made 8% short of 25 R_Ls instead of 4%, which moves the mean ratio error by about -0.5%. The row passed at ss_cold (2.657 mA at most). The redrawn copies changed the order of the extracted devices, however, and with it every sample's draws. The largest error fell to 5.5% for that reason, not for the 0.5%, and the copies were centred at tt on purpose. The change was not kept.
2. M1, MS and MR at L = 0.40 um. MS's area grows by 14%, and its gm/ID falls with the longer channel. The ratio sigma at ss_cold fell from 2.82 to 2.27% (30 samples, largest error 6.5%, core 2.417 to 2.664 mA). The rf bench at tt, ss_hot and ff_cold (extracted) gave NF 3.06, 3.75 and 2.49 dB (0.15 to 0.19 dB more), low-power NF 4.71 dB at ss_hot (0.19 dB more), S21 0.3 to 0.4 dB less, and S11 and K unchanged or better. This change is kept.

## Fix

M1, MS and MR are at L = 0.4 um. The longer channel raised their Vdsat and took MS in slice mode to 95.5 mV over Vdsat at ff_hot and code 15 (sample 13), under the 100 mV that the core keeps, so the cascode-bias resistor and its kick copy went from 68 to 72 um (23.6 to 24.9 kohm), which raises VCAS by about 26 mV. In the sign-off run that followed (`make signoff`, extracted blocks, 150 samples) the core current after trim spans 2.309 to 2.704 mA, the low-power core current 1.137 to 1.333 mA, the least headroom is 125.4 mV (MR, ff_hot) at full power and 128.0 mV (MSC in slice mode, ss_cold) in low-power mode, and the noise figure is 3.75 dB at full power and 4.70 dB in low-power mode at ss_hot. `make sizing` still reports its first cut of 0.35 um, chosen against a 2.5% sigma estimate from the kit's A_VT, which the mismatch runs at the corners showed to be optimistic at the cold corners.

## Command

    signoff sim signoff/lna.toml bias --corner ss_cold --out build/sim_bias_ssc
    signoff sim signoff/lna.toml rf --corner ss_hot --out build/sim_rf_ss_hot
