* Bench fixture

* trim code to pin levels; the including deck sets code, en, test_en, test_sel and tramp
* A deck of the low-power mode sets low_power=1 after this file: ngspice keeps the
* last value of a parameter.
.param low_power=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* pin and forcing levels for alter lines in .control
* A vector named vdd would be shadowed by the node vdd once an analysis has run,
* so the logic level goes to the control block as logic_high.
.param slice_force=10
.csparam logic_high={vdd} slice_force={slice_force}

* supplies through 1 nH and 0.1 ohm
vsupply vsupply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
lvdd vsupply vdd_pkg 1n
rvdd vdd_pkg vdd 0.1
vsupplya vsupplya 0 dc {vdd} pwl(0 0 {tramp} {vdd})
lvdda vsupplya vdda_pkg 1n
rvdda vdda_pkg vdda 0.1

* reference current drawn out of IREF
iref iref 0 10u
rref iref 0 10meg
cref iref 0 2p

* EN rises en_delay after the supply ramp
.param en_delay=0

* logic pins, 0 or vdd through 1 kohm with 1 ns edges after the supply ramp
vtrim0 trim0_s 0 dc {vdd*b0} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*b0})
vtrim1 trim1_s 0 dc {vdd*b1} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*b1})
vtrim2 trim2_s 0 dc {vdd*b2} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*b2})
vtrim3 trim3_s 0 dc {vdd*b3} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*b3})
ven en_s 0 dc {vdd*en} pwl(0 0 {tramp+en_delay} 0 {tramp+en_delay+1n} {vdd*en})
vtest_en test_en_s 0 dc {vdd*test_en} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*test_en})
vtest_sel test_sel_s 0 dc {vdd*test_sel} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*test_sel})
vlow_power low_power_s 0 dc {vdd*low_power} pwl(0 0 {tramp} 0 {tramp+1n} {vdd*low_power})
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
ren en_s en 1k
rtest_en test_en_s test_en 1k
rtest_sel test_sel_s test_sel 1k
rlow_power low_power_s low_power 1k

* tester on TEST: voltmeter, and 0.9 V forced through 10 ohm in slice mode
.param rforce={en*test_en*test_sel > 0.5 ? slice_force : 1e12}
rmeter test 0 10meg
cmeter test 0 20p
rforce test force {rforce}
vforce force 0 0.9

* RF pads with their ESD diodes, 250 fF each
cpad_in rfin 0 250f
cpad_out rfout 0 250f

* amplifier
xlna rfin rfout vdd vdda 0 iref trim0 trim1 trim2 trim3 en test_en test_sel low_power test lna_top
