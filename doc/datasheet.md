# 2.44 GHz low-noise amplifier for SKY130: datasheet

The IP is the low-noise amplifier of a Bluetooth Low Energy receiver for 2.40 to 2.48 GHz. It is a single-stage cascode of nfet_01v8 with inductive source degeneration, and a middle inductor (LM) between the input device M1 and the cascode M2 resonates the cascode node at 2.44 GHz, so that the signal current of M1 reaches M2 instead of charging the node's capacitance. It gives 14.6 dB of gain or more and a noise figure of 3.75 dB or less at every corner from a 1.62 to 1.98 V supply. A 4-bit bias DAC sets the core current, and a test pin lets a production tester trim that current and check the gain with a CW source and DC meters. For a duty-cycled receiver, EN powers the amplifier down between receive windows, and a LOW_POWER pin runs the core at half its current from the same trim code.

The core (M1, M2, the 1:25 slice and the replica), the bias DAC, the detector and the test multiplexer are drawn and extracted. The top level, which holds the inductors, the large MIMs and the wiring between the blocks, is schematic with estimated wire loads. All inductors are lumped models with a Q of 10 at 2.44 GHz and sit outside the drawn core.

## Block diagram

```
              VDD                                         VDDA
               |                                            |
               Ld                                  +--------+--------+
               +--- C1 ---+--- RFOUT               | bias_dac        |
               |          C2    |                  | IREF mirror,    +-- VB --- replica MR, MRC
 VCAS - Rg - M2         VSS    +--- detector --+  | 70 % + 4 % x    |
     Ccas      |                                |  | code, VCAS      +-- VCAS
              LM                                |  +-----------------+
               |                MS --- MSC -----+--- test_mux --- TEST
               +--- Cmid --- VSS
 RFIN - Cin - Lg - M1 (gate fed from VB through Rfeed)
                    |
                    Ls --- VSS
```

The cascode node's tank is split between the middle inductor (10 nH) and a 0.16 pF MIM (Cmid) from M1's drain to ground. With M2's source held near 1/gm2 by the cascode, LM resonates mainly with the capacitance at M1's drain, and the current transfer from M1's drain to M2's drain peaks at 2.503 GHz at tt and at 2.409 to 2.598 GHz at the other corners, where 2.59 to 2.96 times M1's signal current reaches M2 and M1's drain sits at 407 to 464 ohm at the carrier (rf bench in the sign-off run, extracted core). LM alone would need 17 nH and would put about 770 ohm on M1's drain, enough to swing it into triode near -20 dBm, so the split was chosen for linearity as well as for the resonance. Lg (4.5 nH) and Ls (2.5 nH) match the input. A 45 ohm resistor (Rg) in series with the cascode gate keeps the output stable from 10 to 30 GHz, where M2's capacitive source would otherwise give its drain a negative conductance. A series 2 nH coil and 2.1 pF MIM (Lb, Cb) across Rg resonate at 2.44 GHz and short it in the band, so its noise does not reach the output through M2, while from 10 to 30 GHz the branch is over 100 ohm and Rg still damps. The bypass took 0.36 dB off the noise figure at ss_hot at full power and 0.42 dB in low-power mode (code 7, extracted core, scratch runs recorded in the note "Core: noise and stability in low-power mode").

The replica MR copies M1's bias conditions at 1:25 and sets M1's gate through Rfeed. The slice MS with its cascode MSC carries 1/25 of the core current, and in slice test mode that current leaves through TEST.

The detector is an NMOS source follower (5/0.3 um) coupled to RFOUT through a 63 fF MIM, with a 1 pF filter at its output. Its sink runs at a set overdrive instead of a set current: the DAC's 10 uA DETB flows through a resistor ladder into a diode, and the sink, which has the follower's W/L, has its gate on the lower resistor's drop above that diode. The sink's current therefore follows the mobility, and the follower's overdrive stays near 0.15 V over process and temperature. Because the square-law step goes as 1/Vov, one calibration at tt holds at every corner. The detector draws 41 to 57 uA in detector test mode, DETB included (`signoff run signoff/detector.toml`, extracted).

The test multiplexer's transmission gates put the detector or the slice on TEST. Its slice gate drops 10.1 mV at tt and 138.1 mV at worst (ss_cold) at 130 uA with TEST held at 0.9 V, and in detector test mode the off slice gate leaks 0.47 nA into TEST at tt and 382 nA at worst (ff_hot) (`signoff run signoff/test_mux.toml`, extracted).

