* early.sp    Early testbench, VEB held, VCB swept reverse
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0 with no ammeter. ve is stacked on
* the base node, so VE = VB + VEB exactly while VB runs 0..+4 V (VCB 0..-4 V).
* IE = -i(ve), IB = i(vb) - i(ve) by KCL at the base node, IC = IE - IB.

* models
{{MODELS}}

* Options. gmin and abstol are each under 0.1% of the smallest current used,
* 0.35 nA, the small device's IB at VEB = 0.60 V in the tt section. gmin
* across the collector junction at VCB = -4 V carries 4e-18 A.
.options gmin=1e-18 abstol=1e-18 reltol=1e-6
.option seed={{SEED}}
.temp {{TEMP}}

* temperature read back into every plot
btemp ntemp 0 v=temper
rtemp ntemp 0 1

* device under test
xq1 0 b e {{SUBCKT}}
vb  b 0 dc 0
ve  e b dc 0.6

* sweeps, one dc plot a VEB
.control
set filetype=ascii
set appendwrite
foreach veb {{VEB_LIST}}
  alter ve dc = $veb
  dc vb {{VB_SWEEP}}
  write {{RAW}}
end
.endc
.end
