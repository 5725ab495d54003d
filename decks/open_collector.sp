* open_collector.sp    Open-collector testbench, IE = IB forced
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0, and the emitter and the base are fed
* the same current, so IC = IE - IB = 0 and VEC is the point of the output
* characteristic where IC = 0. vforce_oc holds the current in microamps. ge_oc
* drives 1 uA a volt of it into the emitter through the 0 V ammeter ve_oc, and
* gb_oc draws as much out of the base through vb_oc.
* VEC = v(e_oc), VEB = v(e_oc) - v(b_oc), IE = i(ve_oc), IB = i(vb_oc).

* device under test
xq_oc 0 b_oc e_oc {{SUBCKT}}
ve_oc es_oc e_oc dc 0
vb_oc b_oc bs_oc dc 0

* forced currents
vforce_oc nforce_oc 0 dc 0
ge_oc 0 es_oc nforce_oc 0 1e-6
gb_oc bs_oc 0 nforce_oc 0 1e-6

* The forced nodes are tied to ground through 1 TOhm, because they float while
* the other benches run and ngspice then finds the matrix singular. At 2 V the
* leak is 2 pA, 2e-8 of the lowest forced current, and the ammeters read the
* device's own currents.
rleak_e_oc es_oc 0 1e12
rleak_b_oc bs_oc 0 1e12

* One operating point a current. gmin and abstol as in the output bench.
.control
option gmin=1e-18 abstol=1e-18 reltol=1e-6
option temp={{TEMP}}
foreach ibua {{IB_UA_LIST}}
  alter vforce_oc dc = $ibua
  op
  write {{RAW}} v(e_oc) v(b_oc) i(ve_oc) i(vb_oc) v(nforce_oc) v(ntemp)
end
alter vforce_oc dc = 0
.endc
