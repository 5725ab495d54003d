* Gummel-Poon (SGP) card of sky130_fd_pr__pnp_05v5_W0p68L0p68 at the kit section tt, written by gauge-sgp.
* Generated file: made by `gauge-sgp fit`; do not edit.
* kit: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (SHA-256 c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b)
* ngspice: ** ngspice-45 : Circuit level simulation program
* gauge-sgp 0.1.0 commit 6bc3b686df548ecbf4b3dc6a3e9cb4bba6ab961c
* run id: 14eacc8af2bfacd14ce4c2a267b0128fd2a23dc9d2a56113a0b6b027e8e51f5f
* temperature range played back: 25 C only (flow steps 11 to 14, temperature, are not built yet)
* played back: C(V) CBE at VEB -0.975..0.375 V, VCB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C
* played back: C(V) CBC at VCB -0.975..0.375 V, VEB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C
* played back: forward Gummel (VCB = 0) on the 5 mV offsets of the fit grid, VEB 0.205..1.195 V, where the kit's IC >= 100 pA: IC and IB at equal VEB, beta(IC) at equal IC, 25 C
* played back: saturation Gummel (VCB = +0.5 V) at VEB -0.295..1.695 V (the 5 mV offsets): IB at every point, IC = IE - IB where abs(IC) >= abs(IB), IE where abs(IE) >= abs(IB), 25 C
* played back: Early IC at VEB = 0.65, 0.75, 0.85 V, VCB 0..-4 V, 25 C
* played back: output at IB = 30, 300, 3000 nA, VEC 0.2..5 V: IC where abs(IC) >= abs(IB), IE where abs(IC) < abs(IB), 25 C
* Every parameter below comes from the flow step named in the report beside this card;
* parameters not written keep ngspice's defaults.
* Flow steps 2 to 10 are built (junction capacitances, IS and VAR with NF = 1, BF, ISE and NE, VAF, IKF and NKF, BR, RE, RC, RB, RBM and IRB).
* A netlist uses this card by naming the subcircuit sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp in its instances: including
* the file alone leaves instances of sky130_fd_pr__pnp_05v5_W0p68L0p68 on the kit's model.
* The subcircuit ties the substrate to c, as the kit's does, and takes mult as the kit's does
* (the kit uses it for mismatch only, so it does not scale the device here either).
.model sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ cje=6.0877556e-16
+ vje=7.4875562e-1
+ mje=2.9998854e-1
+ cjc=6.2189527e-15
+ vjc=5.5208482e-1
+ mjc=2.3999787e-1
+ is=5.2475442e-19
+ var=1.3437935e0
+ vaf=2.3639765e2
+ bf=3.2547922e1
+ ise=2.3940230e-17
+ ne=1.5069049e0
+ ikf=1.0589229e-4
+ nkf=4.7828503e-1
+ br=9.8108431e-4
+ re=2.2375849e2
+ rc=6.9343918e2
+ rb=3.5590200e4
+ rbm=2.7174034e2
+ irb=1.0000000e-9
+ fc=0.5 cjs=0
.subckt sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp c b e mult=1
q1 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp_model
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp
