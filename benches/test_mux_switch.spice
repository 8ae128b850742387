Test multiplexer slice path drop and off-state leakage

* supply and logic pins
vsupplya vdda 0 {vdd}
ven en 0 {vdd}
vtest_en test_en 0 {vdd}
vsel_slice sel_slice 0 {vdd}
vsel_det sel_det 0 0

* slice test mode
* the tester holds TEST at 0.9 V and the slice sinks 130 uA, its code 15 current
vtest test 0 0.9
islice slice 0 130u
vdet_idle det_idle 0 0.35
xslice det_idle slice test vdda 0 en test_en sel_slice test_mux

* detector test mode
* DET held at the detector's level; the slice, off the pin, sinks 100 uA through the
* steering switch, so its gate leaks from near VDDA into TEST
vdet det 0 0.35
islice_off slice_off 0 100u
xdetector det slice_off test_det vdda 0 en test_en sel_det test_mux

.control
set num_threads=1
op
let slice_drop_mv = 1000 * (v(test) - v(slice))
let slice_on_ohm = (v(test) - v(slice)) / 130u
let test_leak_na = 1e9 * abs(i(vdet))
let steer_drop_mv = 1000 * (v(vdda) - v(slice_off))
print slice_drop_mv
print slice_on_ohm
print test_leak_na
print steer_drop_mv
.endc
.end
