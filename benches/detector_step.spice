Detector alone, output step at the production test level
.include benches/rf_plan.spice

* RFOUT level of the production test, -25 dBm into about 15 dB of gain
.param p_rfout_dbm=-9.9 settle=240n window={24/f0} max_step=10p
.param amplitude={sqrt(100e-3*pwr(10, p_rfout_dbm/10))}
.csparam start={settle} stop={settle+window} max_step={max_step}

* supply and DETB from the DAC's five units
vdetector vdda_det 0 {vdd}
idetb vdda_det detb 10u

* amplifier output: about 50 ohm at the carrier, into the 50 ohm load and the pad
vrf rf_emf 0 dc 0 sin(0 {2*amplitude} {f0})
rsource rf_emf rfout 50 noisy=0
rload rfout 0 50 noisy=0
cpad rfout 0 250f

* tester's voltmeter on the output
* The multiplexer is left out, so that the configuration holds the drawn block alone;
* its closed gate only adds a series resistance, through which the 10 Mohm meter draws
* about 35 nA, and the block bench of signoff/lna.toml keeps it in.
rmeter test 0 10meg
cmeter test 0 20p

xdet rfout test vdda_det 0 detb detector

.control
set num_threads=1
save v(test) v(rfout) vdetector#branch

* RF off
op
let test_off = v(test)
set test_off_v = "$&test_off"
let supply_ua = -1e6 * vdetector#branch
echo "supply_ua = $&supply_ua"

* RF on, from the RF-off operating point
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
