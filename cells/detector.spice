* Envelope detector
.subckt detector IN OUT VDDA VSS DETB

* bias stack on DETB
* The sink's gate sits Rov's drop above the diode MD, so the sink runs at a set
* overdrive and its current follows the mobility of the follower beside it. That
* holds the follower's overdrive, and the square-law step goes as 1/Vov.
* Each resistor is written as the bars that the layout draws, since every bar
* carries its own head resistance.
xrtop1 DETB rtop1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrtop2 rtop1 rtop2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrtop3 rtop2 rtop3 VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrtop4 rtop3 va VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrov1 va rov1 VSS sky130_fd_pr__res_high_po w=0.35 l=3.5
xrov2 rov1 nb VSS sky130_fd_pr__res_high_po w=0.35 l=3.5
xmd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0

* gate bias from DETB
xrb1 DETB rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5
xrb4 rb3 gate VSS sky130_fd_pr__res_high_po w=0.35 l=13.5

* RF coupling
* about 63 fF, several times the gate's own capacitance, so the MIM corner moves the
* gate swing little; the bottom plate is on IN, away from the gate
xcc gate IN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* follower
* short for little gate capacitance, near 0.15 V of overdrive at 40 uA
xmf VDDA gate OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0

* sink
* the follower's W/L at twice its length, which halves the spread of the step from
* mismatch against MD
xmn OUT va VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0

* RF filter, about 1 pF
xcf OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends detector
