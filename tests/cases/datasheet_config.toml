# =============================================================================
# datasheet_config.toml  Two-corner configuration of the datasheet tests
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27
params  = {vddl = 1.2}

[[corner]]
name    = "hot"
process = "ss"
vdd     = 2.375
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vddl = 1.08}

[[spec]]
name   = "gain"
figure = "sp.s21_min_db"
min    = 12
unit   = "dB"
about  = "lowest S21 across 12 to 24 GHz, 50 ohm || 50 fF load"

[[spec]]
name   = "input_match"
figure = "sp.s11_max_db"
max    = -6
unit   = "dB"
about  = "highest S11 across 12 to 24 GHz"

[[spec]]
name   = "noise_figure"
figure = "nf.nf_max_db"
max    = 5
unit   = "dB"
about  = "highest noise figure across 12 to 24 GHz"

[[spec]]
name   = "wake_up"
figure = "wake.wake_ns"
max    = 100
unit   = "ns"
about  = "enable to settled gain"

[[spec]]
name   = "startup_stage1"
figure = "startup.istage1_ma"
min    = 2.4
max    = 3.6
unit   = "mA"
at     = {temp = [-40, 85]}
about  = "input-stage current after a supply ramp"

[[spec]]
name    = "supply_power"
figure  = "power.pdc_mw"
max     = 40
unit    = "mW"
corners = ["tt"]
about   = "supply power"

[[spec]]
name   = "iip3"
figure = "model.iip3_dbm"
min    = -12
unit   = "dBm"
about  = "IIP3 at 18 GHz on the model"

[[spec]]
name   = "model_agreement"
figure = "model.gain_error_db"
max    = 0.7
unit   = "dB"
about  = "model gain against the transistors' S21"

[[spec]]
name    = "gain_mismatch"
figure  = "sp.s21_min_db"
min     = 12
unit    = "dB"
samples = 3
about   = "lowest S21 over mismatch samples"

[[spec]]
name   = "stability_k"
figure = "sp.k_min"
min    = 1
about  = "lowest Rollett K"

[[spec]]
name   = "stability_b"
figure = "sp.b_min"
min    = 0
about  = "lowest B1"

[[spec]]
name    = "noise_figure_typical"
figure  = "nf.nf_max_db"
max     = 4
unit    = "dB"
corners = ["tt"]
stretch = true
about   = "highest noise figure at typical"

[[spec]]
name    = "timer_bench"
figure  = "timer.failures"
max     = 0
corners = ["tt"]
about   = "timer bench failures"

[[spec]]
name    = "timer_route"
figure  = "flow.route_violations"
max     = 0
corners = ["tt"]
about   = "detailed-route violations"

[[spec]]
name    = "gain_flatness"
figure  = "sp.flatness_db"
max     = 1.5
unit    = "dB"
stretch = true
about   = "highest minus lowest S21"

[[spec]]
name   = "gain_low"
figure = "sp_low.s21_min_db"
min    = 2
unit   = "dB"
about  = "lowest low-gain S21 across 12 to 24 GHz"

[[spec]]
name   = "input_match_low"
figure = "sp_low.s11_max_db"
max    = -6
unit   = "dB"
about  = "highest low-gain S11 across 12 to 24 GHz"

[[spec]]
name   = "stability_k_low"
figure = "sp_low.k_min"
min    = 1
about  = "lowest low-gain Rollett K"

[[spec]]
name   = "stability_b_low"
figure = "sp_low.b_min"
min    = 0
about  = "lowest low-gain B1"

[[spec]]
name   = "noise_figure_low"
figure = "nf.nf_max_db"
max    = 10
unit   = "dB"
at     = {gain_lo_on = "1"}
about  = "highest low-gain noise figure across 12 to 24 GHz"

[[spec]]
name    = "supply_power_low"
figure  = "power.pdc_mw"
max     = 40
unit    = "mW"
corners = ["tt"]
at      = {gain_lo_on = "1"}
about   = "supply power in low gain"

[[spec]]
name    = "gain_step_mismatch"
figure  = "sp_low.gain_step_db"
stretch = true
unit    = "dB"
samples = 3
corners = ["tt"]
about   = "gain step over mismatch samples, printed only"
