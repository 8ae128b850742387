* Envelope detector
.subckt detector IN OUT VDDA VSS DETB

* DETB diode
* over a 0.4 V level shift, which sets the sink's headroom at OUT
xrs DETB nb VSS sky130_fd_pr__res_high_po w=0.35 l=40
xmd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0

* gate bias from DETB
* 55 kohm against about 20 fF at the gate
xrb DETB gate VSS sky130_fd_pr__res_high_po w=0.35 l=54

* RF coupling
* 32 fF, about 5 kohm of load on RFOUT at the carrier
xcc IN gate sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* follower
* near moderate inversion at 20 uA, short for little gate capacitance
xmf VDDA gate OUT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0

* sink
* twice the DETB diode, same finger
xmn OUT nb VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0

* RF filter, about 1 pF
xcf OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimates
* 50 um of 0.5 um met1 on each inner net, 5 fF (25.8 aF/um2 and 40.6 aF/um of edge,
* the kit's Magic rules)
cw_gate gate VSS 5f
cw_nb nb VSS 5f
cw_out OUT VSS 5f
.ends detector
