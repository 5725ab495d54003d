* output.sp    Output testbench, IB forced, VEC swept
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0 with no ammeter. The forced base
* current is set in microamps on vforce_out, and gb_out draws 1 uA a volt of it
* out of the base through the 0 V ammeter vb_out, so every plot carries the
* forced value as v(nforce_out) and the read one as i(vb_out).
* IE = -i(ve_out), IC = IE - IB.

* device under test
xq_out 0 b_out e_out {{SUBCKT}}
ve_out e_out 0 dc 0
vb_out b_out bs_out dc 0

* forced base current
vforce_out nforce_out 0 dc 0
gb_out     bs_out 0 nforce_out 0 1e-6

* Sweeps, one dc plot a base current. gmin and abstol are each under 0.1% of
* the lowest forced base current, 10 nA. gmin across the collector junction at
* VEC = 5 V carries about 4e-18 A.
.control
option gmin=1e-18 abstol=1e-18 reltol=1e-6
option temp={{TEMP}}
foreach ibua {{IB_UA_LIST}}
  alter vforce_out dc = $ibua
  dc ve_out {{VE_SWEEP}}
  write {{RAW}} v(e_out) v(b_out) i(vb_out) i(ve_out) v(nforce_out) v(ntemp)
end
alter vforce_out dc = 0
.endc
