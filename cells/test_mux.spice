* Test multiplexer
.subckt test_mux DET SLICE TEST VDDA VSS EN TEST_EN TEST_SEL

* select inverter, minimum logic sizes
xselinv_p tsel_b TEST_SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xselinv_n tsel_b TEST_SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* slice select
* EN and TEST_EN and TEST_SEL, series NMOS 1.5x for the stack of three
xslnand_pa slice_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xslnand_pb slice_b TEST_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xslnand_pc slice_b TEST_SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xslnand_na slice_b EN sl_m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0
xslnand_nb sl_m1 TEST_EN sl_m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0
xslnand_nc sl_m2 TEST_SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0
xslinv_p slice_on slice_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
xslinv_n slice_on slice_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0

* detector select
* EN and TEST_EN and not TEST_SEL
xdtnand_pa det_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xdtnand_pb det_b TEST_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xdtnand_pc det_b tsel_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xdtnand_na det_b EN dt_m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0
xdtnand_nb dt_m1 TEST_EN dt_m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0
xdtnand_nc dt_m2 tsel_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0
xdtinv_p det_on det_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xdtinv_n det_on det_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* detector gate
* the detector output sits near 0.35 V, so the NMOS carries it
xdtg_n DET det_on TEST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
xdtg_p DET det_b TEST VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0

* slice gate
* At ss, -20 C and 1.62 V the PMOS is off at Vsg = 0.9 V and the NMOS passes as
* a follower in weak inversion, so it is made wide to keep the drop near 0.13 V.
xslg_n TEST slice_on SLICE VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0
xslg_p TEST slice_b SLICE VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0

* slice steering to VDDA outside slice mode
* 30 mV drop at 130 uA
xsteer SLICE slice_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0

.ends test_mux
