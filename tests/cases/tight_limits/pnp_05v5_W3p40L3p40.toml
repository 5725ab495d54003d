# A test input: the configuration beside the tight limits holds the forward
# Gummel rows at the specification's 5%, so only the C(V) figures miss.
[[spec]]
name = "ic_err"
figure = "playback.ic_err_pct"
max = 5
unit = "%"

[[spec]]
name = "ib_err"
figure = "playback.ib_err_pct"
max = 5
unit = "%"

[[spec]]
name = "beta_err"
figure = "playback.beta_err_pct"
max = 5
unit = "%"
