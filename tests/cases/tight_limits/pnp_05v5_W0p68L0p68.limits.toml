# A test input, not the specification: bounds of 0.001% that the tt cards' C(V) playback misses
# (tests/cli.rs uses them to drive the miss path: no card, a MISS line, a rejected card, exit 1).
[[spec]]
name = "cbe_err"
figure = "playback.cbe_err_pct"
max = 0.001
unit = "%"

[[spec]]
name = "cbc_err"
figure = "playback.cbc_err_pct"
max = 0.001
unit = "%"
