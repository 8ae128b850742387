* RF test plan

* band edges and carrier
.param f_lo=2.40g f_hi=2.48g f0=2.44g

* production test level and two-tone offset
.param p_test_dbm=-25 tone_offset=10meg

* small-signal sweep, wide enough for Rollett K
.param f_start=0.1g f_stop=10g

* stability sweep above it, 100 MHz steps
.param f_high=30g high_points=201
.csparam f_lo={f_lo} f_hi={f_hi} f0={f0} f_start={f_start} f_stop={f_stop}
.csparam f_high={f_high} high_points={high_points}
