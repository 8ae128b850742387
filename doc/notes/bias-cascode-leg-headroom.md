# Headroom of the cascode bias leg

## Seen

At ss_cold and code 15 the PMOS units that source the cascode bias current had only 53 mV between Vsd and Vsd,sat, against the 100 mV that every saturated device must keep. Every other device had more than 120 mV.

## Cause

VCAS sits at 1.35 V at ss_cold, so the leg has 0.27 V below VDDA (1.62 V). The first unit device (w = 2, l = 2 um at 2 uA) needs 0.20 V of Vsd,sat there. In a simple mirror every unit has the reference's overdrive, so only a wider unit lowers it.

## Fix

W/L was raised to 3, which brings Vsd,sat to 0.12 V and the leg's margin to 130 mV at ss_cold (124 mV at ss_hot). A w = 6, l = 2 um unit did the same but put about 10 pF on the mirror gate line, which the 10 uA reference then took about 1 us to pull down at power-up. The unit is now w = 3, l = 1 um. Its mismatch (about 4.5% per unit) still keeps every DAC step within 2.8 to 4.9% of nominal over 30 samples at tt and ss_cold.

## Command

An operating point at ss_cold, code 15, in amplifier and slice mode, printing `abs(@m.X[vds]) - abs(@m.X[vdsat])` for one unit of each leg and for every core device.
