whole circuit from power-up, then a CW tone
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code, supplies ramped over 50 ns
.param code=8 en=1 test_en=0 test_sel=0 tramp=50n

* CW tone at the production test level from 350 ns, noiseless 50 ohm load
.param p_in={p_test_dbm} rf_start=350n
.param emf={2*sqrt(2*50*1m*10**(p_in/10))}
vrf rf_emf 0 dc 0 sin(0 {emf} {f0} {rf_start})
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
save v(rfout) v(rfin)

* the last 40 ns
* Against a 4 ps step, 10 ps moves the gain by 0.01 to 0.04 dB (ss_hot, ff_cold),
* and steps of about 50 ps under error control by -0.5 to +0.7 dB.
tran 10p 450n 410n 10p
write whole.raw v(rfout) v(rfin)
.endc
.end