## Pins

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked on chip |
| RFOUT | RF output | 50 ohm through the tapped-capacitor match |
| VDD | supply | core supply, 1.62 to 1.98 V |
| VDDA | supply | bias, detector and test supply, same range as VDD |
| VSS | ground | ground return: see the limits of what was simulated |
| IREF | reference | 10 uA drawn out of the pin |
| TRIM0 to TRIM3 | digital input | trim code, binary, TRIM0 is the least significant bit |
| EN | digital input | enable, low for power-down |
| TEST_EN, TEST_SEL | digital input | test mode select |
| LOW_POWER | digital input | halves the core current |
| TEST | analog | detector voltage or slice current |

The digital inputs take 0 V or the supply level. Every characterization run drives them through 1 kohm with 1 ns edges, and both supplies through 1 nH and 0.1 ohm.

## Modes

| EN | TEST_EN | TEST_SEL | LOW_POWER | Mode | TEST |
|---|---|---|---|---|---|
| 0 | x | x | x | power-down: no bias current, M1's gate pulled to VSS | high impedance |
| 1 | 0 | x | 0 | amplifier at full power: detector off, slice current steered to VDDA | high impedance |
| 1 | 0 | x | 1 | amplifier in low-power mode: core at half current | high impedance |
| 1 | 1 | 0 | 0 | detector test | detector voltage |
| 1 | 1 | 1 | 0 | slice test | slice current, with TEST held at 0.9 V |

The DAC gives 70 % + 4 % x code of the nominal bias current, so code 0 is 70 % and code 15 is 130 %. Code 8 is the untrimmed reference, and the nominal 2.5 mA lies between codes 7 and 8 at every corner.

In the amplifier mode at full power the core runs at the current that the production trim set, and every row of the specification applies.

LOW_POWER halves the current of the DAC's core legs, so the core runs at half its current from the same trim code, with less gain and more noise. The cascode bias and the start-up kick keep their full current, so VCAS does not move and the core keeps its headroom. The tester trims once, at full power, and that code serves both modes. The table "By mode" under Electrical characteristics gives both modes side by side.

With EN low the amplifier is powered down and draws at most 1 uA from VDD and VDDA together, apart from what flows out through IREF and TEST. LOW_POWER and the trim pins may stay at any level. Leave TEST open or on a high-impedance meter in power-down: the test multiplexer leaks from VDDA into a grounded TEST, up to about 1.3 uA at ff_hot, on top of the supply current that the table gives. The table "Power-down and wake-up" under Electrical characteristics gives the measured current and the leakage of TEST.

After EN rises, the core current settles within 2 % and the gain within 1 dB of their final values in at most 2 us. Raise EN at least that long before the receive window opens. The same table gives the measured wake-up time at every corner.

Run the test modes with LOW_POWER low. The trim target and the detector's calibration hold at full power only, and the slice would carry half its current in low-power mode.

## Electrical characteristics

The table is the last sign-off run at the five corners of the specification (tt at 1.80 V and 27 C, ss_cold at 1.62 V and -20 C, ss_hot at 1.62 V and 85 C, ff_cold at 1.98 V and -20 C, ff_hot at 1.98 V and 85 C, with slow or fast resistors and capacitors to match). Every figure is taken at the code that the production trim picks at that corner and sample, unless the row says otherwise.

<!-- results table: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
From the last `signoff run signoff/lna.toml` (verdict PASS), on the extracted lna_core, bias_dac, test_mux and detector with the other blocks as schematic. Worst is over the row's corners and mismatch samples.

