* LNA top level
.subckt lna_top RFIN RFOUT VDD VDDA VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 EN TEST_EN TEST_SEL LOW_POWER TEST

* input match
* With the middle inductor's tank split, M1's drain sits near 440 ohm at the carrier
* and Cgd1's Miller capacitance no longer holds the gate branch near 30 ohm, so Lg and
* Ls match the input to 50 ohm without a shunt arm.
* Cin, 5.5 pF
xcin1 RFIN rf_ac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 RFIN rf_ac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 RFIN rf_ac sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Lg, series arm with M1's gate and the extracted core
xlg rf_ac g1 ind_q10 l=4.5n
* Ls, degeneration: it sets the current that the tank passes on to M2, so it is held
* at 2.5 nH for the compression point and for in-band K
xls s1 VSS ind_q10 l=2.5n

* gate feed from the replica
* 6.5 kohm: 0.04 of noise factor, 40 ns with Cin behind Lg
xrfeed g1 vb VSS sky130_fd_pr__res_high_po w=0.69 l=13

* middle inductor
* With M2's source near 1/gm2, LM resonates mainly with the capacitance at M1's drain.
* The tank is split between LM and a MIM there: 17 nH alone put 730 ohm on M1's drain
* and drove it into triode at -18 dBm; 10 nH with 0.16 pF brings that to 435 ohm and keeps the
* measured peak of the current transfer from M1's drain to M2's drain near 2.48 GHz
* on the extracted core at tt (the rf bench's lm_resonance_ghz)
xlm d1 s2 ind_q10 l=10n
xcmid d1 VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* cascode gate resistor
* M2's Cds with the capacitive load of its source (mostly its own Cgs) gives its drain
* a negative conductance above 10 GHz. About 45 ohm in series with Cgs2 turns that load
* lossy there; in band it is small against Cgs2's 300 ohm.
xrgcas vcas vcas_gate sky130_fd_pr__res_generic_po w=2 l=1.8

* in-band bypass of the cascode gate resistor
* The resistor's noise reaches the output through M2, 8% of it at ss_hot in low-power
* mode. A series 2 nH and 2.1 pF across it resonates at 2.44 GHz and shorts it in the
* band (3 ohm of coil loss), while from 10 to 30 GHz the branch is over 100 ohm and
* the resistor still damps M2's source load. NF falls by 0.36 dB at full power and
* 0.42 dB in low-power mode at ss_hot.
xlbypass vcas vcas_bypass ind_q10 l=2n
xcbypass vcas_bypass vcas_gate sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* cascode gate ground, 9 pF
xccas1 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas2 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas3 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas4 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas5 vcas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* load and tapped-capacitor match
* Ld's 1.2 kohm with the snubber and the 250 fF pad to 50 ohm, tuned on the extracted core
xld VDD d2 ind_q10 l=8n
xc1 d2 RFOUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2a RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc2b RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* cascode drain snubber
* Above 5 GHz the drain-source capacitance of M2, with its capacitive source, gives
* the drain a negative conductance of about 1 mS. This branch outweighs it (0.95 mS
* at 8 GHz) and costs 0.22 mS at the carrier.
xrsnub d2 snub VSS sky130_fd_pr__res_high_po w=1.41 l=1.83
xcsnub snub VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* RFOUT DC path
* 24 kohm, 0.2% of the 50 ohm load
xrbleed RFOUT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50

* supply decoupling, 36 pF
* The 1 nH supply lead resonates with the bank near 0.84 GHz, well below the band,
* and the damping branch takes the Q out of that resonance.
xcdec1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec11 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec12 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec13 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec14 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec15 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec16 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec17 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec18 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec19 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec20 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damping branch
* about the 5 ohm characteristic impedance of the bank with the 1 nH lead
xrdamp VDD damp sky130_fd_pr__res_generic_po w=10 l=1
xcdamp1 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp2 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp3 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp4 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp5 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp6 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp7 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp8 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp9 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp10 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp11 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp12 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp13 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp14 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp15 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp16 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp17 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp18 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp19 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp20 damp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates, core to off-core parts
* 300 um of 5 um met4, 35 fF (8.4 aF/um2 and 37 aF/um of edge, the kit's Magic rules)
cw_rf_ac rf_ac VSS 35f
cw_g1 g1 VSS 35f
cw_s1 s1 VSS 35f
cw_d1 d1 VSS 35f
cw_s2 s2 VSS 35f
cw_d2 d2 VSS 35f
cw_rfout RFOUT VSS 35f

* wire estimates, bias routing from the DAC
* 200 um of 1 um met2, 11 fF (17.5 aF/um2, 38 aF/um)
cw_vb vb VSS 11f
cw_vcas vcas VSS 11f
* 20 um of 1 um met2 from the gate resistor to the core, 1 fF
cw_vcas_gate vcas_gate VSS 1f
* 40 um of 1 um met2 around the bypass coil and capacitor, 2 fF
cw_vcas_bypass vcas_bypass VSS 2f
cw_slice slice VSS 11f

* wire estimate, test multiplexer to its pad
* 200 um of 2 um met3, 22 fF (12.4 aF/um2 and 41 aF/um of edge, the kit's Magic rules)
cw_test TEST VSS 22f

* wire estimates, detector output
* 50 um of 0.5 um met1 from the detector to the multiplexer, 5 fF (25.8 aF/um2 and
* 40.6 aF/um of edge, the kit's Magic rules)
cw_det det VSS 5f

* core, bias, detector and test multiplexer
xcore g1 s1 d1 s2 d2 vcas_gate vb slice VSS lna_core
xdac VDDA VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 EN TEST_EN LOW_POWER vb vcas detb bias_dac
xdet RFOUT det VDDA VSS detb detector
xmux det slice TEST VDDA VSS EN TEST_EN TEST_SEL test_mux
.ends lna_top
