Records: S21 at the carrier and core current at every trim code
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode; the control block steps the code from 0 to 15
.param code=0 en=1 test_en=0 test_sel=0 tramp=1n

* 50 ohm ports on RFIN and RFOUT
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * set the trim pins
  let level = logic_high * ($setting - 2 * floor($setting / 2))
  alter vtrim0 dc = $&level
  let level = logic_high * (floor($setting / 2) - 2 * floor($setting / 4))
  alter vtrim1 dc = $&level
  let level = logic_high * (floor($setting / 4) - 2 * floor($setting / 8))
  alter vtrim2 dc = $&level
  let level = logic_high * floor($setting / 8)
  alter vtrim3 dc = $&level

  * read the core current
  op
  let icore = -1000 * i(vsupply)
  echo core_ma_$setting = $&icore

  * read S21 at the carrier
  sp lin 1 $&f0 $&f0
  let s21 = db(S_2_1)
  echo s21_db_$setting = $&s21
end
.endc
