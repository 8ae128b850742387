cascode node impedance at the carrier
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

* 1 A probes into M1's drain and M2's source
iprobe1 0 xlna.d1 dc 0 ac 1
iprobe2 0 xlna.s2 dc 0 ac 0

* M1's gate and source and M2's drain held at AC ground
* The row sums of the node admittance then hold the devices' and wires' own
* capacitance, without the Miller and feedback terms of the two matches.
cground0 xlna.g1 0 1
cground1 xlna.s1 0 1
cground2 xlna.d2 0 1

.control
set num_threads=1
set numdgt=12

* first column, current into M1's drain
alter iprobe1 acmag=1
alter iprobe2 acmag=0
ac lin 1 $&f0 $&f0
let z11_re = real(v(xlna.d1))
let z11_im = imag(v(xlna.d1))
print z11_re z11_im
let z21_re = real(v(xlna.s2))
let z21_im = imag(v(xlna.s2))
print z21_re z21_im

* second column, current into M2's source
alter iprobe2 acmag=1
alter iprobe1 acmag=0
ac lin 1 $&f0 $&f0
let z12_re = real(v(xlna.d1))
let z12_im = imag(v(xlna.d1))
print z12_re z12_im
let z22_re = real(v(xlna.s2))
let z22_im = imag(v(xlna.s2))
print z22_re z22_im
.endc
.end
