# Configuration of the results-table test
[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"

[[spec]]
name = "power_down"
figure = "whole.off_current_ua"
max = 1
unit = "uA"
about = "Supply current with EN low"

[[spec]]
name = "wake_up"
figure = "whole.wake_up_us"
max = 2
unit = "us"
about = "Wake-up from EN rising"

[[spec]]
name = "model_lp_s21"
figure = "model.lp_s21_error_db"
max = 0.5
unit = "dB"
about = "Model S21 in low-power mode against the transistors"
