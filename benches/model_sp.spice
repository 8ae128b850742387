Model fit: transistor S-parameters around the band at full and low power
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode; the control block sweeps each code of its two lists
.param code=15 en=1 test_en=0 test_sel=0 tramp=1n

* sweep around the band, one point on 2.44 GHz
.param half_span=400meg step=10meg
.csparam sweep_low={f0-half_span} sweep_high={f0+half_span}
.csparam sweep_points={floor(2*half_span/step+0.5)+1}

* 50 ohm ports on RFIN and RFOUT
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* codes at full power, then codes in low-power mode
set codes = ( 15 )
set low_power_codes = ( )

* full power
foreach listed $codes
  let setting = $listed
  alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
  alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
  alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
  alter vtrim3 dc = logic_high * floor(setting/8)
  sp lin $&sweep_points $&sweep_low $&sweep_high
  let Rbase = 50
  wrs2p model_sp_{$listed}.s2p
  destroy all
end

* low-power mode
alter vlow_power dc = logic_high
foreach listed $low_power_codes
  let setting = $listed
  alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
  alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
  alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
  alter vtrim3 dc = logic_high * floor(setting/8)
  sp lin $&sweep_points $&sweep_low $&sweep_high
  let Rbase = 50
  wrs2p model_sp_lp_{$listed}.s2p
  destroy all
end
.endc
