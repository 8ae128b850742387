LNA core slice-to-core current ratio
.param ls=2.5n lm=10n ld=8n vcas=1.3

* supplies
vsupply vdd 0 {vdd}
vsupplya vdda 0 {vdd}

* bias DAC at its nominal code
* 100 uA into the replica, so that the core is judged alone
ibias vdda vb 100u

* top level at tt
* gate feed, inductors and cascode bias at the amplifier's values
xrfeed g1 vb 0 sky130_fd_pr__res_high_po w=0.69 l=13
xls s1 0 ind_q10 l={ls}
xlm d1 s2 ind_q10 l={lm}
xld vdd d2 ind_q10 l={ld}
vcas vcas 0 {vcas}

* tester holds the slice at 0.9 V
vslice slice 0 0.9

xcore g1 s1 d1 s2 d2 vcas vb slice 0 lna_core

.control
set num_threads=1
op
let core_ma = -1000 * i(vsupply)
let slice_ua = -1e6 * i(vslice)
let ratio_error_pct = 100 * abs(core_ma / (0.025 * slice_ua) - 1)
echo "core_ma = $&core_ma"
echo "slice_ua = $&slice_ua"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
