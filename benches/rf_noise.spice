rf noise across the band at one code, full and low power
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n

* source resistor at 290 K: dtemp is 16.85 C less the corner's temperature (27 C here)
.param dtemp=-10.15
.param noise_points=9
.csparam noise_points={noise_points}

* 50 ohm source, noiseless 50 ohm load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 dtemp={dtemp}
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
echo noise_points = $&noise_points
noise v(rfout) vsrc lin $&noise_points $&f_lo $&f_hi
setplot noise1
write noise.raw inoise_spectrum

* low-power mode
alter vlow_power dc = logic_high
noise v(rfout) vsrc lin $&noise_points $&f_lo $&f_hi
setplot noise3
write noise_lp.raw inoise_spectrum
.endc
.end
