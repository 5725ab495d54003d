* vbe_t.sp    VBE(T) testbench, IE forced, VB = VC = 0
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0. ie_vbt forces the emitter current
* through the 0 V ammeter ve_vbt, so IE = i(ve_vbt) and VEB = v(e_vbt), the base
* sitting at 0 V through vb_vbt, which reads IB = i(vb_vbt).

* device under test
xq_vbt 0 b_vbt e_vbt {{SUBCKT}}
vb_vbt b_vbt 0 dc 0
ve_vbt es_vbt e_vbt dc 0
ie_vbt 0 es_vbt dc {{IE}}

* One operating point a temperature. gmin and abstol are each under 0.1% of the
* smallest current, the base current at IE = 10 uA (0.3 uA and more).
.control
option gmin=1e-18 abstol=1e-18 reltol=1e-6
foreach t {{TEMPS}}
  option temp=$t
  op
  write {{RAW}} v(e_vbt) v(b_vbt) i(ve_vbt) i(vb_vbt) v(ntemp)
end
.endc
