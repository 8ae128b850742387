Design review
=============

The plan of the amplifier was reviewed before design work by reviewers who had no part in it. Each row below is one fault that they showed with a failing case, the fix that the design carries, and the test or run that covers it. A row that no run covers yet says so and why.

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
     - LM, the cascode node capacitance and Cgd1 are sized together so that the drain load of M1 is close to resistive.
     - rf bench prints ``re_zin_min_ohm`` and ``k_min`` at codes 0, 15 and the trimmed code at every corner (least Re{Zin} 36 ohm, least K 6.5 on the schematic). ``make middle-inductor`` sweeps LM from a short to 8 nH with the input matched again, and shows Re{Zin} falling from 37 to 20 ohm as LM grows.
   * - 2
     - A 1:25 slice at L = 0.15 um has a slice-to-core ratio sigma of 3 to 5 %, so one of 30 samples can take the core current below 2.2 mA.
     - high
     - One channel length for M1, MS and MR, chosen from the gm/ID tables so that the slice sigma is at most 3 %.
     - bias bench, 30 fixed-seed samples at every corner, printing ``ratio_error_pct`` per sample. M1, MS and MR are at L = 0.35 um, and ``python3 -m lna.sizing --mismatch`` gives a slice-to-core ratio sigma of 2.6 % at tt (30 samples, worst 7.0 %), within the 3 % aim.
   * - 3
     - The series resistance of Ls and LM shifts M1 against the slice by 3 to 6 %, beyond the systematic allowance of 2 %.
     - high
     - res_high_po copies of 25 R_Ls and 25 R_LM in the slice and replica paths inside the core.
     - bias bench prints ``ratio_error_pct`` at every corner. The crossings of the supply and temperature ranges are not run yet.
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
     - The model fault is TRIM0 and TRIM3 exchanged at the leg switches.
     - Not covered yet: the Verilog-A model and its bench are not built, so this fault is listed as pending.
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
