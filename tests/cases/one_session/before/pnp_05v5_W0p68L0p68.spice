.model sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ cje=6.0877556e-16
+ vje=7.4875562e-1
+ mje=2.9998854e-1
+ cjc=6.2189527e-15
+ vjc=5.5208482e-1
+ mjc=2.3999787e-1
+ is=5.2475442e-19
+ var=1.3437935e0
+ vaf=2.3639764e2
+ bf=3.2547921e1
+ ise=2.3940238e-17
+ ne=1.5069049e0
+ ikf=1.0603488e-4
+ nkf=4.7869873e-1
+ br=9.8108431e-4
+ fc=0.5 cjs=0
.subckt sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp c b e mult=1
q1 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp_model
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp
