Model runs: Verilog-A amplifier at one trim code
.include benches/rf_plan.spice

* trim code and the fitted parameters
.param code=8
.csparam trimmed_code={code}
.param rin=50 gm_nom=50m gm_exp=0.5 gm_bend=0 a3_nom=0.5 a3_exp=0 knee_nom=10 knee_slope=0
.param rt=500 lt=6n ct=250f c1=300f c2=1p rdc=1meg
.param voff=0.35 kdet=2.5 rdet=3k cdet=1p

* CW sweep, two-tone level and transient steps
.param p_reference=-50 p_start=-20 p_step=0.2 p_count=21 p_tone=-30
.param settle=8n cycles=24 max_step=2p
.csparam f_tone_low={f0-tone_offset} f_tone_high={f0+tone_offset}
.csparam f_im3_low={f0-3*tone_offset} f_im3_high={f0+3*tone_offset}
.csparam p_reference={p_reference} p_start={p_start} p_step={p_step} p_count={p_count}
.csparam p_tone={p_tone} settle={settle} max_step={max_step}
.csparam cw_stop={settle+cycles/f0} tone_stop={settle+1/tone_offset}

* The model stands for the amplifier as the fixture presents it, pads included.
.model lna_model lna_va rin={rin} gm_nom={gm_nom} gm_exp={gm_exp} gm_bend={gm_bend}
+ a3_nom={a3_nom} a3_exp={a3_exp} knee_nom={knee_nom} knee_slope={knee_slope}
+ rt={rt} lt={lt} ct={ct} c1={c1} c2={c2} rdc={rdc}
+ voff={voff} kdet={kdet} rdet={rdet} cdet={cdet}
n1 rfin rfout test 0 lna_model code={code}

* two tones in series from a 50 ohm source, noiseless 50 ohm load
vtone1 rf_mid 0 dc 0 ac 1 sin(0 0 {f0})
vtone2 rf_emf rf_mid dc 0 sin(0 0 {f0})
rsource rf_emf rfin 50
rload rfout 0 50 noisy=0

.control
set num_threads=1

* small-signal gain at 2.44 GHz and at both IM3 frequencies
ac lin 1 $&f0 $&f0
let s21_db = db(2*v(rfout))
echo s21_db = $&s21_db
ac lin 1 $&f_im3_low $&f_im3_low
let gain = db(2*v(rfout))
echo gain_im3_low_db = $&gain
ac lin 1 $&f_im3_high $&f_im3_high
let gain = db(2*v(rfout))
echo gain_im3_high_db = $&gain

* CW at the reference level
let emf = 2*sqrt(0.1*10^($&p_reference/10))
alter @vtone1[sin] = [ 0 $&emf $&f0 ]
tran $&max_step $&cw_stop $&settle $&max_step
let yc = v(rfout)*cos(2*pi*$&f0*time)
let ys = v(rfout)*sin(2*pi*$&f0*time)
meas tran ic integ yc from=$&settle to=$&cw_stop
meas tran is integ ys from=$&settle to=$&cw_stop
let amplitude = 2*sqrt(ic^2 + is^2)/($&cw_stop - $&settle)
let emf = 2*sqrt(0.1*10^($&p_reference/10))
echo reference_emf_v = $&emf
echo reference_amplitude_v = $&amplitude

* CW sweep across compression
set level_index = 0
repeat $&p_count
  let p = $&p_start + $level_index*$&p_step
  let emf = 2*sqrt(0.1*10^(p/10))
  alter @vtone1[sin] = [ 0 $&emf $&f0 ]
  tran $&max_step $&cw_stop $&settle $&max_step
  let yc = v(rfout)*cos(2*pi*$&f0*time)
  let ys = v(rfout)*sin(2*pi*$&f0*time)
  meas tran ic integ yc from=$&settle to=$&cw_stop
  meas tran is integ ys from=$&settle to=$&cw_stop
  let amplitude = 2*sqrt(ic^2 + is^2)/($&cw_stop - $&settle)
  let p = $&p_start + $level_index*$&p_step
  echo level_$level_index = $&p
  echo amplitude_$level_index = $&amplitude
  let next = $level_index + 1
  set level_index = "$&next"
end

* two tones at p_tone each; the window holds whole cycles of every product
let emf = 2*sqrt(0.1*10^($&p_tone/10))
alter @vtone1[sin] = [ 0 $&emf $&f_tone_low ]
alter @vtone2[sin] = [ 0 $&emf $&f_tone_high ]
tran $&max_step $&tone_stop $&settle $&max_step
let window = $&tone_stop - $&settle
let yc = v(rfout)*cos(2*pi*$&f_tone_low*time)
let ys = v(rfout)*sin(2*pi*$&f_tone_low*time)
meas tran ic integ yc from=$&settle to=$&tone_stop
meas tran is integ ys from=$&settle to=$&tone_stop
let amplitude = 2*sqrt(ic^2 + is^2)/window
echo tone_low_amplitude_v = $&amplitude
let yc = v(rfout)*cos(2*pi*$&f_tone_high*time)
let ys = v(rfout)*sin(2*pi*$&f_tone_high*time)
meas tran ic integ yc from=$&settle to=$&tone_stop
meas tran is integ ys from=$&settle to=$&tone_stop
let amplitude = 2*sqrt(ic^2 + is^2)/window
echo tone_high_amplitude_v = $&amplitude
let yc = v(rfout)*cos(2*pi*$&f_im3_low*time)
let ys = v(rfout)*sin(2*pi*$&f_im3_low*time)
meas tran ic integ yc from=$&settle to=$&tone_stop
meas tran is integ ys from=$&settle to=$&tone_stop
let amplitude = 2*sqrt(ic^2 + is^2)/window
echo im3_low_amplitude_v = $&amplitude
let yc = v(rfout)*cos(2*pi*$&f_im3_high*time)
let ys = v(rfout)*sin(2*pi*$&f_im3_high*time)
meas tran ic integ yc from=$&settle to=$&tone_stop
meas tran is integ ys from=$&settle to=$&tone_stop
let amplitude = 2*sqrt(ic^2 + is^2)/window
echo im3_high_amplitude_v = $&amplitude
echo tone_level_dbm = $&p_tone

* small-signal gain at the fit's codes
set fit_codes = ( 0 15 )
foreach setting $fit_codes
  alter n1 code = $setting
  ac lin 1 $&f0 $&f0
  let s21_db = db(2*v(rfout))
  echo s21_fit_code{$setting}_db = $&s21_db
end

* small-signal gain in low-power mode at the trim code
alter n1 code = $&trimmed_code
alter n1 low_power = 1
ac lin 1 $&f0 $&f0
let s21_db = db(2*v(rfout))
echo s21_low_power_db = $&s21_db
.endc
