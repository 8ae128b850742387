slice current at every code, TEST held at 0.9 V
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* slice test mode over a span of codes
.param first_code=0 final_code=15
.param code={first_code} en=1 test_en=1 test_sel=1 tramp=1n
.csparam first_code={first_code} final_code={final_code}

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1

* step the codes in one session, so that a mismatch sample holds for all of them
* The slice sinks its current, which leaves the tester's source at its positive
* node, so i(vforce) reads negative.
let setting = first_code
dowhile setting <= final_code
  alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
  alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
  alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
  alter vtrim3 dc = logic_high * floor(setting/8)
  op
  let islice = -i(vforce)
  let icore = -i(vsupply)
  echo slice_$&setting = $&islice
  echo core_$&setting = $&icore
  let setting = setting + 1
end
.endc
.end
