Model fit: transistor S-parameters around the band
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at one code
.param code=15 en=1 test_en=0 test_sel=0 tramp=1n

* sweep around the band, one point on 2.44 GHz
.param half_span=400meg step=10meg
.csparam sweep_low={f0-half_span} sweep_high={f0+half_span}
.csparam sweep_points={floor(2*half_span/step+0.5)+1}

* 50 ohm ports on RFIN and RFOUT
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin $&sweep_points $&sweep_low $&sweep_high
let Rbase = 50
wrs2p model_sp.s2p
.endc
