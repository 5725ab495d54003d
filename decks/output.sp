* output.sp    Output testbench, IB forced, VEC swept
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0 with no ammeter. The forced base
* current is set in microamps on vforce, and gbase draws 1 uA a volt of it out
* of the base through the 0 V ammeter vbase, so every plot carries the forced
* value as v(nforce) and the read one as i(vbase). IE = -i(ve), IC = IE - IB.

* models
{{MODELS}}

* Options. gmin and abstol are each under 0.1% of the lowest forced base
* current, 10 nA. gmin across the collector junction at VEC = 5 V carries
* about 4e-18 A.
.options gmin=1e-18 abstol=1e-18 reltol=1e-6
.option seed={{SEED}}
.temp {{TEMP}}

* temperature read back into every plot
btemp ntemp 0 v=temper
rtemp ntemp 0 1

* device under test
xq1 0 b e {{SUBCKT}}
ve    e 0 dc 0
vbase b bs dc 0

* forced base current
vforce nforce 0 dc 0
gbase  bs 0 nforce 0 1e-6

* sweeps, one dc plot a base current
.control
set filetype=ascii
set appendwrite
foreach ibua {{IB_UA_LIST}}
  alter vforce dc = $ibua
  dc ve {{VE_SWEEP}}
  write {{RAW}}
end
.endc
.end
