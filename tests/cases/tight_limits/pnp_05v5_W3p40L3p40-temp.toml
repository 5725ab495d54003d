# A test input: the temperature row at the specification's 1 mV, so that only the
# C(V) figures of the tight limits miss.
[[spec]]
name = "vbe_err"
figure = "vbe_t.vbe_err_mv"
max = 1
unit = "mV"
