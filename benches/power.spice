supply power at code 15 in detector test mode
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* code 15, detector test mode, no RF
.param code=15 en=1 test_en=1 test_sel=0 tramp=20n

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save i(vsupply) i(vsupplya) vsupply vsupplya

* average over 1.8 to 2 us, once the cascode bias has settled
* VCAS settles with about 270 ns after the start-up kick releases, so the current at
* 300 to 400 ns is 0.6% high at tt. A 2 ns step gives the same figure as 0.1 ns.
tran 2n 2u
meas tran idd avg i(vsupply) from=1.8u to=2u
meas tran idda avg i(vsupplya) from=1.8u to=2u
meas tran vdd_v avg v(vsupply) from=1.8u to=2u
meas tran vdda_v avg v(vsupplya) from=1.8u to=2u

* both supplies, sources counted positive
let supply_mw = -1000 * (vdd_v * idd + vdda_v * idda)
let core_ma = -1000 * idd
let vdda_ma = -1000 * idda
echo "supply_mw = $&supply_mw"
echo "core_ma = $&core_ma"
echo "vdda_ma = $&vdda_ma"
.endc
.end
