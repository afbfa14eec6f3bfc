# Test input: a configuration with two rows of its own
include = "tests/cases/results_limits.toml"

[[spec]]
name   = "spread"
figure = "cms.error_mv"
max    = 2
about  = "staircase error"
