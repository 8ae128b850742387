# Benches: power-down current and TEST's leakage

## Seen

In a first bias-only run with EN low and TEST on the bench voltmeter alone, VDDA drew 11.57 uA at ff_hot (code 8, schematic). IREF's source and its 10 Mohm account for 10.10 uA of it, and TEST rose at 57 mV/us, so the voltmeter's 20 pF was taking 1.15 uA through the test multiplexer. TEST's voltmeter holds 200 us, far beyond any run, so the pin never settles in a transient and its leakage depends on where it happens to sit.

## Cause

With EN low the multiplexer leaks from VDDA into TEST, 1.27 uA at ff_hot with TEST at 0 V and 3.5 nA at tt. The leakage is the pin's, not the supply's, and it falls as TEST rises towards VDDA.

## Fix

The whole bench forces TEST through a tester relay (10 ohm) to 0 V, then to VDDA, before EN first rises, and leaves it on the voltmeter once EN has fallen again. The off current is the supply current of VDD and VDDA less what IREF and TEST pass to the bench: IREF's 10 uA source with its 10 Mohm and 2 pF, and TEST's voltmeter (10 Mohm, 20 pF), force resistor and tester, capacitor currents included. A current that the tester pushes into TEST therefore counts as drawn. Each condition is averaged over 200 ns, ending 10 ns before the next edge, and the 200 ns before it must agree within 50 nA. The bench prints the largest of the three, and TEST's own current at 0 V and at VDDA (positive out of the pin).

From `signoff sim signoff/lna.toml whole --corner CORNER --schematic --samples 0` (every block from its schematic, trimmed code):

| Corner | TEST at 0 V (uA) | TEST at VDDA (uA) | After sleep (uA) | TEST leakage at 0 V (nA) | TEST leakage at VDDA (nA) |
|---|---|---|---|---|---|
| tt | 0.0040 | 0.0045 | 0.0053 | 3.50 | -0.46 |
| ss_cold | 0.0016 | 0.0016 | 0.0016 | 0.005 | -0.007 |
| ss_hot | 0.0063 | 0.0073 | 0.0103 | 8.07 | -0.95 |
| ff_cold | 0.0042 | 0.0048 | 0.0044 | 4.77 | -0.62 |
| ff_hot | 0.457 | 0.581 | 0.472 | 1268.6 | -124.9 |

A receiver that grounds TEST in power-down draws the TEST leakage on top of the off current, 1.73 uA in all at ff_hot, so TEST should be left open or on a high-impedance meter.

## Command

`signoff sim signoff/lna.toml whole --corner CORNER --schematic --out build/sim_whole_CORNER --samples 0`, figures off_0v_ua, off_vdda_ua, off_sleep_ua, test_leak_0v_na and test_leak_vdda_na.
