Linearity: two-tone intermodulation at one level per tone, amplifier mode
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n
.param p_tone_dbm=-36 settle=10n window=100n max_step=5p
.param emf={2*sqrt(100e-3*pwr(10, p_tone_dbm/10))}
.csparam f_im_low={f0-3*tone_offset} f_im_high={f0+3*tone_offset}
.csparam pin0_v={vdd*b0} pin1_v={vdd*b1} pin2_v={vdd*b2} pin3_v={vdd*b3}
.csparam start={settle} stop={settle+window} max_step={max_step}

* two tones at f0 -/+ tone_offset in series behind 50 ohm, noiseless 50 ohm load
vtone1 rf_emf tone_mid dc 0 ac 1 sin(0 {emf} {f0-tone_offset})
vtone2 tone_mid 0 dc 0 sin(0 {emf} {f0+tone_offset})
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii

* small-signal gain from the lower to the upper IM3 frequency, in tone_offset steps
ac lin 7 $&f_im_low $&f_im_high
write linearity_two_tone_ac.raw v(rfout)

* hold supplies and pins at their final levels from t = 0
alter @vsupply[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vsupplya[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter @vtest_en[pwl] = [ 0 0 1 0 ]
alter @vtest_sel[pwl] = [ 0 0 1 0 ]
alter @vtrim0[pwl] = [ 0 $&pin0_v 1 $&pin0_v ]
alter @vtrim1[pwl] = [ 0 $&pin1_v 1 $&pin1_v ]
alter @vtrim2[pwl] = [ 0 $&pin2_v 1 $&pin2_v ]
alter @vtrim3[pwl] = [ 0 $&pin3_v 1 $&pin3_v ]

* both tones on, output over the beat period after settling
save v(rfout)
tran $&max_step $&stop $&start $&max_step
write linearity_two_tone.raw v(rfout)
.endc
