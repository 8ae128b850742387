Detector alone, output step at the production test level
.include benches/rf_plan.spice

* RFOUT level of the production test, -25 dBm into about 14.4 dB of gain
.param p_rfout_dbm=-10.6 settle=240n window={24/f0} max_step=10p
.param amplitude={sqrt(100e-3*pwr(10, p_rfout_dbm/10))}
.csparam start={settle} stop={settle+window} max_step={max_step}

* supply and DETB from the DAC's five units
vdda vdda 0 {vdd}
idetb vdda detb 10u

* amplifier output: about 50 ohm at the carrier, into the 50 ohm load and the pad
vrf rf_emf 0 dc 0 sin(0 {2*amplitude} {f0})
rsource rf_emf rfout 50 noisy=0
rload rfout 0 50 noisy=0
cpad rfout 0 250f

* tester's voltmeter straight on the output
rmeter det 0 10meg
cmeter det 0 20p

xdet rfout det vdda 0 detb detector

.control
set num_threads=1
save v(det) v(rfout) vdda#branch

* RF off
op
let det_off = v(det)
set det_off_v = "$&det_off"
let supply_ua = -1e6 * vdda#branch
echo "supply_ua = $&supply_ua"

* RF on, from the RF-off operating point
tran $&max_step $&stop $&start $&max_step
meas tran det_on avg v(det) from=$&start to=$&stop
meas tran rfout_rms rms v(rfout) from=$&start to=$&stop
let delta_mv = 1000 * (det_on - $det_off_v)
let rfout_mv = 1000 * sqrt(2) * rfout_rms
let det_off_mv = 1000 * $det_off_v
echo "delta_mv = $&delta_mv"
echo "rfout_mv = $&rfout_mv"
echo "det_off_mv = $&det_off_mv"
.endc
.end
