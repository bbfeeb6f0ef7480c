# =============================================================================
# datasheet_diff_config.toml  Two-corner differential configuration of the tests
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
figure = "sp.s_ds21_min_db"
min    = 12
unit   = "dB"
about  = "lowest S_ds21 across 12 to 24 GHz, each output 50 ohm || 50 fF"

[[spec]]
name    = "gain_mismatch"
figure  = "sp.s_ds21_min_db"
min     = 12
unit    = "dB"
samples = 3
corners = ["tt"]
about   = "lowest S_ds21 over mismatch samples"

[[spec]]
name   = "amplitude_imbalance"
figure = "sp.amplitude_imbalance_db"
max    = 1
unit   = "dB"
about  = "largest amplitude imbalance across 12 to 24 GHz"

[[spec]]
name   = "phase_imbalance"
figure = "sp.phase_imbalance_deg"
max    = 10
unit   = "deg"
about  = "largest phase imbalance across 12 to 24 GHz"

[[spec]]
name   = "input_match"
figure = "sp.s11_max_db"
max    = -6
unit   = "dB"
about  = "highest S11 across 12 to 24 GHz"

[[spec]]
name   = "stability_k"
figure = "sp.k_min"
min    = 1
about  = "lowest Rollett K of the mixed-mode two-port"

[[spec]]
name   = "stability_b"
figure = "sp.b_min"
min    = 0
about  = "lowest B1 of the mixed-mode two-port"

[[spec]]
name   = "noise_figure"
figure = "nf.nf_max_db"
max    = 5
unit   = "dB"
about  = "highest noise figure to the differential output"

[[spec]]
name   = "startup_stage2p"
figure = "startup.istage2p_ma"
min    = 3.6
max    = 5.4
unit   = "mA"
at     = {temp = [-40, 85]}
about  = "current of the balun's p side after a supply ramp"

[[spec]]
name    = "supply_power"
figure  = "power.pdc_mw"
max     = 40
unit    = "mW"
corners = ["tt"]
about   = "supply power"

[[spec]]
name   = "wake_up"
figure = "wake.wake_ns"
max    = 100
unit   = "ns"
about  = "enable to settled differential gain"

[[spec]]
name   = "wake_settled"
figure = "wake.settled_db"
max    = 0.1
unit   = "dB"
about  = "settled gain drift after enable"

[[spec]]
name   = "gain_low"
figure = "sp_low.s_ds21_min_db"
min    = 2
unit   = "dB"
about  = "lowest low-gain S_ds21 across 12 to 24 GHz"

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
about  = "lowest low-gain Rollett K of the mixed-mode two-port"

[[spec]]
name   = "stability_b_low"
figure = "sp_low.b_min"
min    = 0
about  = "lowest low-gain B1 of the mixed-mode two-port"
