* gummel.sp    Gummel testbench, common collector
*-------------------------------------------------------------------------------
* The collector is the substrate at node 0 with no ammeter, so IC is taken as
* IE - IB from the emitter and base sources. VB = 0 gives the forward curve
* (VCB = 0) and VB = -0.5 V the saturation curve (VCB = +0.5 V). The saturation
* curve starts lower, at VE = -0.8 V as the reference flow measures it, because
* flow step 7 reads its leakage region below VEB = 0.6 V.

* device under test
xq_gum 0 b_gum e_gum {{SUBCKT}}
vb_gum b_gum 0 dc 0
ve_gum e_gum 0 dc 0

* Sweeps, two dc plots a temperature. gmin and abstol are each under 0.1% of
* the smallest current used, 1.18e-15 A, the small device's IC at VEB = 0.20 V
* and 25 C in the tt section (run 75a2c0af); gmin across 0.2 V carries 2e-19 A.
.control
option gmin=1e-18 abstol=1e-18 reltol=1e-6
foreach t {{TEMPS}}
  option temp=$t

  * forward, VCB = 0
  alter vb_gum dc = 0
  dc ve_gum {{VE_FORWARD}}
  write {{RAW}} v(e_gum) v(b_gum) i(ve_gum) i(vb_gum) v(ntemp)

  * saturation, VCB = +0.5 V
  alter vb_gum dc = -0.5
  dc ve_gum {{VE_SATURATION}}
  write {{RAW}} v(e_gum) v(b_gum) i(ve_gum) i(vb_gum) v(ntemp)
end
alter vb_gum dc = 0
.endc
