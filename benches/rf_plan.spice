* RF test plan
* band edges, carrier, production test level and the two-tone offset
.param f_lo=2.40g f_hi=2.48g f0=2.44g p_test_dbm=-25 tone_offset=10meg
