cascode node current transfer from M1's drain to M2's drain
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n

* transfer sweep, 10 MHz steps
.param node_start=0.5g node_stop=10g node_points=951
.csparam node_start={node_start} node_stop={node_stop} node_points={node_points}

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* 1 A into M1's drain
iprobe 0 xlna.d1 dc 0 ac 1

* M1's gate and source held at AC ground
cground_g1 xlna.g1 0 1
cground_s1 xlna.s1 0 1

* M2's drain held at AC ground through a current sense
* Ld, C1 and the snubber see no AC voltage there, so the sense carries M2's
* drain current alone.
cground_d2 xlna.d2 d2_sense 1
vsense_d2 d2_sense 0 dc 0

.control
set num_threads=1
set filetype=ascii
echo node_points = $&node_points
ac lin $&node_points $&node_start $&node_stop
let transfer = i(vsense_d2)
let z_d1 = v(xlna.d1)
write node.raw transfer z_d1
.endc
.end
