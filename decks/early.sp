* early.sp    Early testbench, VEB held, VCB swept reverse
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0 with no ammeter. ve_ear is stacked
* on the base node, so VE = VB + VEB exactly while VB runs 0..+4 V (VCB 0..-4 V).
* IE = -i(ve_ear), IB = i(vb_ear) - i(ve_ear) by KCL at the base node, and
* IC = IE - IB.

* device under test
xq_ear 0 b_ear e_ear {{SUBCKT}}
vb_ear b_ear 0 dc 0
ve_ear e_ear b_ear dc 0

* Sweeps, one dc plot a VEB. gmin and abstol are each under 0.1% of the
* smallest current used, 0.35 nA, the small device's IB at VEB = 0.60 V in the
* tt section. gmin across the collector junction at VCB = -4 V carries 4e-18 A.
.control
option gmin=1e-18 abstol=1e-18 reltol=1e-6
option temp={{TEMP}}
foreach veb {{VEB_LIST}}
  alter ve_ear dc = $veb
  dc vb_ear {{VB_SWEEP}}
  write {{RAW}} v(b_ear) v(e_ear) i(vb_ear) i(ve_ear) v(ntemp)
end
alter ve_ear dc = 0
.endc
