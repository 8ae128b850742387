bias DAC output current at codes 0, 8 and 15, full and low power

.param b0=0 b1=0 b2=0 b3=0 lp=0

* VDDA through 1 nH and 0.1 ohm
vsupplya vsupplya 0 dc {vdd}
lvdda vsupplya vdda_pkg 1n
rvdda vdda_pkg vdda 0.1

* tester reference, 10 uA drawn out of IREF
iref iref 0 10u
rref iref 0 10meg
cref iref 0 2p

* trim, enable, test-enable and low-power pins through 1 kohm
vtrim0 trim0_s 0 dc {vdd*b0}
vtrim1 trim1_s 0 dc {vdd*b1}
vtrim2 trim2_s 0 dc {vdd*b2}
vtrim3 trim3_s 0 dc {vdd*b3}
ven en_s 0 dc {vdd}
vtest_en test_en_s 0 dc {vdd}
vlow_power low_power_s 0 dc {vdd*lp}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
ren en_s en 1k
rtest_en test_en_s test_en 1k
rlow_power low_power_s low_power 1k

* replica in place
* 0.6 V, near the replica's own level; the legs only need their drain there
vvb vb 0 0.6

* loads of the top level
* cascode gate capacitor on VCAS, the detector's level on DETB
ccas vcas 0 9p
vdetb detb 0 0.45

xdac vdda 0 iref trim0 trim1 trim2 trim3 en test_en low_power vb vcas detb bias_dac

.control
set num_threads=1

* code 0
op
let ib_code0_ua = 1e6 * i(vvb)
set plot_code0 = $curplot
print ib_code0_ua

* code 8
alterparam b3=1
reset
op
let ib_code8_ua = 1e6 * i(vvb)
let vcas_v = v(vcas)
set plot_code8 = $curplot
print ib_code8_ua
print vcas_v

* code 15
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
op
let ib_code15_ua = 1e6 * i(vvb)
set plot_code15 = $curplot
print ib_code15_ua

* Each op opens a new plot, so the full-power figures are read from the plots named
* above; $& would round them to two digits.

* low power, code 15
alterparam lp=1
reset
op
let ib_lp_code15_ua = 1e6 * i(vvb)
let lp_ratio_code15 = ib_lp_code15_ua / {$plot_code15}.ib_code15_ua
print ib_lp_code15_ua
print lp_ratio_code15

* low power, code 8
alterparam b0=0
alterparam b1=0
alterparam b2=0
reset
op
let vcas_lp_v = v(vcas)
let vcas_lp_shift_mv = 1e3 * (vcas_lp_v - {$plot_code8}.vcas_v)
print vcas_lp_v
print vcas_lp_shift_mv

* low power, code 0
alterparam b3=0
reset
op
let ib_lp_code0_ua = 1e6 * i(vvb)
let lp_ratio_code0 = ib_lp_code0_ua / {$plot_code0}.ib_code0_ua
print ib_lp_code0_ua
print lp_ratio_code0
.endc
.end
