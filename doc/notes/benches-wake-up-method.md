# Benches: wake-up from a bias-only run and S21 at the held bias

## Method

The whole bench measures the wake-up in a transient without RF at 1 ns steps, in the same ngspice run as its CW tone. EN rises 1.5 us after the supplies, stays high for 2.5 us, falls, and rises again 0.7 us later with LOW_POWER high. The wake-up time runs from the 50 % point of EN's rising edge until the core current (VDD's supply current) lies within 2 % and VB and VCAS within 1 % of their values settled 2.3 to 2.5 us after the edge, each staying in its band.

The bench then writes a copy of the top level in which a DC source holds g1 and vcas through 1 H, at their values at the wake-up time and settled. The operating point of the copy sees the transient's bias, while 1 H is open at the carrier, so the AC analysis sees the circuit unchanged. S21 is twice v(rfout) with 1 V of AC EMF behind 50 ohm and 50 ohm at RFOUT. The bench stops with an error when S21 at the wake-up time lies more than 1 dB from S21 at the settled bias, or when the copy's core current differs from the transient's by more than 1 %. It reproduces it within 0.005 % at every corner (hold_error_pct).

An RF transient through 2 us of wake-up on the extracted blocks would cost about 35 minutes a corner at the 10 ps step, and a coarser step moves the gain by -0.5 to +0.7 dB, so the bench does not run one.

## Check against a fine RF transient

At tt on the schematic (every block from `cells/`, code 7), the whole deck was run with its -25 dBm tone from 100 ns, EN rising at 1 us, and the 10 ps transient continued to 4 us. The gain comes from a sine fit over 10 ns windows, and the core current and bias from cycle averages over the same windows. The same run's bias-only part gave the bench's own wake-up. S21 was then taken at the held bias of both runs.

| After EN (ns) | RF gain error (dB) | S21 error, RF run's bias (dB) | S21 error, bias-only run's bias (dB) | Core current, RF run (mA) | Core current, bias-only run (mA) |
|---|---|---|---|---|---|
| 150 | -18.038 | -18.585 | -18.591 | 0.1985 | 0.1640 |
| 200 | -2.704 | -2.450 | -2.452 | 1.2016 | 1.1850 |
| 250 | -0.675 | -0.618 | -0.617 | 1.9572 | 1.9579 |
| 300 | -0.269 | -0.227 | -0.227 | 2.2767 | 2.2843 |
| 360 | -0.130 | -0.095 | -0.095 | 2.4071 | 2.4167 |
| 400 | -0.093 | -0.062 | -0.062 | 2.4365 | 2.4463 |
| 500 | -0.052 | -0.031 | -0.031 | 2.4553 | 2.4643 |
| 650 | -0.028 | -0.016 | -0.016 | 2.4567 | 2.4647 |
| 800 | -0.016 | -0.009 | -0.009 | 2.4560 | 2.4635 |
| 1000 | -0.008 | -0.004 | -0.004 | 2.4555 | 2.4626 |
| 1500 | -0.001 | -0.001 | -0.001 | 2.4551 | 2.4618 |
| 2000 | -0.000 | -0.000 | -0.000 | 2.4549 | 2.4616 |

In the RF transient the gain is within 1 dB of settled 229 ns after EN and the core current within 2 % after 354 ns. The bias-only run puts the core current in its band after 356 ns, VB after 204 ns and VCAS after 651 ns, so the bench reports 651 ns. There the RF transient's gain is 0.028 dB below settled and the held S21 0.016 dB below. From 250 ns on, S21 at the held bias follows the transient's gain error within 0.06 dB, and the bias of the two runs gives the same S21 within 0.01 dB, so the bias-only run stands in for the bias that the RF run reaches.

Two offsets do not matter for the wake-up. The settled transient gain (16.077 dB) lies 0.18 dB below S21 (16.258 dB), as the detector bench also finds. The tone lowers the core current by 0.27 % (2.4549 against 2.4616 mA), and that shift is part of the whole bench's core_error_pct, which compares the core current in the RF window with the settled current of the bias-only run.

The fine run took 12 minutes of CPU on the schematic. It is not part of CI.

## Command

`python3 -m lna.wake --corner tt --schematic` (runs in `build/records/wake_tt/`).
