* Gummel-Poon (SGP) card of sky130_fd_pr__pnp_05v5_W3p40L3p40 at the kit section tt, written by gauge-sgp.
* Generated file: made by `gauge-sgp fit`; do not edit.
* kit: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (SHA-256 c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b)
* ngspice: ** ngspice-45 : Circuit level simulation program
* gauge-sgp 0.1.0 commit 4cc7a27fd21c615652f347b97f57caf9806a8d64
* run id: 167eb09bfcc07adfb8fd720c38d5e27d45dc1986782282ec94ef95dd72c577c0
* temperature range played back: VEB at IE = 10 uA at -40 -20 0 25 50 75 100 125 150 C, every other figure at 25 C. Points above 125 C (the flow's 150 C) extrapolate the kit's models.
* played back: C(V) CBE at VEB -0.975..0.375 V, VCB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C
* played back: C(V) CBC at VCB -0.975..0.375 V, VEB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C
* played back: forward Gummel (VCB = 0) on the 5 mV offsets of the fit grid, VEB 0.205..1.195 V, where the kit's IC >= 100 pA: IC and IB at equal VEB, beta(IC) at equal IC, 25 C
* played back: saturation Gummel (VCB = +0.5 V) at VEB -0.295..1.695 V (the 5 mV offsets): IB at every point, IC = IE - IB where abs(IC) >= abs(IB), IE where abs(IE) >= abs(IB), 25 C
* played back: Early IC at VEB = 0.65, 0.75, 0.85 V, VCB 0..-4 V, 25 C
* played back: output at IB = 30, 300, 3000 nA, VEC 0.2..5 V: IC where abs(IC) >= abs(IB), IE where abs(IC) < abs(IB), 25 C
* Every parameter below comes from the flow step named in the report beside this card;
* parameters not written keep ngspice's defaults.
* Flow steps 2 to 10 and 12 to 14 are built (junction capacitances, IS and VAR with NF = 1, BF, ISE and NE, VAF, IKF and NKF, BR, RE, RC, RB, RBM and IRB; EG and XTI, XTB, TIKF1 and TIKF2 with TLEV = 0). Step 11, the temperature correction of the benches, is not built.
* A netlist uses this card by naming the subcircuit sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp in its instances: including
* the file alone leaves instances of sky130_fd_pr__pnp_05v5_W3p40L3p40 on the kit's model.
* The subcircuit ties the substrate to c, as the kit's does, and takes mult as the kit's does
* (the kit uses it for mismatch only, so it does not scale the device here either).
.model sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ cje=9.9034652e-15
+ vje=7.4877633e-1
+ mje=2.9999480e-1
+ cjc=1.4403440e-14
+ vjc=5.5207252e-1
+ mjc=2.3999431e-1
+ is=3.2038597e-18
+ var=3.7612320e0
+ bf=1.8713839e1
+ ise=4.7285150e-16
+ ne=1.6361745e0
+ vaf=1.1425488e2
+ ikf=4.1994217e-4
+ nkf=4.2664550e-1
+ br=3.4697644e-3
+ re=5.6640250e0
+ rc=9.9791134e1
+ rb=7.4899961e1
+ rbm=2.4904862e1
+ irb=1.6375497e-4
+ eg=1.1201281e0
+ xti=5.1532750e0
+ xtb=1.6668149e0
+ tikf1=-2.4356251e-3
+ tikf2=2.1986225e-7
+ fc=0.5 cjs=0
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp c b e mult=1
q1 c b e c sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp
