Design review
=============

The plan of the amplifier was reviewed before design work by reviewers who had no part in it (rows 1 to 8), again when the schematic first met every row (rows 9 to 13), once more with those fixes in the plan (rows 14 to 18), after the core and the DAC were drawn (rows 19 to 23), with the measured resonance and the two further modes in the plan (rows 24 to 28), and on the resonant design (rows 29 to 33). Each row below is one fault that was shown with a failing case, the fix that the design carries, and the test or run that covers it. A row that no run covers yet says so and why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A middle inductor sized only to resonate the cascode node makes the drain load of M1 inductive, so Cgd1 reflects a negative resistance into the gate and Re{Zin} falls below zero between 0.4 and 2.9 GHz.
     - high
     - The first core sized LM for a resistive drain load (0.375 nH), which left out the resonance (row 9). The present core resonates the cascode node by measurement (row 19) with its tank split between LM and a MIM at M1's drain (row 29), and Lg (4.5 nH) and Ls (2.5 nH) match the input.
     - rf bench prints ``re_zin_min_ohm`` and ``k_min`` at codes 0, 15 and the trimmed code at every corner: on the extracted core the least Re{Zin} is 0.29 ohm, at 10 GHz where the RFIN pad dominates, and the least K is 4.01. ``make middle-inductor`` compares LM resonant and shorted, each matched again.
   * - 2
     - A 1:25 slice at L = 0.15 um has a slice-to-core ratio sigma of 3 to 5 %, so one of 30 samples can take the core current below 2.2 mA.
     - high
     - One channel length for M1, MS and MR, chosen from the gm/ID tables so that the slice sigma is at most 3 %.
     - bias bench, 30 fixed-seed samples at every corner, printing ``ratio_error_pct`` per sample. ``python3 -m lna.sizing --mismatch`` first gave L = 0.35 um, with a slice-to-core ratio sigma of 2.6 % at tt (30 samples, worst 7.0 %). The sign-off's 150 samples later showed 2.8 % at ss_cold and one sample at 2.806 mA, so M1, MS and MR are now at L = 0.4 um (2.3 % at ss_cold, core current 2.309 to 2.704 mA over the 150 samples; ``doc/notes/core-slice-ratio-length.md``).
   * - 3
     - The series resistance of Ls and LM shifts M1 against the slice by 3 to 6 %, beyond the systematic allowance of 2 %.
     - high
     - res_high_po copies of 25 R_Ls and 25 R_LM in the slice and replica paths inside the core.
     - bias bench prints ``ratio_error_pct`` at every corner, and the core's own configuration holds its systematic error to 2% (1.72% at worst, ff_cold, on the split design). ``make crossings`` runs it at the crossings of the ranges, whose results are in ``doc/crossings.md`` (``doc/notes/crossing-slice-ratio.md`` for the case that once read 2.13%).
   * - 4
     - A diode replica at a Vds of 0.6 V against M1 at 0.4 V makes the core run 15 to 20 % low at ss_cold, and trim runs out of span.
     - medium
     - The replica is a cascoded 1:25 copy of M1 and M2 with the same resistor copies, diode-connected through its cascode.
     - bias bench prints the trimmed ``code`` at every corner.
   * - 5
     - In slice mode at ss_cold and 1.62 V, the TEST gate drops enough that MSC can leave saturation and the trim lands high.
     - medium
     - VCAS and the TEST gate are sized to keep MSC saturated behind the gate with TEST at 0.9 V.
     - bias bench prints ``msc_margin_mv`` at every corner.
   * - 6
     - A planted fault of the 32 % leg at half weight moves the model error at the trimmed code by only 0.1 to 0.4 dB and may not fail the model row.
     - high
     - Superseded by finding 15: the model fault is EN and TRIM3 exchanged at the DAC's instance in the top level.
     - Sign-off faults check of ``dac_enable_trim3_swapped`` (see finding 15).
   * - 7
     - Ls sized from wT Ls = 50 ohm ignores the loss of Lg, so Re{Zin} is about 66 ohm at tt and S11 about -11.5 dB at ff_cold.
     - medium
     - wT Ls = Rs - R_Lg, with Lg held to 8 nH or less.
     - rf bench prints ``re_zin_f0_ohm`` beside ``s11_max_db`` at every corner and code.
   * - 8
     - The planned unit tests would miss a peak-to-peak amplitude read as amplitude, a K sweep that drops an end point, and a noise figure taken with the source at 358 K.
     - medium
     - Known-answer cases for each, with worst values placed first and last, and a failing case for each missing, garbled or NaN input.
     - ``make test``: test_transient, test_rf, test_noise, test_raw, test_trim and test_detect.
   * - 9
     - The middle inductor of 0.375 nH resonates with the cascode node near 13 GHz, not at 2.44 GHz, so the specification's technique is not in the circuit.
     - high
     - LM resonates with the cascode node, first read from the operating point as a sum of node capacitances (7 nH), which row 19 found wrong; LM was then 17 nH by the measured current transfer, and the tank is now split between LM of 10 nH and a MIM at M1's drain (row 29). The input is matched again around it, and the slice and replica copies of 25 R_LM follow LM's series resistance.
     - The rf bench prints the measured ``lm_resonance_ghz`` (row 19), with ``re_zin_min_ohm`` and ``k_min`` at codes 0, 15 and trimmed. ``make middle-inductor`` compares LM from a short to the resonant design, each matched again, in ``doc/middle_inductor.md``.
   * - 10
     - No cell or bench carries wire loads or pad capacitance, so the margin of S21 at the worst corner is overstated by about 2 dB.
     - high
     - 35 fF of estimated wire on each RF net between the core and the off-core parts and 11 fF on the bias nets in lna_top, 5 fF on the inner nets of the detector and the multiplexer and 22 fF on TEST, 250 fF pads on RFIN and RFOUT in the fixture, each with its basis beside it. The drawn core and DAC carry their extracted capacitance instead. Both matches were centred again with the loads in place.
     - Every bench at every corner simulates these loads and the extracted core and DAC.
   * - 11
     - The output match is centred at tt only, so S22 is near -5 dB at the other corners.
     - medium
     - The output network (Ld 8 nH, C1 a 14 um MIM, C2 two 7.5 um MIMs, the pad and the drain snubber) is centred on the extracted core and keeps S22 at -8.6 dB or lower at every corner and at codes 0, 15 and trimmed (-17.8 dB at tt).
     - The rf bench prints ``s22_max_db_trim`` at every corner.
   * - 12
     - The planted fault of C1 and C2 exchanged is not caught by any row.
     - medium
     - The fault of Lg and Ls exchanged is planted as well. C1 and C2 exchanged stays in and is now caught at ff_cold and ff_hot (8.13 and 7.50 dB).
     - Sign-off faults check; ``doc/notes/fault-tapped-cap-swap.md`` gives the figures.
   * - 13
     - The decoupling resonates with the 1 nH supply lead at 0.82 GHz, where S21 peaks at +6.5 dB.
     - medium
     - A damping branch of a 4.8 ohm res_generic_po and 36 pF of MIM beside the decoupling bank.
     - The rf bench prints ``s21_low_max_db`` and ``s21_low_peaks``, the number of local S21 maxima above 0 dB below 1.5 GHz (none at every corner). The highest S21 below 1.5 GHz is the skirt of the pass band at 1.5 GHz.
   * - 14
     - The planned circuit fault of VB and VCAS exchanged stops the trim, which the sign-off counts as no catch.
     - high
     - The circuit fault is Lg and Ls exchanged in lna_top. Its rf bench was run at every corner before it was planted: the trim lands on code 7 or 8 and S21 fell to 3.5 to 5.0 dB on the 7 nH design. With the L-match of row 25 it cost only about 2 dB of S21 and S11 caught it by 0.35 dB at one corner; after the tank split it is caught by K at three corners (row 33).
     - Sign-off faults check of ``input_inductors_swapped`` against the row s11 (``doc/notes/fault-input-inductors-l-match.md``).
   * - 15
     - The model fault of TRIM0 and TRIM3 exchanged moves the model's error by only 0.01 to 0.35 dB.
     - high
     - The model fault was chosen by running the model bench on the patched copy at every corner: EN and TRIM3 exchanged at the DAC's instance in lna_top, which leaves the DAC off at codes 0 to 7. The trim still lands on code 8 and the fit still returns numbers, but the gain law fitted at codes 0 and 15 misses the transistors by 16.2 to 17.2 dB at code 8, against a clean error of 0.09 to 0.14 dB (model and extracted core, local runs of the model bench at each corner, ``doc/notes/fault-model.md``).
     - Sign-off faults check of ``dac_enable_trim3_swapped`` against the row model_s21.
   * - 16
     - The resonant LM's drop cuts the headroom of M1, MS and MR at ff_hot and code 15 below 100 mV.
     - high
     - The cascode-bias resistor goes from 58 to 68 um, drawn and written as four bars, and the kick's copy follows, which raises VCAS by about 70 mV. With the 17 nH LM both went to 72 um, with the split tank's smaller drop they went back to 68 um, and with the 0.4 um input length of row 2 they are at 72 um again.
     - The bias bench prints the margins of M1, MS, MR and MSC at code 15 in both modes at every corner (least 123 mV over the 150 samples of the sign-off run, MR at ff_hot, extracted core).
   * - 17
     - Wire loads written into the schematics of drawn cells would fail LVS and vanish from simulation.
     - medium
     - The schematics of the drawn cells (lna_core, bias_dac, detector, test_mux) hold no wire loads. The routing between the core and the off-core parts is estimated in lna_top.
     - LVS of lna_core and bias_dac in their own configurations.
   * - 18
     - An aim of S22 at -8 dB at every corner would cost about 2 dB of S21.
     - medium
     - S22 is an aim at tt and a reported figure at the other corners. The output network meets -8 dB at the trimmed code at every corner (-8.67 dB at worst, ss_hot) with S21 of 13.74 dB or more.
     - The rf bench prints ``s22_max_db_trim`` at every corner.
   * - 19
     - The LM resonance was computed as 1/(2 pi sqrt(LM (C_d1 + C_s2))), which adds the capacitance at both ends of a series inductor. Measured as the peak of the current transfer from M1's drain to M2's drain, the 7 nH LM resonates at 3.85 GHz, not at 2.44 GHz.
     - high
     - The rf bench measures the transfer from 0.5 to 10 GHz with M1's gate and source and M2's drain at AC ground, and a peak on either end of the sweep stops it. LM was first made 17 nH, with an L-match at the input; the tank is now split between LM (10 nH) and a MIM at M1's drain (row 29), and the slice and replica copies follow R_LM and R_Ls.
     - The rf bench prints ``lm_resonance_ghz``, ``z_d1_ohm``, ``lm_transfer`` and ``lm_transfer_peak`` at every corner (2.503 GHz and 449 ohm at tt, 2.409 to 2.598 GHz and 407 to 464 ohm at the other corners, extracted core). ``test_rf`` checks the measurement against the closed form of an ideal pi network, in Python and through ngspice, and a peak on the sweep's edge. ``make middle-inductor`` compares LM alone from a short to 17 nH, and the tank split from 17 nH alone to 7 nH with a MIM, each matched again.
   * - 20
     - The slice and the replica were not common-centroid with M1: each sat as a two-finger diffusion about 1.6 um to one side of M1's centre.
     - medium
     - The input row is M1, MS, MR, MR, MS, M1 with end dummies, MS split into single fingers joined by m3 beyond the row, and the cascode row repeats it for M2, MSC and MRC. The layout script takes every size from the schematic, so a copy resistor changes in one place.
     - LVS of lna_core, its slice_ratio row at every corner (1.72 % at worst, ff_cold) and at the crossings (``doc/crossings.md``); ``doc/img/lna_core_layout.png`` marks each row's centroid, and ``layout/plot.py`` fails if the devices of a row do not share one.
   * - 21
     - At ff_cold, mu fell below 1 and abs(S22) rose above 1 from about 12 GHz upward, outside the K window, so the drain snubber had moved the negative conductance up rather than removed it.
     - medium
     - The cause is M2's Cds with its capacitive source load (mostly Cgs2). A resistor of about 45 ohm (res_generic_po) in series with the cascode gate makes that load lossy above the band, and the snubber stays as it was. The datasheet states that lumped inductors of fixed series resistance are optimistic above the band.
     - The rf bench runs 0.1 to 30 GHz at codes 0, 15 and trimmed and prints ``mu_high_min``, ``s11_high_max`` and ``s22_high_max`` from 10 to 30 GHz at every corner (mu 1.0026 or more, abs(S22) 0.9974 or less); ``doc/notes/core-cascode-gate-resistor.md``.
   * - 22
     - ``make sim`` failed in a fresh clone, because the layouts and the model's OSDI file were built only by other targets.
     - medium
     - ``make sim`` builds the layouts and the model first.
     - ``make sim`` was run once from a fresh clone, and CI runs ``make check`` from one.
   * - 23
     - VCAS settles with a time constant of about 270 ns after the start-up kick releases, so the power deck and the whole bench read before the bias has settled.
     - low
     - The power deck averages the supply from 1.8 to 2 us, after the bias has settled (a 2 ns step, which reads as 0.1 ns within 1 uW). The whole bench keeps its RF window at 410 to 450 ns and prints the core current there against the settled current of its own bias-only run, and the settling is now the measured wake-up time of the power-down mode (row 27).
     - The power bench at tt (6.489 mW, extracted blocks); the whole bench's ``core_error_pct`` at every corner; ``doc/notes/benches-power-settling.md``.
   * - 24
     - LOW_POWER as first planned halved the cascode-bias leg too, which took about 230 mV off VCAS and left M1 46 mV, MS 25 mV and MR 21 mV over Vdsat at ff_hot and code 15, with S21 at 8.59 dB at code 15.
     - high
     - LOW_POWER switches five more reference units in beside the five that carry IREF, so the DAC's core legs halve, while the cascode-bias leg and the start-up kick switch in as many units again and keep 20 uA and 8 uA. VCAS moves by 8 mV or less between the modes. The units are drawn in the DAC's common-centroid array.
     - The bias bench prints the headroom of M1, MS, MR and MSC at code 15 in both modes in low-power mode at every corner and sample (128.0 mV at least, MSC in slice mode at ss_cold, against 125.4 mV at full power, MR at ff_hot); the DAC's lp_ratio rows (0.5007 to 0.5023 at every corner) and its VCAS shift; the project's low-power rows in ``signoff/lna.toml``.
   * - 25
     - With a resonant LM, the Miller capacitance of Cgd1 holds the gate near 30 ohm whatever Ls, so S11 reached -8.66 dB at ff_cold and code 15.
     - high
     - First an L-match (a 0.22 pF MIM on the source side of Lg with the 250 fF pad, and Lg as the series arm), chosen at ss_hot (noise) and ff_cold (S11) together. With the tank split (row 29), M1's drain sits near 435 ohm, the gate branch is near 50 ohm again, and Lg and Ls match the input without the shunt arm. The output match was centred again (C2 two 7.5 um MIMs).
     - The rf bench prints S11 and Re{Zin} at codes 0, 15 and trimmed at every corner (worst in-band S11 at the trimmed code -19.4 dB at ff_hot, and -18.4 dB at code 15); ``doc/notes/core-input-l-match-noise.md``.
   * - 26
     - In low-power mode the earlier core had K of 0.236 at ss_hot and -0.141 at ff_hot at 10 GHz, code 0, because the drain snubber no longer outweighed the output's negative conductance at half current.
     - medium-high
     - The low-power S-parameters were run at every corner before the mode's rows were written. The cascode gate resistor of row 21 treats that negative conductance at its cause, so low-power K held at every corner with no further change. The same runs showed the low-power noise figure at 5.01 dB at ss_hot, and a series 2 nH and 2.1 pF across the gate resistor, resonant at 2.44 GHz, now shorts its noise in the band (4.52 dB at ss_hot, and 4.70 dB with the 0.4 um input length of row 2).
     - The rf bench runs the low-power mode in the same ngspice calls and prints K at codes 0, 15 and trimmed, mu and the largest abs(S22) from 0.1 to 10 GHz and from 10 to 30 GHz (low-power K 4.93 or more, mu 1.0037 or more, abs(S22) 0.9963 or less); ``doc/notes/core-low-power-noise-and-stability.md``.
   * - 27
     - A wake-up read from the whole bench's RF transient costs about 7 ms a point at 10 ps steps on the extracted blocks, so 2 us with a settled reference is near 35 minutes a corner, and a coarser step moves the gain by -0.5 to +0.7 dB.
     - high
     - The whole bench runs a transient without RF at 1 ns steps in the same ngspice call as its CW tone: power-down with TEST forced to 0 V and to VDDA, wake-up, sleep, and a second wake-up in low-power mode. The wake-up ends when the core current is within 2 % and VB and VCAS within 1 % of settled, and S21 at that time comes from a copy of the top level whose slow bias nets are held at their transient values through 1 H. The method was checked once against a 10 ps RF transient to 4 us at tt (the held S21 followed the RF gain within 0.06 dB from 250 ns on), and 1 ns against 0.1 ns steps.
     - The project's rows power_down (0.572 uA at worst, ff_hot) and wake_up (1.06 us at worst, tt) at every corner, with the gain error at the wake-up time (0.033 dB or less); ``doc/notes/benches-wake-up-method.md`` and ``doc/notes/benches-bias-only-time-step.md``.
   * - 28
     - K above 10 GHz is ill-conditioned, because abs(S21 S12) falls below -160 dB, and mu was not above 1 to 30 GHz.
     - medium
     - Above 10 GHz the rf bench prints mu and the largest abs(S11) and abs(S22), not K, and the cascode gate resistor of row 21 brings mu above 1.
     - The rf bench at every corner (row 21).
   * - 29
     - The stretch rows were missed at every corner on the resonant design: 17 nH put about 730 ohm on M1's drain at the carrier, which swung into triode at -18 dBm (1.82 dB of compression at tt, 2.44 dB at ff_hot).
     - high
     - The tank is split between LM of 10 nH and an 8.5 um MIM (0.16 pF) from M1's drain to ground: the measured resonance stays at 2.50 GHz at tt and the drain sits at 449 ohm. The slice and replica copies of 25 R_LM follow to 383 ohm, and VCAS and the start-up kick go back to 68 um with LM's smaller drop (72 um since the input devices went to L = 0.4 um, row 2). Below about 10 nH the compression is set by M2's bias current, which the tank's transfer drives to cut-off; three recorded attempts with smaller LM and more Ls reach the stretch limits at ff_cold only with NF 0.09 dB inside the binding 5 dB row, so the stretch rows stay pending with the best figures.
     - The rf bench prints ``z_d1_ohm`` and ``lm_resonance_ghz`` at every corner; the model bench prints P1dB and IIP3 at every corner; ``make linearity`` compares the model with the transistors at tt, ff_hot and ss_cold; ``make middle-inductor`` tables the split; ``doc/notes/core-tank-split-compression.md`` holds the attempts.
   * - 30
     - On a distribution's own Python, ``python3 -m pip install -r requirements.txt`` stops with "externally-managed-environment", so CI failed in its first step.
     - medium
     - ``.ci/run`` and the README's set-up create a virtual environment with ``python3 -m venv`` and put its bin first on PATH for the benches that signoff starts.
     - ``.ci/run`` on a clean clone with only /usr/local/bin, /usr/bin and /bin on PATH and an empty HOME.
   * - 31
     - The pending junction row's figures were those of the 7 nH design, and its cause was placed in the extraction, while the .ext file holds the drawn totals: the netlist writer gives a device whose drain, gate and source are one net the whole net's diffusion.
     - low
     - The core's end dummies are drawn on their own diffusion with every terminal on VSS, so the extracted netlist books S1 and S2 once (37.70 and 30.16 um2, drawn and extracted alike), and the row is dropped.
     - ``make junctions`` in ``make check``; LVS of lna_core; ``doc/notes/layout-lna_core-junction-bookkeeping.md``.
   * - 32
     - With one calibration at typical, the detector's gain error spread from -1.74 to +1.58 dB over the crossings (1.82 dB at sf, 85 C, 1.62 V, low passives), and no run drew the detector's own mismatch.
     - medium
     - The detector's sink runs at a set overdrive: DETB flows through a resistor ladder into a diode, and the sink, with the follower's W/L, has its gate on a drop above that diode, so the follower's overdrive stays near 0.15 V and its square-law conversion tracks process and temperature. The detector is drawn, with its diode, sink and follower on one centroid.
     - The detector bench at every corner (0.28 dB at worst, ff_cold); the project's row detector_conversion, the detector alone with 30 mismatch samples at every corner (0.61 dB at worst, ff_cold); ``make crossings``; ``doc/notes/detector-overdrive-tracking.md``.
   * - 33
     - The planted exchange of Lg and Ls was caught by 0.35 dB of S11 at one corner only.
     - medium
     - After the split, each candidate slip was run on a copy at all five corners. The exchange of Lg and Ls now gives the input a negative resistance from about 7 to 10 GHz, and K falls to -5.9 at tt, -18.3 at ss_cold and -15.6 at ss_hot, so the fault is aimed at the k row. The other candidates missed their rows by less than 1 dB or stopped the bench.
     - The sign-off's fault check at every corner; ``doc/notes/fault-input-after-tank-split.md`` holds every candidate's figures.
   * - 34
     - The datasheet claimed the model's S22, gave stale stretch figures, and omitted ground return and power-down IREF.
     - low
     - Claim withdrawn, figures from the last sign-off run, both conditions stated.
     - Datasheet read against the model cards and that run.
