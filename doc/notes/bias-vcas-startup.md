# Slow cascode bias at power-up

## Seen

In a transient from the fixture (supply ramp of 100 ns, EN raised at its end, code 8), the core drew nothing until 0.5 us at ss_cold, then overshot to 7.9 mA at 0.8 us and settled only after about 1.5 us. VB went to 1.6 V while the core was off.

## Cause

VCAS is the only bias node with a large capacitance, the 9 pF cascode gate capacitor in the top level. The 20 uA of the cascode bias leg charges it at about 2 V/us. Until VCAS is high enough, the replica cannot conduct through MRC, so the DAC current drives VB to the supply, and M1's gate follows it through Rfeed. When the cascodes turn on, the core starts from that high gate voltage.

## Fix

A start-up kick was added to the bias DAC. A half-size copy of the cascode diode and its resistor is loaded by 8 uA. While VCAS is more than 0.1 to 0.2 V below its final value the copy cannot take the 8 uA, its drain stays high, and an inverter turns on a PMOS that charges VCAS from VDDA. Near the final value the copy pulls its drain to about 0.4 V and the PMOS is off (under 10 nA at every corner). VB now settles within 1% 200 ns after EN at tt, ss_cold and ff_hot.

A first version with an NMOS follower from VDDA in place of the PMOS stopped at VDDA minus a threshold (0.76 V at ss_cold) and left VCAS to the 20 uA for the rest.

The M1 gate follows VB through Rfeed against Cin and Cgs. With Rfeed at about 6.6 kohm (res_high_po, l = 13 um) the core reaches 98 to 100% of its final current 300 ns after EN at tt, ss_cold and ff_hot.

## Command

A scratch transient at ss_cold with `bench.pins(8, en=1, tramp=100e-9)`, 50 ohm on RFIN and RFOUT, `tran 1n 3u`, and `meas tran ... find i(vsupply) at=...` at 200 ns to 2 us.
