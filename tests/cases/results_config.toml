# ==============================================================================
# results_config.toml : configuration of the results-table tests
# ==============================================================================

include = "tests/cases/results_limits.toml"

[[spec]]
name    = "failures"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
about   = "register bench, failed checks"

[[spec]]
name    = "settle"
figure  = "settle.time_ns"
min     = 1
max     = 5
unit    = "ns"
corners = ["tt"]
about   = "settling time, schematic"
