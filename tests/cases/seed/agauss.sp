* agauss.sp    Random resistor drawn from ngspice's seed
*-------------------------------------------------------------------------------
.option seed={{SEED}}
.param rval = agauss(1000, 100, 1)

r1 a 0 {rval}
v1 a 0 dc 1

.control
set filetype=ascii
op
write {{RAW}}
.endc
.end
