# Benches: time step of the bias-only run

## Seen

The whole bench's bias-only run (no RF, 6.7 us) steps at most 1 ns. Against 0.1 ns, on the schematic at the trimmed code:

| Figure | tt, 1 ns | tt, 0.1 ns | ss_cold, 1 ns | ss_cold, 0.1 ns | ff_hot, 1 ns | ff_hot, 0.1 ns |
|---|---|---|---|---|---|---|
| wake_up_us | 0.65129 | 0.65193 | 0.40149 | 0.40150 | 0.69816 | 0.69816 |
| lp_wake_up_us | 0.66317 | 0.66345 | 0.48051 | 0.48052 | 0.68596 | 0.68585 |
| sleep_us | 0.03379 | 0.03378 | 0.04822 | 0.04819 | 0.02928 | 0.02919 |
| off_current_ua | 0.00534 | 0.00532 | 0.00159 | 0.00159 | 0.58069 | 0.58068 |
| settled_core_ma | 2.46157 | 2.46157 | 2.58172 | 2.58172 | 2.44594 | 2.44594 |
| lp_supply_mw | 2.47417 | 2.47417 | 2.32269 | 2.32269 | 2.72021 | 2.72021 |
| wake_gain_error_db | 0.0163 | 0.0163 | 0.0451 | 0.0452 | 0.0318 | 0.0318 |

The whole deck took 75 to 80 s at 1 ns and 153 to 159 s at 0.1 ns, the RF transient included. A 2 ns step moved the wake-up time by 8 ns at tt (with the earlier 9.1 us sequence) and was not taken.

Before the sleep time was averaged, ff_hot read 51 ns at 1 ns and 28 ns at 0.1 ns. After EN falls, VDDA's lead (1 nH) rings with the DAC's supply node, and at 1 ns the trapezoidal rule leaves that ringing undamped at about 0.4 uA from step to step. At ff_hot the off current settles near 0.47 uA, so the ringing decided when it last crossed 1 uA.

## Fix

The sleep time is taken from the off current averaged over 10 ns centred on each point, as a meter would read it. The 1 ns and 0.1 ns runs then agree within 0.1 ns at every corner above. The settled windows of 200 ns average the ringing out by themselves.

The RF window of the whole bench stays at 10 ps. A 20 ps step would halve its run, but against 4 ps it moved the gain by +0.04 dB at tt, -0.06 dB at ss_hot and +0.15 dB at ff_cold, where 10 ps moves it by 0.01 to 0.03 dB.

## Command

The whole bench's deck and measurement (`lna.benches.whole.measure`) in a local schematic context at tt, ss_cold and ff_hot, with the deck's control variable `bias_step` at 1 ns and at 0.1 ns, and for the RF window `rf_step` at 4, 10 and 20 ps at tt, ss_hot and ff_cold.
