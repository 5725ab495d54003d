.model sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ cje=9.9034652e-15
+ vje=7.4877633e-1
+ mje=2.9999480e-1
+ cjc=1.4403440e-14
+ vjc=5.5207253e-1
+ mjc=2.3999432e-1
+ is=3.2038597e-18
+ var=3.7612321e0
+ vaf=1.1425488e2
+ bf=1.8713839e1
+ ise=4.7285146e-16
+ ne=1.6361745e0
+ ikf=4.2371658e-4
+ nkf=4.2825317e-1
+ br=3.4697644e-3
+ fc=0.5 cjs=0
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp c b e mult=1
q1 c b e c sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp
