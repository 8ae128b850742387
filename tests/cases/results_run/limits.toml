# Limits of the results-table test
[[corner]]
name = "tt"
vdd = 1.8

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "s21"
figure = "rf.s21_db"
min = 10
unit = "dB"
about = "S21 at 2.44 GHz, after trim"

[[spec]]
name = "core_current"
figure = "bias.core_ma"
min = 2.2
max = 2.8
unit = "mA"
about = "Core current after trim, mismatch included"
samples = 2
corners = ["tt", "ff_cold"]

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 10
unit = "mW"
about = "Supply power"
corners = ["tt"]

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
about = "Model S21 against the transistors"

[[spec]]
name = "p1db"
figure = "model.p1db_dbm"
min = -18
unit = "dBm"
about = "Input P1dB (model)"
stretch = true
