# Rows and corners of a small configuration for the results tables
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "bank_low"
figure = "vco_band.fmin_ghz"
max = 2.28
unit = "GHz"

[[spec]]
name = "bank_high"
figure = "vco_band.fmax_ghz"
min = 2.6
unit = "GHz"

[[spec]]
name = "inband_pn"
figure = "pn_inband.l100k_dbc"
max = -112
min = -200
unit = "dBc/Hz"

[[spec]]
name = "inband_pn_stretch"
figure = "pn_inband.l100k_dbc"
max = -120
min = -200
unit = "dBc/Hz"
stretch = true

[[spec]]
name = "stability"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"
samples = 3

[[spec]]
name = "gm_r_unit"
figure = "gm_block.gm_r_unit"
min = 0.018
max = 0.022

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.0
unit = "ps"

[[spec]]
name = "fsm_bench"
figure = "fsm_bench.failures"
max = 0
