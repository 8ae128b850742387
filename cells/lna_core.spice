* LNA core
.subckt lna_core G1 S1 D1 S2 D2 VCAS VB SLICE VSS

* input device
* Cgs tunes with Lg under 8 nH. L = 0.4 um, one length with MS and MR, for slice
* matching: 0.35 um left a 2.8% ratio sigma at ss_cold and one of 150 samples over
* 2.8 mA after trim; 0.4 um costs 0.2 dB of NF at ss_hot
xm1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w=250 l=0.4 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

* cascode
* M1's finger count, L = 0.2 um so that its copies hold the drain voltage
xm2 D2 VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.2 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1

* slice
* 2 of M1's 50 fingers, cascoded by 2 of M2's
xms ms_d VB ms_s VSS sky130_fd_pr__nfet_01v8 w=10 l=0.4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmsc SLICE VCAS msc_s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* slice copies of the inductor resistance
* 25 R_Ls less 4%, 92 ohm for 2.5 nH; the 4% centres the slice ratio error at tt between
* the resistor corners, where the poly copies move and the inductor does not
xrs_ms1 ms_s VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.95
xrs_ms2 ms_s VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.95
* 25 R_LM, 383 ohm for 10 nH
xrm_ms ms_d msc_s VSS sky130_fd_pr__res_high_po w=2.85 l=2.1

* replica
* the slice again, diode-connected through its cascode
xmr mr_d VB mr_s VSS sky130_fd_pr__nfet_01v8 w=10 l=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrc VB VCAS mrc_s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replica copies of the inductor resistance
* 25 R_Ls
xrs_mr1 mr_s VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.95
xrs_mr2 mr_s VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.95
* 25 R_LM
xrm_mr mr_d mrc_s VSS sky130_fd_pr__res_high_po w=2.85 l=2.1
.ends lna_core
