Detector and test multiplexer alone, TEST step at the production test level
.include benches/rf_plan.spice

* RFOUT level of the production test, -25 dBm into about 15 dB of gain
* The step comes out the same with 10 ps to 40 ps (within 0.02 dB), because the
* truncation-error control sets the step there; 5 ps and less read 0.1 to 0.3 dB
* higher and not monotonically, and the calibration is made at 10 ps.
.param p_rfout_dbm=-9.9 settle=240n window={24/f0} max_step=40p
.param amplitude={sqrt(100e-3*pwr(10, p_rfout_dbm/10))}
.csparam start={settle} stop={settle+window} max_step={max_step}

* supplies and select pins
vdda vdda 0 {vdd}
ven en 0 {vdd}
vtest_en test_en 0 {vdd}
vtest_sel test_sel 0 0

* DETB from the DAC's five units
idetb vdda detb 10u

* slice current, steered to VDDA in detector mode
islice slice 0 100u

* amplifier output: about 50 ohm at the carrier, into the 50 ohm load and the pad
vrf rf_emf 0 dc 0 sin(0 {2*amplitude} {f0})
rsource rf_emf rfout 50 noisy=0
rload rfout 0 50 noisy=0
cpad rfout 0 250f

* tester's voltmeter on TEST
rmeter test 0 10meg
cmeter test 0 20p

xdet rfout det vdda 0 detb detector
xmux det slice test vdda 0 en test_en test_sel test_mux

.control
set num_threads=1
save v(test) v(rfout)

* RF off
op
let test_off = v(test)
set test_off_v = "$&test_off"

* RF on, from the RF-off operating point; TEST lies within 0.2% of its final step at 240 ns
tran $&max_step $&stop $&start $&max_step
meas tran test_on avg v(test) from=$&start to=$&stop
meas tran rfout_rms rms v(rfout) from=$&start to=$&stop
let delta_mv = 1000 * (test_on - $test_off_v)
let rfout_mv = 1000 * sqrt(2) * rfout_rms
let test_off_mv = 1000 * $test_off_v
echo "delta_mv = $&delta_mv"
echo "rfout_mv = $&rfout_mv"
echo "test_off_mv = $&test_off_mv"
.endc
.end
