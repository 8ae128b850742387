# Benches: supply power read before the bias had settled

## Seen

The power deck (code 15, detector test mode, supplies ramped over 20 ns) averaged the supply currents from 300 to 400 ns. On the schematic at tt that gave 6.5363 mW, against 6.4954 mW from 1.8 to 2.0 us and from 3.9 to 4.0 us. The core drew 3.284 mA at 300 to 400 ns and 3.261 mA settled.

## Cause

VCAS was still 54 mV above its final 1.360 V at 300 ns. It settles with about 270 ns after the start-up kick releases (some 30 kohm of cascode diode and resistor against the 9 pF cascode gate capacitor), and the core current follows it through the replica for about 1 us.

| Window | Supply power, tt (mW) | VCAS at the window's start (V) |
|---|---|---|
| 0.3 to 0.4 us | 6.5363 | 1.414 |
| 1.0 to 1.1 us | 6.4943 | 1.365 |
| 1.3 to 1.4 us | 6.4951 | 1.362 |
| 1.9 to 2.0 us | 6.4954 | 1.360 |
| 3.9 to 4.0 us | 6.4954 | 1.360 |

## Fix

The deck runs to 2 us and averages from 1.8 to 2.0 us. Its maximum step is 2 ns, which gives the same power as 0.1 ns to 1 uW:

| Maximum step | tt (mW) | ss_cold (mW) | ff_hot (mW) | Time points, tt |
|---|---|---|---|---|
| 0.1 ns | 6.495369 | 5.894612 | 7.096721 | 20,098 |
| 0.5 ns | 6.495369 | | | 4,185 |
| 1 ns | 6.495369 | | | 2,206 |
| 2 ns | 6.495369 | 5.894610 | 7.096720 | 1,199 |

The old deck took about 850 points, so the run costs about 40% more points, and `signoff sim signoff/lna.toml power --corner tt --schematic` took 3.0 s before and after.

## Command

Copies of the power deck on the schematic (every block from `cells/`), with the transient run to 4 us and the average taken over each window above, then with the maximum step set from 0.1 to 2 ns.
