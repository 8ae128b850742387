Records: detector TEST difference at one CW input level
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* detector test mode, TEST on the voltmeter
.param code=8 en=1 test_en=1 test_sel=0 tramp=1n
.param p_in_dbm={p_test_dbm} settle=240n window=10n max_step=10p
.param emf={2*sqrt(100e-3*pwr(10, p_in_dbm/10))}
.csparam pin0_v={vdd*b0} pin1_v={vdd*b1} pin2_v={vdd*b2} pin3_v={vdd*b3}
.csparam start={settle} stop={settle+window} max_step={max_step}

* CW source of 50 ohm on RFIN, noiseless 50 ohm load on RFOUT
vrf rf_emf 0 dc 0 sin(0 {emf} {f0})
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
save v(test) v(rfout)

* read TEST with RF off
op
let test_off = v(test)
echo test_off_v = $&test_off

* hold supplies and pins at their final levels from t = 0
alter @vsupply[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vsupplya[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_en[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_sel[pwl] = [ 0 0 1 0 ]
alter @vtrim0[pwl] = [ 0 $&pin0_v 1 $&pin0_v ]
alter @vtrim1[pwl] = [ 0 $&pin1_v 1 $&pin1_v ]
alter @vtrim2[pwl] = [ 0 $&pin2_v 1 $&pin2_v ]
alter @vtrim3[pwl] = [ 0 $&pin3_v 1 $&pin3_v ]

* read TEST with the tone on
* TEST settles with about 50 ns behind the tester's 20 pF, as in the detector bench.
tran $&max_step $&stop $&start $&max_step
write records_detector.raw v(test) v(rfout)
.endc
