# ==============================================================================
# small.toml  Test case: one project row beside the locked ones
# ==============================================================================
include = "signoff/small.limits.toml"

[[bench]]
name = "psrr"
deck = "deck.sp"

[[spec]]
name    = "accuracy_corners"
figure  = "trim.vref_trimmed_mv"
min     = 598
max     = 602
samples = 2
unit    = "mV"
about   = "after trim: every sample, largest |error| shown"