| Row | Limit | Worst | Corner | Typical (tt) | Run |
|---|---|---|---|---|---|
| S21 at 2.44 GHz, after trim | at least 10 dB | 14.67 dB | ss_hot | 15.52 dB | rf bench, `rf.s21_db` |
| Noise figure across 2.40 to 2.48 GHz, after trim (.noise) | at most 5 dB | 3.745 dB | ss_hot | 3.062 dB | rf bench, `rf.nf_max_db` |
| S11 across 2.40 to 2.48 GHz | at most -8 dB | -19.44 dB | ff_hot | -28.39 dB | rf bench, `rf.s11_max_db` |
| Rollett K above 1 from 0.1 to 10 GHz | at least 1 | 4.005 | ff_cold | 4.744 | rf bench, `rf.k_min` |
| Core current within 12% of 2.5 mA after trim, mismatch included | 2.2 to 2.8 mA | 2.704 mA (2.309 to 2.704 over 150 samples) | ss_cold sample 4 | 2.359 to 2.602 mA (30 samples) | bias bench, `bias.core_ma` |
| Core current at mid-scale code 8 before trim, mismatch included (reported) (stretch) | 2.2 to 2.8 mA | 2.712 mA (2.427 to 2.712 over 150 samples), MET | ss_hot sample 21 | 2.467 to 2.701 mA (30 samples) | bias bench, `bias.untrimmed_ma` |
| Gain from the detector on-off difference at -25 dBm input, one calibration at typical, against S21 | at most 2 dB | 0.2766 dB | ff_cold | 0.055 dB | detector bench, `detector.gain_error_db` |
| Supply power | at most 10 mW | 6.489 mW | tt | 6.489 mW | power bench, `power.supply_mw` |
| Whole circuit from power-up, transient gain at 2.44 GHz, typical | at least 10 dB | 15.49 dB | tt | 15.49 dB | whole bench, `whole.gain_db` |
| Whole circuit from power-up, transient gain at 2.44 GHz | at least 10 dB | 14.59 dB | ss_hot | 15.49 dB | whole bench, `whole.gain_db` |
| Verilog-A model S21 at 2.44 GHz against the transistors, same corner and trim code | at most 0.5 dB | 0.0112 dB | ff_hot | 0.0025 dB | model bench, `model.s21_error_db` |
| Input P1dB (model) (stretch) | at least -18 dBm | -19.08 dBm, MISSED | ff_hot | -17.64 dBm | model bench, `model.p1db_dbm` |
| IIP3 (model) (stretch) | at least -8 dBm | -8.622 dBm, MISSED | ff_hot | -7.074 dBm | model bench, `model.iip3_dbm` |
| Low-power mode: S21 at 2.44 GHz at the full-power trim code (the project's own row) | at least 10 dB | 12.28 dB | ss_hot | 13.36 dB | rf bench, `rf.lp_s21_db` |
| Low-power mode: noise figure across 2.40 to 2.48 GHz at the full-power trim code (.noise) (the project's own row) | at most 5 dB | 4.704 dB | ss_hot | 3.859 dB | rf bench, `rf.lp_nf_max_db` |
| Low-power mode: S11 across 2.40 to 2.48 GHz at the full-power trim code (the project's own row) | at most -8 dB | -16.97 dB | ff_hot | -19.13 dB | rf bench, `rf.lp_s11_max_db` |
| Low-power mode: Rollett K above 1 from 0.1 to 10 GHz at codes 0, 15 and the full-power trim code (the project's own row) | at least 1 | 4.927 | ff_cold | 5.985 | rf bench, `rf.lp_k_min` |
| Low-power mode: core current within 12% of 1.25 mA at the full-power trim code, mismatch included (the project's own row) | 1.1 to 1.4 mA | 1.137 mA (1.137 to 1.333 over 150 samples) | ff_cold sample 9 | 1.188 to 1.315 mA (30 samples) | bias bench, `bias.lp_core_ma` |
| Detector conversion at the RFOUT level of the -25 dBm test against the calibration at typical, mismatch included (the project's own row) | at most 1 dB | 0.6085 dB (0.0002 to 0.6085 over 150 samples) | ff_cold sample 15 | 0.002 to 0.2979 dB (30 samples) | detector_block bench, `detector_block.gain_error_db` |
| Verilog-A model S21 at 2.44 GHz in low-power mode against the transistors at the trimmed code, predicted by a fit on full-power runs only; the third fit code (4) was chosen with this comparison in view (the project's own row) | at most 0.5 dB | 0.0935 dB | ff_hot | 0.0122 dB | model bench, `model.lp_s21_error_db` |
| Supply current with EN low, VDD and VDDA together, less the currents that IREF and TEST pass to the bench, settled (the project's own row) | at most 1 uA | 0.5724 uA | ff_hot | 0.0107 uA | whole bench, `whole.off_current_ua` |
| Wake-up from EN rising to the core current within 2% and the gain within 1 dB of settled, trimmed code (the project's own row) | at most 2 us | 1.064 us | tt | 1.064 us | whole bench, `whole.wake_up_us` |
| Supply power in low-power mode at the trimmed code (the project's own row) | at most 3 mW | 2.472 mW | tt | 2.472 mW | whole bench, `whole.lp_supply_mw` |
<!-- end of results table -->

### By mode

The same run gives the main figures of the two amplifier modes. S21, noise figure, S11 and K come from the rf bench's S-parameters and .noise at the trimmed code, the core current from the bias bench's mismatch samples, and the supply power from the power bench at full power and the whole bench in low-power mode.

<!-- electrical characteristics by mode: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
From the last `signoff run signoff/lna.toml` (verdict PASS), transistor-level runs on the extracted lna_core, bias_dac, test_mux and detector with the other blocks as schematic, each mode at the code that the full-power trim picks. Worst is over the corners at which the row's bench runs, and the core current spans every mismatch sample.

| Figure | Full power, tt | Full power, worst | Low power, tt | Low power, worst | Run |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | 15.52 dB | 14.67 dB at ss_hot | 13.36 dB | 12.28 dB at ss_hot | rf bench, `rf.s21_db`, `rf.lp_s21_db` |
| Noise figure, worst across 2.40 to 2.48 GHz (.noise) | 3.062 dB | 3.745 dB at ss_hot | 3.859 dB | 4.704 dB at ss_hot | rf bench, `rf.nf_max_db`, `rf.lp_nf_max_db` |
| S11, worst across 2.40 to 2.48 GHz | -28.39 dB | -19.44 dB at ff_hot | -19.13 dB | -16.97 dB at ff_hot | rf bench, `rf.s11_max_db`, `rf.lp_s11_max_db` |
| Rollett K, least from 0.1 to 10 GHz | 4.744 | 4.005 at ff_cold | 5.985 | 4.927 at ff_cold | rf bench, `rf.k_min`, `rf.lp_k_min` |
| Core current, mismatch included | 2.359 to 2.602 mA (30 samples) | 2.309 to 2.704 mA (150 samples) | 1.188 to 1.315 mA (30 samples) | 1.137 to 1.333 mA (150 samples) | bias bench, `bias.core_ma`, `bias.lp_core_ma` |
| Supply power in amplifier mode, settled | 4.85 mW | 5.343 mW at ff_hot | 2.472 mW | 2.738 mW at ff_hot | whole bench, `whole.supply_mw`, `whole.lp_supply_mw` |
<!-- end of electrical characteristics by mode -->

### Power-down and wake-up

The whole bench runs the bias alone through power-down and wake-up in nanosecond steps, with the tester holding TEST at 0 V and then at VDDA while EN is low. The gain at the wake-up time is S21 with the bias held where the transient had brought it then, against S21 with the bias settled.

<!-- power-down and wake-up: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
From the last `signoff run signoff/lna.toml` (verdict PASS), transistor-level runs on the extracted lna_core, bias_dac, test_mux and detector with the other blocks as schematic, at the code that the full-power trim picks.

| Figure | Limit | tt | Worst | Run |
|---|---|---|---|---|
| Supply current with EN low, VDD and VDDA together, less what IREF and TEST pass | at most 1 uA (row power_down) | 0.0107 uA | 0.5724 uA at ff_hot | whole bench, `whole.off_current_ua` |
| TEST current with EN low, TEST held at 0 V | reported | 3.478 nA | 1288 nA at ff_hot | whole bench, `whole.test_leak_0v_na` |
| TEST current with EN low, TEST held at VDDA | reported | -0.5385 nA | -117.2 nA at ff_hot | whole bench, `whole.test_leak_vdda_na` |
| Wake-up: EN rising to the core current within 2 % and VB and VCAS within 1 % of settled | at most 2 us (row wake_up) | 1.064 us | 1.064 us at tt | whole bench, `whole.wake_up_us` |
| Gain at the wake-up time against settled (S21 at the bias reached then) | reported | 0.0174 dB | 0.0325 dB at ff_hot | whole bench, `whole.wake_gain_error_db` |
| Power-down: EN falling to the supply current within 1 uA of zero | reported | 0.04682 us | 0.07164 us at ss_hot | whole bench, `whole.sleep_us` |
| Core current in the whole bench's RF window against settled | reported | 0.0952 % | 5.663 % at ss_cold | whole bench, `whole.core_error_pct` |
<!-- end of power-down and wake-up -->

The mismatch record in `doc/mismatch.md` (`make mismatch`) extends the bias rows to 300 fixed-seed samples at tt and at ss_cold, on the extracted core and DAC. It was made on the former design with LM of 17 nH alone and was not run again after the tank split, which changed the core's LM copies and VCAS; on the split design, the sign-off's 150 samples above are the mismatch figures. On the former design no sample lay outside 2.2 to 2.8 mA, after trim or at code 8:

| Corner | After trim: mean, sigma, range | Code 8: mean, sigma, range |
|---|---|---|
| tt | 2.494 mA, 59 uA, 2.345 to 2.655 mA | 2.565 mA, 70 uA, 2.352 to 2.737 mA |
| ss_cold | 2.531 mA, 62 uA, 2.354 to 2.718 mA | 2.569 mA, 75 uA, 2.340 to 2.752 mA |

Compression and intermodulation are recorded at tt, ff_hot and ss_cold, each at its trimmed code, by `make linearity` (`doc/linearity.md`), on the transistors of the extracted blocks and on the Verilog-A model fitted at the same corner:

| Figure | tt, transistors | tt, model | ff_hot, transistors | ff_hot, model | ss_cold, transistors | ss_cold, model |
|---|---|---|---|---|---|---|
| Input P1dB | -17.86 dBm | -17.64 dBm | -19.09 dBm | -19.08 dBm | -17.82 dBm | -17.64 dBm |
| IIP3 (tones at 2.43 and 2.45 GHz) | -7.21 dBm | -7.07 dBm | -9.36 dBm | -8.62 dBm | -6.91 dBm | -6.39 dBm |

The tank split gains 3.9 dB of P1dB at ff_hot over 17 nH alone (-22.97 dBm on the earlier 17 nH design), but the specification's stretch rows of P1dB (-18 dBm) and IIP3 (-8 dBm) are still missed at the fast corners on the model (P1dB -19.08 dBm and IIP3 -8.62 dBm at ff_hot), and met at tt and the slow corners. Near the 1 dB point the tank drives M2's signal current down to its bias current, and the three attempts recorded in `doc/notes/core-tank-split-compression.md`, run on the design before the gate resistor's bypass, reached the limits only when the noise figure at ss_hot came within 0.1 dB of the binding 5 dB row.

## Average current in a BLE connection

A receiver that listens once in each connection interval spends most of its time powered down, so its average current is set by the length of the receive window, the current during it and the power-down current. The example below works this out from the run's figures at tt for both amplifier modes, with each mode's supply current read settled in amplifier mode at the trimmed code, in the whole bench's run without RF. The example assumes that the receiver stops IREF while EN is low. With IREF on, its 10 uA flows from VDDA between windows as well.

<!-- BLE connection example: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
The amplifier is enabled for one receive window in each connection interval and powered down (EN low) for the rest of it. The window holds the wake-up time and 400 us of listening, enough for one LE 1M packet at 1 Mb/s (328 us with a 27-octet payload and its MIC) and the window widening for the sleep clocks. The wake-up is counted at the full current. At long intervals the window widening grows beyond this allowance, which the example leaves out.

From the last `signoff run signoff/lna.toml` (verdict PASS), transistor-level runs on the extracted lna_core, bias_dac, test_mux and detector with the other blocks as schematic, at tt (1.8 V) and the trimmed code:

| Input | Full power | Low power | Run |
|---|---|---|---|
| Core current during the window | 2.493 mA (mean of 30 samples) | 1.248 mA (mean of 30 samples) | bias bench, `bias.core_ma`, `bias.lp_core_ma` |
| Supply current during the window, supply power over 1.8 V | 2.694 mA | 1.373 mA | whole bench, `whole.supply_mw`, `whole.lp_supply_mw` |
| Supply current between windows (EN low) | 0.0107 uA | 0.0107 uA | whole bench, `whole.off_current_ua` |
| Wake-up time, counted at the full current | 1.064 us | 1.064 us | whole bench, `whole.wake_up_us` |
| Window: wake-up and 400 us of listening | 401.1 us | 401.1 us | the two rows above |

| Connection interval | Share of time enabled | Full power, core | Full power, supply | Low power, core | Low power, supply |
|---|---|---|---|---|---|
| 7.5 ms | 5.35 % | 133 uA | 144 uA | 66.7 uA | 73.4 uA |
| 30 ms | 1.34 % | 33.3 uA | 36 uA | 16.7 uA | 18.4 uA |
| 100 ms | 0.401 % | 10 uA | 10.8 uA | 5.02 uA | 5.52 uA |
| 1 s | 0.0401 % | 1.01 uA | 1.09 uA | 0.511 uA | 0.561 uA |
| 4 s | 0.01 % | 0.261 uA | 0.281 uA | 0.136 uA | 0.148 uA |
<!-- end of BLE connection example -->

## Typical curves

Every curve below comes from ngspice on the extracted core, bias DAC, detector and test multiplexer with the top level as schematic (`make plots`, except where noted). The mismatch curve is of the former 17 nH design.

![Cascode node current transfer for LM shorted, 17 nH alone and the split design at tt (make middle-inductor)](img/middle_inductor_transfer.png)

![S-parameters and noise figure at every corner](img/sparameters_corners.png)

![S-parameters, noise figure and K at tt](img/rf_tt.png)

![S21 and core current against trim code](img/trim_codes.png)

![Detector TEST difference against input power at tt](img/detector.png)

![Wake-up at tt: S21 at the bias held at each time after EN rises, and the core current, from the whole bench's run without RF](img/wake_tt.png)

![Output power and gain against input power at tt and ff_hot (make linearity)](img/compression.png)

![Core current over 300 mismatch samples (make mismatch)](img/mismatch.png)

## Production test and trim

You test the amplifier with DC meters, a CW source and no RF analyzer. The conditions below are those under which the amplifier was trimmed and calibrated in simulation.

| Condition | Value |
|---|---|
| IREF | 10 uA drawn out of the pin |
| Slice test mode | TEST held at 0.9 V through 10 ohm, current read |
| Detector test mode | TEST read by a voltmeter of 10 Mohm in parallel with 20 pF |
| RF source | CW at 2.44 GHz, -25 dBm available from 50 ohm on RFIN |
| RF load | 50 ohm on RFOUT |

Trim the bias first:

1. Set EN, TEST_EN and TEST_SEL high (slice test mode) and hold TEST at 0.9 V.
2. Read the TEST current at every code from 0 to 15.
3. Keep the code whose reading lies nearest 100 uA, which is 2.5 mA of core current at the 1:25 ratio.

`lna.trim.trim(measure, 100e-6)` does this against any `measure(code)` function, whether it reads a tester or a simulation. It reads all 16 codes, so a DAC that is not monotonic is handled. It stops with an error for a target outside the span of the readings, or for a reading that is missing, negative or not a number.

Then check the gain at the trimmed code:

1. Set TEST_SEL low (detector test mode) with the RF source off, and read TEST.
2. Turn on the -25 dBm tone and read TEST again after at least 250 ns, by which time it lies within 0.5 % of its final value.
3. Take the difference dV (on minus off), and estimate the gain as G = 10 log10(dV / c) + 25 dB.

The constant c (volts per milliwatt of output power) is measured once at tt by `make calibrate`, which runs the detector bench on the extracted blocks and sets c so that the estimate equals S21 there. It is kept in `lna/calibration.json` with the code, level and S21 of that run, and `lna.detect.gain_estimate_db` applies it. The detector gain row of the table above gives the estimate's error against S21 at every corner.

## Using the model

`models/lna.va` is a Verilog-A model of the amplifier as the fixture presents it, pads included, for your system simulations. It holds an input resistance, a transconductance and a bounded compression law that both follow the trim code, a parallel tank with the tapped-capacitor output, and a square-law detector with its offset and first-order filter on TEST. Build it with `make model`, which runs OpenVAF into `build/lna.osdi`, and load that file in ngspice with `pre_osdi build/lna.osdi` in a `.control` block, or with an `osdi` line in your `.spiceinit`.

<!-- model card: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
```
.model lna_model lna_va rin=49.48 gm_nom=0.07944 gm_exp=0.2196 gm_bend=-0.388 a3_nom=67.54 a3_exp=0.8128
+ knee_nom=34.23 knee_slope=6.604 rt=514.8 lt=6e-09 ct=1e-16 c1=9.389e-13
+ c2=2.943e-12 rdc=1e+06 voff=0.3437 kdet=2.061 rdet=1864 cdet=6.919e-13
n1 rfin rfout test 0 lna_model code=7 low_power=0
```
<!-- end of model card -->

The instance must begin with N. Its two instance parameters are `code` (0 to 15) and `low_power` (0 or 1, the LOW_POWER pin). The model's bias current is (0.70 + 0.04 × code) of nominal at full power and half that in low-power mode. gm follows the bias current ratio r as gm_nom × r^(gm_exp + gm_bend × ln(r) / 2), so its exponent against the current is gm_exp at the nominal current and changes by gm_bend for each neper of current. The transconductor's current is gm × v / (1 + 4 × a3 × v² + knee × a3² × v⁴)^(1/4), with v the voltage across rin. Its series begins v − a3 × v³, so a3 alone sets IIP3 at small levels (an input amplitude of (4 / (3 × a3))^(1/2) across rin), and knee sets how sharply the gain falls near the 1 dB point: at 10 the law has no fifth-order term, and a larger value compresses sooner. The current rises with v and stays bounded. a3 follows the bias current ratio as a3_nom × r^a3_exp, and knee as knee_nom + knee_slope × (r − 1), never below 0. The card above is the tt fit. Take the card of your corner from the table below, which the model bench fitted in the last sign-off run.

The model bench (`model` in the sign-off) first trims as production does, and then fits the parameters at each corner from runs of the transistors there: S-parameters from 2.04 to 2.84 GHz at codes 0, 4 and 15 in one ngspice run, the detector at -30 and -25 dBm at code 15, and the amplifier at -34, -28 and -21 dBm, stepped in one transient, at code 15 and at the trimmed code. a3 and knee are fitted at each of those two codes and their laws drawn through both, so at the trimmed code the model uses that code's own fit. The bench compares the model's S21 with the transistors' at the trimmed code, which the gain law never used, and the locked row model_s21 holds that error to 0.5 dB. It then compares them in low-power mode at the same code. Every run of the fit is at full power, so the model's low-power S21 is a prediction, and the project's row model_lp_s21 holds its error to 0.5 dB as well. P1dB and IIP3 are the model's own figures, from its CW sweep in 0.2 dB steps and two tones 20 dB below its 1 dB point.

<!-- model parameters: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
| Parameter | Unit | Meaning | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| `rin` | ohm | input resistance | 49.48 | 55.26 | 53.73 | 43.86 | 43.46 |
| `gm_nom` | S | transconductance at the nominal current | 0.07944 | 2.411 | 2.226 | 0.08226 | 0.07421 |
| `gm_exp` |  | exponent of gm against the bias current, at the nominal current | 0.2196 | 0.2332 | 0.2579 | 0.1661 | 0.1711 |
| `gm_bend` |  | change of that exponent for each neper of bias current | -0.388 | -0.3425 | -0.4342 | -0.3833 | -0.5417 |
| `a3_nom` | 1/V^2 | cubic coefficient of the transconductor at the nominal current | 67.54 | 49.54 | 55.06 | 101.3 | 113 |
| `a3_exp` |  | exponent of the cubic coefficient against the bias current | 0.8128 | 0.4675 | 0.7346 | 1.671 | 2.149 |
| `knee_nom` |  | sharpness of the compression knee at the nominal current | 34.23 | 58.85 | 34.4 | 40.62 | 30.73 |
| `knee_slope` |  | change of the knee's sharpness over the bias current ratio | 6.604 | 1.901 | -3.05 | -47.64 | -58.99 |
| `rt` | ohm | tank resistance | 514.8 | 322.5 | 318.8 | 550.4 | 565 |
| `lt` | H | tank inductance (held) | 6e-09 | 6e-09 | 6e-09 | 6e-09 | 6e-09 |
| `ct` | F | tank capacitance | 1e-16 | 1.006e-16 | 1.004e-16 | 3.104e-13 | 3.137e-13 |
| `c1` | F | tap, series capacitor to RFOUT | 9.389e-13 | 8.041e-13 | 8.028e-13 | 4.423e-13 | 4.369e-13 |
| `c2` | F | tap, shunt capacitor on RFOUT | 2.943e-12 | 1e-10 | 1e-10 | 1.009e-12 | 9.72e-13 |
| `rdc` | ohm | RFOUT DC path | 1e+06 | 1e+06 | 1e+06 | 1e+06 | 1e+06 |
| `voff` | V | detector offset, RF off | 0.3437 | 0.3625 | 0.3859 | 0.3 | 0.3197 |
| `kdet` | 1/V | detector square-law gain | 2.061 | 2.116 | 1.958 | 2.176 | 2.025 |
| `rdet` | ohm | TEST output resistance | 1864 | 1698 | 2272 | 1625 | 2204 |
| `cdet` | F | detector filter capacitance | 6.919e-13 | 6.208e-13 | 7.219e-13 | 6.45e-13 | 7.316e-13 |
| `code` |  | trimmed code of the comparison | 7 | 8 | 8 | 7 | 7 |
| `s21_error_db` | dB | S21 against the transistors at that code | 0.0025 | 0.0011 | 0.0041 | 0.0045 | 0.0112 |
<!-- end of model parameters -->

The model's S21 in low-power mode against the transistors, from the same run:

<!-- model in low-power mode: generated by python3 -m lna.results (make results) from the last signoff run; do not edit -->
From the last `signoff run signoff/lna.toml` (verdict PASS), transistor-level runs on the extracted lna_core, bias_dac, test_mux and detector with the other blocks as schematic, against the Verilog-A model that the model bench fitted at each corner on those full-power runs only, so its low-power S21 is a prediction. The limit is at most 0.5 dB (row model_lp_s21).

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| Trimmed code, full-power trim |  | 7 | 8 | 8 | 7 | 7 | model bench, `model.code` |
| Transistors' S21 at 2.44 GHz in low-power mode | dB | 13.36 | 13.47 | 12.28 | 13.78 | 12.67 | model bench, `model.lp_s21_transistor_db` |
| Model's S21 with low_power=1 | dB | 13.34 | 13.47 | 12.26 | 13.75 | 12.58 | model bench, `model.lp_s21_model_db` |
| Model against transistors | dB | 0.0122 | 0.0007 | 0.0245 | 0.03 | 0.0935 | model bench, `model.lp_s21_error_db` |
<!-- end of model in low-power mode -->

Note the model's limits before you rely on it:

- The gm law is drawn through codes 0, 4 and 15 at full power. A plain power law through codes 0 and 15 missed the transistors in low-power mode by up to 0.75 dB in runs on the schematics of every block, because the gain's exponent against the current rises as the current falls (`doc/notes/model-low-power-gain.md`). The bend follows that trend, and the low-power comparison above checks it at half current. Below half of the nominal current the model is an extrapolation.
- In low-power mode a3 and knee follow their laws to half current, outside the codes where they were fitted. The model's P1dB and IIP3 in that mode were not compared with the transistors.
- The compression law is fitted at the trimmed code and code 15 only. The transistors' a3 is not a power law of the current (on the 17 nH design at tt, a3 at code 7 lay 26 % below the power law through codes 0 and 15), so away from the fitted codes the model's IIP3 can be more than 1 dB off (`doc/notes/model-compression-law.md`). At the trimmed code `make linearity` gives the model's P1dB 0.01 to 0.22 dB above the transistors' and its IIP3 0.14 to 0.74 dB above theirs at tt, ff_hot and ss_cold (`doc/linearity.md`), so the model is optimistic, most of all about IIP3 at ff_hot. About 0.1 to 0.2 dB of that comes from the fit's 20 ps time step (`doc/notes/model-compression-step.md`).
- The tank's inductance is held at 6 nH and its elements are fitted to S21 near the band, so the model gives S21 there but not the output match: its S22 is near a short at the slow corners. Take S22, and anything outside 2.04 to 2.84 GHz, from the Touchstone files of `make touchstone`.
- The detector fit runs with 2 pF on TEST instead of the tester's 20 pF, which reads the TEST step about 1 % high at tt (`doc/notes/model-detector-load.md`).
- The model has no noise and no supply pins, and it carries no stability information.

## Known limitations

These items are open in the sign-off and are printed with every run:

- The stretch rows of input P1dB (at least -18 dBm) and IIP3 (at least -8 dBm) on the model are missed at ff_cold and ff_hot (P1dB -19.05 and -19.08 dBm, IIP3 -8.27 and -8.62 dBm), and met at tt and the slow corners. The cause is the cascode's class-A bias current, which the resonant tank's current transfer drives to cut-off near the 1 dB point (`doc/notes/core-tank-split-compression.md`).

Other limits of what was simulated:

- Every figure is for VSS on an ideal ground. Inductance in the VSS return adds to Ls and lowers K. Half a nanohenry takes K below 1 at ff_cold, so return VSS through as little inductance as the package allows.
- The core, the DAC, the detector and the test multiplexer are drawn, but the top level, with the inductors, the large MIMs and the wiring between the blocks, is schematic with estimated wire loads, and every inductor is a lumped model with a Q of 10 and no coupling, so the figures above are not those of a drawn chip.
- The inductor models have a fixed series resistance and no self-resonance. Above the band a real inductor loses more and turns capacitive above its self-resonance, so the gain, mu and |S22| figures from 10 to 30 GHz are optimistic, and stability there rests on lumped models that are least accurate where it matters. The cascode gate resistor leaves mu at 1.0026 or more up to 30 GHz in these models (1.0037 or more in low-power mode), and its in-band bypass coil is modelled the same way.
- The MIM at M1's drain moves the cascode node's resonance with the capacitor corners: 2.41 GHz at ss_hot and 2.60 GHz at ff_cold, against 2.50 GHz at tt. The noise figure at ss_hot (3.75 dB at full power, 4.70 dB in low-power mode) carries that shift.
- The crossings of the ranges (`doc/crossings.md`, `make crossings`) hold every row, with a noise figure of 3.93 dB at worst (slow devices at 85 C and 1.62 V with fast passives), a detector gain error of 0.26 dB at worst and a slice ratio of 1.73 % at worst (fast devices with slow passives), inside the core's own 2 % budget.
- ngspice has no periodic noise analysis, so the noise figure is the small-signal `.noise` figure at the operating point.
