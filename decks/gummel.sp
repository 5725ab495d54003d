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

* Sweeps, a forward dc plot a temperature and then the saturation plot at
* 25 C, the one temperature where the saturation curve is fitted and played
* back. The fit and the playback use only the points where the kit's IC >=
* 100 pA, at every temperature, and gmin and abstol are each under 0.1% of the
* smallest current used there: IB at the first such point, 5.9e-12 A at least
* over both devices, nine sections and nine temperatures (125 C). gmin across
* 1.2 V carries 1.2e-18 A. Below the window the kit's IC at -40 C falls under
* abstol and is never read.
.control
option gmin=1e-18 abstol=1e-18 reltol=1e-6

* forward, VCB = 0
alter vb_gum dc = 0
foreach t {{TEMPS}}
  option temp=$t
  dc ve_gum {{VE_FORWARD}}
  write {{RAW}} v(e_gum) v(b_gum) i(ve_gum) i(vb_gum) v(ntemp)
end

* saturation, VCB = +0.5 V
alter vb_gum dc = -0.5
option temp={{NOMINAL}}
dc ve_gum {{VE_SATURATION}}
write {{RAW}} v(e_gum) v(b_gum) i(ve_gum) i(vb_gum) v(ntemp)
alter vb_gum dc = 0
.endc
