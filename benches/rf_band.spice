S-parameters across the band at one code
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n

* an odd count puts a point on the carrier
.param band_points=5
.csparam band_points={band_points}

* 50 ohm ports on RFIN and RFOUT
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin $&band_points $&f_lo $&f_hi
let Rbase = 50
wrs2p band.s2p
.endc
.end
