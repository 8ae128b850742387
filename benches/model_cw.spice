Model fit: transistor CW levels for the detector and for compression
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* detector test mode at a fit code, then amplifier mode at that code and a second one
.param code=15 second_code=7 en=1 test_en=1 test_sel=0 tramp=1n

* detector levels
.param p_low=-30 p_mid={p_test_dbm}
.param detector_stop=40n window=5n max_step=10p

* compression levels, stepped up in one run a code; each window ends its level
.param p_first=-34 p_second=-28 p_third=-21
.param first_stop=8n first_window=4n level_time=5n level_window=2n ramp=200p
.param compression_step=20p
.param probe_frequency=1meg test_load=2p
.csparam trim0_level={vdd*b0} trim1_level={vdd*b1} trim2_level={vdd*b2} trim3_level={vdd*b3}
.param second_b0={second_code-2*floor(second_code/2)} second_b1={floor(second_code/2)-2*floor(second_code/4)}
.param second_b2={floor(second_code/4)-2*floor(second_code/8)} second_b3={floor(second_code/8)}
.csparam second0_level={vdd*second_b0} second1_level={vdd*second_b1} second2_level={vdd*second_b2}
.csparam second3_level={vdd*second_b3} compression_step={compression_step}
.csparam emf_low={2*sqrt(100m*pwr(10, p_low/10))}
.csparam emf_mid={2*sqrt(100m*pwr(10, p_mid/10))}
.csparam emf_first={2*sqrt(100m*pwr(10, p_first/10))}
.csparam emf_second={2*sqrt(100m*pwr(10, p_second/10))}
.csparam emf_third={2*sqrt(100m*pwr(10, p_third/10))}
.csparam first_stop={first_stop} second_stop={first_stop+level_time}
.csparam third_stop={first_stop+2*level_time} first_window={first_window}
.csparam level_window={level_window}
.csparam second_ramp={first_stop+ramp} third_ramp={first_stop+level_time+ramp}
.csparam detector_stop={detector_stop} detector_start={detector_stop-window}
.csparam max_step={max_step}
.csparam probe_frequency={probe_frequency} test_load={test_load}

* CW source of 50 ohm on RFIN, noiseless 50 ohm load on RFOUT; the envelope
* source steps the compression levels and stays at 0 for the detector
vrf rf_emf rf_step dc 0 sin(0 0 {f0})
venvelope envelope 0 dc 0 pwl(0 0 1 0)
brf rf_step 0 v = v(envelope)*sin(2*pi*{f0}*time)
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

* 1 A probe into TEST for its output impedance
iprobe 0 test dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
save v(test) v(rfout)

* levels and probe
echo emf_low_v = $&emf_low
echo emf_mid_v = $&emf_mid
echo emf_first_v = $&emf_first
echo emf_second_v = $&emf_second
echo emf_third_v = $&emf_third
echo first_stop_s = $&first_stop
echo second_stop_s = $&second_stop
echo third_stop_s = $&third_stop
echo first_window_s = $&first_window
echo level_window_s = $&level_window
echo probe_frequency_hz = $&probe_frequency

* TEST with RF off
op
let test_off = v(test)
echo test_off_v = $&test_off

* output impedance of TEST, without the meter's capacitance
alter cmeter = 1e-18
alter iprobe acmag = 1
ac lin 1 $&probe_frequency $&probe_frequency
let z_test = v(test)
let z_test_re = real(z_test)
let z_test_im = imag(z_test)
echo z_test_re = $&z_test_re
echo z_test_im = $&z_test_im
alter iprobe acmag = 0

* The detector drives the multiplexer, TEST's wire and the voltmeter's 10 Mohm
* with test_load in place of the meter's 20 pF. The 20 pF would take about 250 ns
* to settle; 2 pF settles in 40 ns and reads the TEST step about 1% above it
* at tt, where 1 fF read 2% above, because the 2f0 ripple left on TEST moves the
* multiplexer's mean.
alter cmeter = $&test_load

* hold supplies and pins at their final levels from t = 0
alter @vsupply[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vsupplya[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_en[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_sel[pwl] = [ 0 0 1 0 ]
alter @vtrim0[pwl] = [ 0 $&trim0_level 1 $&trim0_level ]
alter @vtrim1[pwl] = [ 0 $&trim1_level 1 $&trim1_level ]
alter @vtrim2[pwl] = [ 0 $&trim2_level 1 $&trim2_level ]
alter @vtrim3[pwl] = [ 0 $&trim3_level 1 $&trim3_level ]

* detector levels; TEST needs about 40 ns to settle
* Steps longer than 10 ps warp the output match's resonance.
alter @vrf[sin] = [ 0 $&emf_low $&f0 ]
tran $&max_step $&detector_stop $&detector_start $&max_step
write model_cw_low.raw v(rfout) v(test)
alter @vrf[sin] = [ 0 $&emf_mid $&f0 ]
tran $&max_step $&detector_stop $&detector_start $&max_step
write model_cw_mid.raw v(rfout) v(test)

* compression levels in amplifier mode, the first settling from the operating point
* and each later one 3 ns after its step
alter @vtest_en[pwl] = [ 0 0 1 0 ]
alter @vrf[sin] = [ 0 0 $&f0 ]
alter @venvelope[pwl] = [ 0 $&emf_first $&first_stop $&emf_first $&second_ramp $&emf_second $&second_stop $&emf_second $&third_ramp $&emf_third 1 $&emf_third ]
tran $&compression_step $&third_stop 0 $&compression_step
write model_cw_first.raw v(rfout)

* the same levels at the second code
alter @vtrim0[pwl] = [ 0 $&second0_level 1 $&second0_level ]
alter @vtrim1[pwl] = [ 0 $&second1_level 1 $&second1_level ]
alter @vtrim2[pwl] = [ 0 $&second2_level 1 $&second2_level ]
alter @vtrim3[pwl] = [ 0 $&second3_level 1 $&second3_level ]
tran $&compression_step $&third_stop 0 $&compression_step
write model_cw_second.raw v(rfout)
.endc
