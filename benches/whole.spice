whole circuit from power-up with a CW tone, then power-down, wake-up and low-power mode without RF
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code, supplies ramped over 50 ns
.param code=8 en=1 test_en=0 test_sel=0 tramp=50n en_delay=0

* CW tone at the production test level from 350 ns, noiseless 50 ohm load
* The AC magnitude of 1 V makes S21 twice v(rfout) in the held-bias run.
.param p_in={p_test_dbm} rf_start=350n
.param emf={2*sqrt(2*50*1m*10**(p_in/10))}
vrf rf_emf 0 dc 0 ac 1 sin(0 {emf} {f0} {rf_start})
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

* tester relay on TEST, open except in power-down
.model tester_relay sw vt=0.5 vh=0.1 ron=10 roff=1e15
vrelay relay 0 dc 0 pwl(0 0 1 0)
vtester tester 0 dc 0 pwl(0 0 1 0)
srelay test tester relay 0 tester_relay

* power-down run without RF
* EN low with TEST forced to 0 V, then to VDDA, then released; EN rises, falls,
* and rises again in low-power mode.
.param t_force=0.8u t_release=1.4u t_open=1.45u t_wake=1.5u t_sleep=4u t_low_power=4.6u
.param t_low_power_wake=4.7u t_end=6.7u
.csparam t_force={t_force} t_force_end={t_force+1n} t_release={t_release}
.csparam t_release_end={t_release+1n} t_open={t_open} t_open_end={t_open+1n}
.csparam t_wake={t_wake} t_wake_end={t_wake+1n} t_sleep={t_sleep} t_sleep_end={t_sleep+1n}
.csparam t_low_power={t_low_power} t_low_power_end={t_low_power+1n}
.csparam t_low_power_wake={t_low_power_wake} t_low_power_wake_end={t_low_power_wake+1n}
.csparam t_end={t_end}

* held-bias run: a copy of the top level holds g1 and vcas through 1 H
.param held=0
.csparam held={held}

.control
set num_threads=1
set filetype=ascii
set rf_step = 10p
set rf_stop = 450n
set rf_from = 410n
set bias_step = 1n
set g1_points = ( 0 )
set vcas_points = ( 0 )

if held
  * core current and S21 at the carrier at each held bias
  compose g1_points values $g1_points
  compose vcas_points values $vcas_points
  let point = 0
  while point < length(g1_points)
    let g1_held = g1_points[point]
    let vcas_held = vcas_points[point]
    alter @v.xlna.vhold_g1[dc] = g1_held
    alter @v.xlna.vhold_vcas[dc] = vcas_held
    op
    let core = -i(vsupply)
    echo "held_core_$&point = $&core"
    ac lin 1 $&f0 $&f0
    let s21 = db(2 * v(rfout))
    echo "held_s21_db_$&point = $&s21"
    destroy all
    let point = point + 1
  end
else
  * CW tone from power-up, the last 40 ns
  * Against a 4 ps step, 10 ps moves the gain by 0.01 to 0.04 dB (ss_hot, ff_cold),
  * and steps of about 50 ps under error control by -0.5 to +0.7 dB.
  save v(rfout) v(rfin) i(vsupply) v(xlna.g1) v(xlna.vcas) v(en_s)
  tran $rf_step $rf_stop $rf_from $rf_step
  write whole.raw v(rfout) v(rfin) i(vsupply) v(xlna.g1) v(xlna.vcas) v(en_s)
  destroy all

  * bias only: no tone, EN and LOW_POWER edges, TEST on the tester in power-down
  * Against 0.1 ns, the 1 ns step moves the wake-up time by 1 ns at most (tt, ss_cold, ff_hot).
  alter @vrf[sin] = [ 0 0 $&f0 ]
  alter @ven[pwl] = [ 0 0 $&t_wake 0 $&t_wake_end $&logic_high $&t_sleep $&logic_high $&t_sleep_end 0 $&t_low_power_wake 0 $&t_low_power_wake_end $&logic_high ]
  alter @vlow_power[pwl] = [ 0 0 $&t_low_power 0 $&t_low_power_end $&logic_high ]
  alter @vtester[pwl] = [ 0 0 $&t_force 0 $&t_force_end $&logic_high $&t_release $&logic_high $&t_release_end 0 ]
  alter @vrelay[pwl] = [ 0 1 $&t_open 1 $&t_open_end 0 ]
  save i(vsupply) i(vsupplya) v(vsupply) v(vsupplya) v(en_s) v(low_power_s) v(iref) v(test)
  save i(vtester) i(vforce) v(tester) v(xlna.vb) v(xlna.vcas) v(xlna.g1)
  tran $bias_step $&t_end 0 $bias_step

  * currents out of IREF and TEST into the bench: IREF's source, 10 Mohm and 2 pF, and
  * TEST's voltmeter, force resistor and tester
  let iref_pin = @iref[dc] + v(iref) / @rref[resistance] + @cref[capacitance] * deriv(v(iref))
  let test_pin = i(vtester) + i(vforce) + v(test) / @rmeter[resistance] + @cmeter[capacitance] * deriv(v(test))
  let supply_current = -i(vsupply) - i(vsupplya)
  let off_current = supply_current - iref_pin - test_pin
  let core_current = -i(vsupply)
  let supply_power = -v(vsupply) * i(vsupply) - v(vsupplya) * i(vsupplya)
  let en_pin = v(en_s)
  let low_power_pin = v(low_power_s)
  let tester_level = v(tester)
  let vb = v(xlna.vb)
  let vcas = v(xlna.vcas)
  let g1 = v(xlna.g1)
  write wake.raw off_current test_pin core_current supply_power en_pin low_power_pin tester_level vb vcas g1
end
.endc
.end
