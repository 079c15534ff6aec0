# ==============================================================================
# small.limits.toml  Test case: two corners and two locked rows
# ==============================================================================
kind = "models"
kit  = "nokit"

[[corner]]
name    = "tt_27c_1v20"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_m40c_1v08"
process = "ss"
vdd     = 1.08
temp    = -40

[[spec]]
name   = "wake_pd"
figure = "wake.pd_us"
max    = 25
unit   = "us"
about  = "after PD falls, VREF within 0.5% of its final value"

[[spec]]
name    = "spread"
figure  = "trim.vref_untrimmed_mv"
samples = 3
statistic = "sigma"
stretch = true
unit    = "mV"
about   = "before trim: mismatch sigma, reported"
