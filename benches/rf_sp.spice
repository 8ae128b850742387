rf S-parameters at codes 0, 15 and the trimmed code, full and low power, 0.1 to 30 GHz
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n
.csparam trim_code={code}

* 50 ohm ports on RFIN and RFOUT
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* code 0
let setting = 0
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
sp lin 991 $&f_start $&f_stop
let Rbase = 50
wrs2p sp_c0.s2p
destroy all
sp lin $&high_points $&f_stop $&f_high
let Rbase = 50
wrs2p sp_c0_high.s2p
destroy all

* code 15
let setting = 15
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
sp lin 991 $&f_start $&f_stop
let Rbase = 50
wrs2p sp_c15.s2p
destroy all
sp lin $&high_points $&f_stop $&f_high
let Rbase = 50
wrs2p sp_c15_high.s2p
destroy all

* trimmed code
let setting = trim_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
sp lin 991 $&f_start $&f_stop
let Rbase = 50
wrs2p sp_trim.s2p
destroy all
sp lin $&high_points $&f_stop $&f_high
let Rbase = 50
wrs2p sp_trim_high.s2p
destroy all

* low-power mode at the same codes
alter vlow_power dc = logic_high

* code 0, low-power mode
let setting = 0
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
sp lin 991 $&f_start $&f_stop
let Rbase = 50
wrs2p sp_lp_c0.s2p
destroy all
sp lin $&high_points $&f_stop $&f_high
let Rbase = 50
wrs2p sp_lp_c0_high.s2p
destroy all

* code 15, low-power mode
let setting = 15
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
sp lin 991 $&f_start $&f_stop
let Rbase = 50
wrs2p sp_lp_c15.s2p
destroy all
sp lin $&high_points $&f_stop $&f_high
let Rbase = 50
wrs2p sp_lp_c15_high.s2p
destroy all

* trimmed code, low-power mode
let setting = trim_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
sp lin 991 $&f_start $&f_stop
let Rbase = 50
wrs2p sp_lp_trim.s2p
destroy all
sp lin $&high_points $&f_stop $&f_high
let Rbase = 50
wrs2p sp_lp_trim_high.s2p
destroy all
.endc
.end
