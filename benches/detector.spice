detector test mode, TEST with RF off, then on
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* detector test mode at the trimmed code, TEST on the voltmeter
.param code=8 en=1 test_en=1 test_sel=0 tramp=1n
.csparam trim_code={code}

* CW tone at the production test level from 50 ohm, noiseless 50 ohm load
.param p_in={p_test_dbm}
.param emf={2*sqrt(2*50*1m*10**(p_in/10))}
vrf rf_emf 0 dc 0 sin(0 {emf} {f0} 0)
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
save v(test) v(rfout)

* RF off
op
let test_off = v(test)
echo test_off_v = $&test_off

* hold supplies and pins at their final levels from t = 0
* The fixture ramps them up from zero, and the bias would otherwise take longer
* to power up than the detector takes to settle.
let setting = trim_code
let level = logic_high * (setting - 2*floor(setting/2))
alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
let level = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
let level = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
let level = logic_high * floor(setting/8)
alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
alter @vsupply[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vsupplya[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_en[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_sel[pwl] = [ 0 0 1 0 ]

* RF on, the last 10 ns
* TEST settles with about 50 ns behind the tester's 20 pF and lies within 0.5%
* of its final step at 250 ns. Steps longer than 10 ps warp the output match's
* resonance (0.5 dB of transient gain at 25 ps, ss_hot).
tran 10p 250n 240n 10p
write detector.raw v(test) v(rfout)
.endc
.end
