bias operating points, amplifier then slice test mode, full and low power
.include cells/lna_top.spice
.include benches/fixture.spice
.include benches/rf_plan.spice

* amplifier mode at the trimmed code
.param code=8 en=1 test_en=0 test_sel=0 tramp=1n

* untrimmed reference and full scale
.param mid_code=8 full_code=15
.csparam trim_code={code} mid_code={mid_code} full_code={full_code}

* RF ports terminated
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1

* device probes, one finger of each in an extracted core
set m1_probe = @m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8
set ms_probe = @m.xlna.xcore.xms.msky130_fd_pr__nfet_01v8
set mr_probe = @m.xlna.xcore.xmr.msky130_fd_pr__nfet_01v8
set msc_probe = @m.xlna.xcore.xmsc.msky130_fd_pr__nfet_01v8

* steered slice current, summed over the fingers of an extracted multiplexer
set steer_current = "@m.xlna.xmux.xsteer.msky130_fd_pr__pfet_01v8[id]"

* core and headroom at the trimmed code
op
let icore = -i(vsupply)
echo core_trim = $&icore
let margin = 1000 * ({$m1_probe}[vds] - {$m1_probe}[vdsat])
echo m1_margin_trim_mv = $&margin
let margin = 1000 * ({$ms_probe}[vds] - {$ms_probe}[vdsat])
echo ms_margin_trim_mv = $&margin
let margin = 1000 * ({$mr_probe}[vds] - {$mr_probe}[vdsat])
echo mr_margin_trim_mv = $&margin
let margin = 1000 * ({$msc_probe}[vds] - {$msc_probe}[vdsat])
echo msc_margin_trim_mv = $&margin

* headroom at full scale
let setting = full_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
op
let margin = 1000 * ({$m1_probe}[vds] - {$m1_probe}[vdsat])
echo m1_margin_amp_mv = $&margin
let margin = 1000 * ({$ms_probe}[vds] - {$ms_probe}[vdsat])
echo ms_margin_amp_mv = $&margin
let margin = 1000 * ({$mr_probe}[vds] - {$mr_probe}[vdsat])
echo mr_margin_amp_mv = $&margin
let margin = 1000 * ({$msc_probe}[vds] - {$msc_probe}[vdsat])
echo msc_margin_amp_mv = $&margin

* core, VDDA and the steered slice at mid-scale
let setting = mid_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
op
let icore = -i(vsupply)
echo core_mid = $&icore
let ianalog = -i(vsupplya)
echo vdda_mid = $&ianalog
let islice = {$steer_current}
echo slice_amp_mid = $&islice

* slice test mode at the trimmed code, TEST forced to 0.9 V as the tester does
alter vtest_en dc = logic_high
alter vtest_sel dc = logic_high
alter rforce = slice_force
let setting = trim_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
op
let islice = -i(vforce)
echo slice_trim = $&islice

* headroom at full scale in slice mode
let setting = full_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
op
let margin = 1000 * ({$m1_probe}[vds] - {$m1_probe}[vdsat])
echo m1_margin_slice_mv = $&margin
let margin = 1000 * ({$ms_probe}[vds] - {$ms_probe}[vdsat])
echo ms_margin_slice_mv = $&margin
let margin = 1000 * ({$mr_probe}[vds] - {$mr_probe}[vdsat])
echo mr_margin_slice_mv = $&margin
let margin = 1000 * ({$msc_probe}[vds] - {$msc_probe}[vdsat])
echo msc_margin_slice_mv = $&margin

* low-power mode: headroom at full scale in slice mode
alter vlow_power dc = logic_high
op
let margin = 1000 * ({$m1_probe}[vds] - {$m1_probe}[vdsat])
echo lp_m1_margin_slice_mv = $&margin
let margin = 1000 * ({$ms_probe}[vds] - {$ms_probe}[vdsat])
echo lp_ms_margin_slice_mv = $&margin
let margin = 1000 * ({$mr_probe}[vds] - {$mr_probe}[vdsat])
echo lp_mr_margin_slice_mv = $&margin
let margin = 1000 * ({$msc_probe}[vds] - {$msc_probe}[vdsat])
echo lp_msc_margin_slice_mv = $&margin

* low-power slice at the trimmed code
let setting = trim_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
op
let islice = -i(vforce)
echo lp_slice_trim = $&islice

* low-power amplifier mode at the trimmed code
alter vtest_en dc = 0
alter vtest_sel dc = 0
alter rforce = 1e12
op
let icore = -i(vsupply)
echo lp_core_trim = $&icore

* low-power headroom at full scale
let setting = full_code
alter vtrim0 dc = logic_high * (setting - 2*floor(setting/2))
alter vtrim1 dc = logic_high * (floor(setting/2) - 2*floor(setting/4))
alter vtrim2 dc = logic_high * (floor(setting/4) - 2*floor(setting/8))
alter vtrim3 dc = logic_high * floor(setting/8)
op
let margin = 1000 * ({$m1_probe}[vds] - {$m1_probe}[vdsat])
echo lp_m1_margin_amp_mv = $&margin
let margin = 1000 * ({$ms_probe}[vds] - {$ms_probe}[vdsat])
echo lp_ms_margin_amp_mv = $&margin
let margin = 1000 * ({$mr_probe}[vds] - {$mr_probe}[vdsat])
echo lp_mr_margin_amp_mv = $&margin
let margin = 1000 * ({$msc_probe}[vds] - {$msc_probe}[vdsat])
echo lp_msc_margin_amp_mv = $&margin
.endc
.end
