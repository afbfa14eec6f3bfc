# Test input: the included rows
[[spec]]
name   = "gain64"
figure = "gain.error64_pct"
max    = 4
about  = "column gain at 64"

[models]
no_liberty = "its [[spec]] rows judge benches, not Liberty"
