* LNA bias DAC

* unit current source, 2 uA
* The switch sits in the source over the mirror device, and every unit has one,
* held on where nothing is switched, so that every unit sees the same source drop.
.subckt bias_dac_unit VDDA PG ON D
* switch, about 3 mV drop at 2 uA with full VDDA of gate drive
xsw s ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
* mirror, W/L = 3 for 0.12 V of Vsd,sat at ss_cold under the cascode bias leg,
* short for a fast gate line (about 4.5% sigma a unit)
xm D PG s VDDA sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0
.ends bias_dac_unit

.subckt bias_dac VDDA VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 EN TEST_EN LOW_POWER VB VCAS DETB

* reference diode
* 5 units for the 10 uA drawn out of IREF
xref0 VDDA IREF VSS IREF bias_dac_unit
xref1 VDDA IREF VSS IREF bias_dac_unit
xref2 VDDA IREF VSS IREF bias_dac_unit
xref3 VDDA IREF VSS IREF bias_dac_unit
xref4 VDDA IREF VSS IREF bias_dac_unit

* low-power reference
* Five more diode units beside the five above halve every unit's current, and with it
* the core legs; the cascode leg and the kick switch in as many units again, so they
* keep their full current and VCAS does not move.
xlpinv_p lpb LOW_POWER VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xlpinv_n lpb LOW_POWER VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0
xreflp0 VDDA IREF lpb IREF bias_dac_unit
xreflp1 VDDA IREF lpb IREF bias_dac_unit
xreflp2 VDDA IREF lpb IREF bias_dac_unit
xreflp3 VDDA IREF lpb IREF bias_dac_unit
xreflp4 VDDA IREF lpb IREF bias_dac_unit

* enable inverter
xeninv_p enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xeninv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0

* gate line
* passed from IREF while enabled, else held at VDDA with every unit off;
* the line carries no current, so the pass gate costs no accuracy
xpass_n IREF EN pg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xpass_p IREF enb pg VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xpgoff pg EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* VB, VCAS and kick pulled down while disabled
xvboff VB enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xvcasoff VCAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xkickoff kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* trim bit inverters
* a low output turns its leg on
xinv0_p trimb0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xinv0_n trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0
xinv1_p trimb1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xinv1_n trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0
xinv2_p trimb2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xinv2_n trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0
xinv3_p trimb3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xinv3_n trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0

* fixed leg, 70 uA
xfix0 VDDA pg VSS VB bias_dac_unit
xfix1 VDDA pg VSS VB bias_dac_unit
xfix2 VDDA pg VSS VB bias_dac_unit
xfix3 VDDA pg VSS VB bias_dac_unit
xfix4 VDDA pg VSS VB bias_dac_unit
xfix5 VDDA pg VSS VB bias_dac_unit
xfix6 VDDA pg VSS VB bias_dac_unit
xfix7 VDDA pg VSS VB bias_dac_unit
xfix8 VDDA pg VSS VB bias_dac_unit
xfix9 VDDA pg VSS VB bias_dac_unit
xfix10 VDDA pg VSS VB bias_dac_unit
xfix11 VDDA pg VSS VB bias_dac_unit
xfix12 VDDA pg VSS VB bias_dac_unit
xfix13 VDDA pg VSS VB bias_dac_unit
xfix14 VDDA pg VSS VB bias_dac_unit
xfix15 VDDA pg VSS VB bias_dac_unit
xfix16 VDDA pg VSS VB bias_dac_unit
xfix17 VDDA pg VSS VB bias_dac_unit
xfix18 VDDA pg VSS VB bias_dac_unit
xfix19 VDDA pg VSS VB bias_dac_unit
xfix20 VDDA pg VSS VB bias_dac_unit
xfix21 VDDA pg VSS VB bias_dac_unit
xfix22 VDDA pg VSS VB bias_dac_unit
xfix23 VDDA pg VSS VB bias_dac_unit
xfix24 VDDA pg VSS VB bias_dac_unit
xfix25 VDDA pg VSS VB bias_dac_unit
xfix26 VDDA pg VSS VB bias_dac_unit
xfix27 VDDA pg VSS VB bias_dac_unit
xfix28 VDDA pg VSS VB bias_dac_unit
xfix29 VDDA pg VSS VB bias_dac_unit
xfix30 VDDA pg VSS VB bias_dac_unit
xfix31 VDDA pg VSS VB bias_dac_unit
xfix32 VDDA pg VSS VB bias_dac_unit
xfix33 VDDA pg VSS VB bias_dac_unit
xfix34 VDDA pg VSS VB bias_dac_unit

* bit 0 leg, 4 uA
xb0_0 VDDA pg trimb0 VB bias_dac_unit
xb0_1 VDDA pg trimb0 VB bias_dac_unit

* bit 1 leg, 8 uA
xb1_0 VDDA pg trimb1 VB bias_dac_unit
xb1_1 VDDA pg trimb1 VB bias_dac_unit
xb1_2 VDDA pg trimb1 VB bias_dac_unit
xb1_3 VDDA pg trimb1 VB bias_dac_unit

* bit 2 leg, 16 uA
xb2_0 VDDA pg trimb2 VB bias_dac_unit
xb2_1 VDDA pg trimb2 VB bias_dac_unit
xb2_2 VDDA pg trimb2 VB bias_dac_unit
xb2_3 VDDA pg trimb2 VB bias_dac_unit
xb2_4 VDDA pg trimb2 VB bias_dac_unit
xb2_5 VDDA pg trimb2 VB bias_dac_unit
xb2_6 VDDA pg trimb2 VB bias_dac_unit
xb2_7 VDDA pg trimb2 VB bias_dac_unit

