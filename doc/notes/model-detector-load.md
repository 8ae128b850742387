# Model: detector block run with a lighter load on TEST

## Seen

The model bench reads the detector's TEST step at two input levels. Behind the tester's 20 pF, TEST needs about 250 ns to settle, and at about 10 ms a time point on the extracted core (10 ps steps), two such levels cost more than 8 minutes at one corner. With the meter's capacitance cut to 1 fF, TEST settled in 35 ns, but its step read 2.0% (at -30 dBm) and 1.9% (at -25 dBm) above the 20 pF run at tt, code 15.

| Load on TEST | Run | Step at -30 dBm (mV) | Step at -25 dBm (mV) |
|---|---|---|---|
| 20 pF | 250 ns, last 10 ns | 4.520 | 13.481 |
| 2 pF | 40 ns, last 5 ns | 4.575 | 13.616 |
| 2 pF | 80 ns, last 5 ns | 4.554 | 13.594 |
| 1 fF | 35 ns, last 5 ns | 4.613 | 13.735 |
| 1 fF | 80 ns, last 5 ns | 4.592 | 13.715 |

## Cause

The 20 pF only sets the time constant with TEST's output resistance (2.34 kohm at tt), but it also filters the 4.88 GHz ripple that the detector leaves on its output. With a small load that ripple reaches TEST, and the multiplexer's transmission gate shifts its mean.

## Fix

The block run puts 2 pF in place of the meter's 20 pF (`alter cmeter` in benches/model_cw.spice) and reads TEST from 35 to 40 ns. The step then lies about 1% above the 20 pF run, which is 0.04 dB of detector gain. TEST's output resistance and capacitance for the model come from a 1 MHz impedance probe with the meter's capacitance taken off.

## Command

benches/model_cw.spice at code 15, loaded with `lna.ngspice.load_deck` on a local context at tt (extracted core and DAC), with `test_load` and `detector_stop` set to 20p and 250n, 2p and 80n, and 1f and 80n, and TEST read over the last 5 ns before each time in the table (the last 10 ns for 20 pF).
