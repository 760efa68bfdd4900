# ==============================================================================
# results_limits.toml : rows and corners of the results-table tests
# ==============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 0

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = 85

[[spec]]
name    = "offset"
figure  = "amp.offset_mv"
max     = 1.5
unit    = "mV"
samples = 3
corners = ["tt", "fast"]
about   = "held offset, 3 samples"

[[spec]]
name    = "span"
figure  = "amp.span_mv"
min     = 10
unit    = "mV"
about   = "trim span at 27 C and 1.2 V"

[[spec]]
name      = "sigma"
figure    = "amp.untrimmed_mv"
max       = 3
unit      = "mV"
samples   = 3
statistic = "sigma"
stretch   = true
about     = "untrimmed offset, extracted"

[[spec]]
name    = "gain"
figure  = "model.gain_db"
min     = 57
unit    = "dB"
about   = "model, gain at the worst corner"