* bit 3 leg, 32 uA
xb3_0 VDDA pg trimb3 VB bias_dac_unit
xb3_1 VDDA pg trimb3 VB bias_dac_unit
xb3_2 VDDA pg trimb3 VB bias_dac_unit
xb3_3 VDDA pg trimb3 VB bias_dac_unit
xb3_4 VDDA pg trimb3 VB bias_dac_unit
xb3_5 VDDA pg trimb3 VB bias_dac_unit
xb3_6 VDDA pg trimb3 VB bias_dac_unit
xb3_7 VDDA pg trimb3 VB bias_dac_unit
xb3_8 VDDA pg trimb3 VB bias_dac_unit
xb3_9 VDDA pg trimb3 VB bias_dac_unit
xb3_10 VDDA pg trimb3 VB bias_dac_unit
xb3_11 VDDA pg trimb3 VB bias_dac_unit
xb3_12 VDDA pg trimb3 VB bias_dac_unit
xb3_13 VDDA pg trimb3 VB bias_dac_unit
xb3_14 VDDA pg trimb3 VB bias_dac_unit
xb3_15 VDDA pg trimb3 VB bias_dac_unit

* cascode bias
* 20 uA into a diode at the cascode's current density (12.5 uA/um, l = 0.2) over
* 24.9 kohm puts M1's drain near 0.5 V at tt and keeps M1, MS and MR 100 mV over
* Vdsat at ff_hot with the middle inductor's drop and the 0.4 um input length
xcas0 VDDA pg VSS VCAS bias_dac_unit
xcas1 VDDA pg VSS VCAS bias_dac_unit
xcas2 VDDA pg VSS VCAS bias_dac_unit
xcas3 VDDA pg VSS VCAS bias_dac_unit
xcas4 VDDA pg VSS VCAS bias_dac_unit
xcas5 VDDA pg VSS VCAS bias_dac_unit
xcas6 VDDA pg VSS VCAS bias_dac_unit
xcas7 VDDA pg VSS VCAS bias_dac_unit
xcas8 VDDA pg VSS VCAS bias_dac_unit
xcas9 VDDA pg VSS VCAS bias_dac_unit
* the same 20 uA in low-power mode
xcaslp0 VDDA pg lpb VCAS bias_dac_unit
xcaslp1 VDDA pg lpb VCAS bias_dac_unit
xcaslp2 VDDA pg lpb VCAS bias_dac_unit
xcaslp3 VDDA pg lpb VCAS bias_dac_unit
xcaslp4 VDDA pg lpb VCAS bias_dac_unit
xcaslp5 VDDA pg lpb VCAS bias_dac_unit
xcaslp6 VDDA pg lpb VCAS bias_dac_unit
xcaslp7 VDDA pg lpb VCAS bias_dac_unit
xcaslp8 VDDA pg lpb VCAS bias_dac_unit
xcaslp9 VDDA pg lpb VCAS bias_dac_unit
xmcas VCAS VCAS vcas_r VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0
* 24.9 kohm as the four bars that the layout draws, heads included
xrcas1 vcas_r rcas1 VSS sky130_fd_pr__res_high_po w=1 l=18
xrcas2 rcas1 rcas2 VSS sky130_fd_pr__res_high_po w=1 l=18
xrcas3 rcas2 rcas3 VSS sky130_fd_pr__res_high_po w=1 l=18
xrcas4 rcas3 VSS VSS sky130_fd_pr__res_high_po w=1 l=18
* local decoupling, 0.2 pF; the cascode gate capacitor in the top level is the RF ground
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up kick
* A half-size copy of the cascode diode and resistor runs against 8 uA. Until VCAS
* is within 0.1 to 0.2 V of its final value the copy cannot sink the 8 uA, so kick
* stays high and the PMOS charges the cascode gate capacitance. Without it, 20 uA
* takes about 1 us to charge 9 pF, and VB runs to VDDA meanwhile.
xkick0 VDDA pg VSS kick bias_dac_unit
xkick1 VDDA pg VSS kick bias_dac_unit
xkick2 VDDA pg VSS kick bias_dac_unit
xkick3 VDDA pg VSS kick bias_dac_unit
* the same 8 uA in low-power mode
xkicklp0 VDDA pg lpb kick bias_dac_unit
xkicklp1 VDDA pg lpb kick bias_dac_unit
xkicklp2 VDDA pg lpb kick bias_dac_unit
xkicklp3 VDDA pg lpb kick bias_dac_unit
xmdet kick VCAS kick_r VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0
xrdet1 kick_r rdet1 VSS sky130_fd_pr__res_high_po w=0.5 l=18
xrdet2 rdet1 rdet2 VSS sky130_fd_pr__res_high_po w=0.5 l=18
xrdet3 rdet2 rdet3 VSS sky130_fd_pr__res_high_po w=0.5 l=18
xrdet4 rdet3 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=18
xkickinv_p kickb kick VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xkickinv_n kickb kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0
* 0.1 to 0.2 mA into VCAS at mid-swing while on
xmkick VCAS kickb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* detector bias
* 10 uA only with EN and TEST_EN both high
xnand_pa det_off EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xnand_pb det_off TEST_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xnand_na det_off EN nand_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xnand_nb nand_m TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xdet0 VDDA pg det_off DETB bias_dac_unit
xdet1 VDDA pg det_off DETB bias_dac_unit
xdet2 VDDA pg det_off DETB bias_dac_unit
xdet3 VDDA pg det_off DETB bias_dac_unit
xdet4 VDDA pg det_off DETB bias_dac_unit
.ends bias_dac
