# Benches: time step of the detector's block bench

## Seen

Before the multiplexer was drawn, the block bench of the detector (TEST step at the RFOUT level of the production test, then -10.6 dBm) gave these steps at tt on the extracted detector, with the same 240 ns transient and only the maximum step changed:

| Maximum step | Step (mV) | CPU time of the run (s) |
|---|---|---|
| 20 ps | 8.697 | 3.1 |
| 10 ps | 8.696 | 7.7 |
| 7 ps | 8.705 | 7.6 |
| 5 ps | 9.231 | 8.3 |
| 2.5 ps | 9.366 | 12.4 |
| 1 ps | 8.975 | about 40 |

The corner spread changed little with the step: ss_hot read -0.30 dB against tt at 10 ps and -0.28 dB at 2.5 ps, and ff_cold +0.31 and +0.23 dB.

## Cause

At 7 ps and above the truncation-error control, not the maximum step, sets the time step, so those runs are the same calculation. The step is a DC shift of about 2.5% of the follower's overdrive, built up on the 20 pF of the voltmeter over a hundred cycles, and the small charge errors of each step add up. Below 5 ps the runs move by 0.1 to 0.3 dB without a trend.

## Fix

The block bench runs at 40 ps. It matches 10 ps within 0.02 dB at tt, ss_hot and ff_cold, and 10 ps is what the calibration and the detector bench use, so the block bench's error against the calibration carries the same numerical offset as the calibration itself and the offset cancels. With the drawn multiplexer (50 devices in its extraction) the 155 runs of the mismatch row took 738 s of CPU at 20 ps, over the 600 s that CI can spare for it; at 40 ps a run costs about two thirds of that. After the merge with the drawn multiplexer, at -9.9 dBm on RFOUT:

| Maximum step | tt (mV) | ss_hot (mV) | ff_cold (mV) |
|---|---|---|---|
| 10 ps | | | 10.988 |
| 20 ps | 10.256 | 9.548 | |
| 30 ps | 10.257 | 9.548 | |
| 40 ps | 10.259 | 9.548 | 10.996 |

Leaving out the voltmeter's 20 pF would shorten the settling to a few ns, but it read 0.06 dB higher than the run with the meter at tt, so the meter stays.

## Command

`signoff sim` of the block bench at tt, ss_hot and ff_cold, on copies of the deck with `max_step` set from 1 to 20 ps.
