* A known plain SGP card, written as a test input for sgp::at_temp and flow steps 12 to 14: the
* Gummel bench is run on it at the flow's nine temperatures (a second simulation). The DC values
* are of the order of the larger kit device's and the temperature coefficients are not the kit's
* (EG 1.125, XTI 5, XTB 1.692, TIKF1 -2.456e-3), so the card is not any device's model. IKF falls
* to 0.75 of itself at 150 C and rises to 1.23 times at -40 C.
.model known_t_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ is=3.0e-18 var=3.8 vaf=120
+ bf=19 ise=5.0e-16 ne=1.64 br=3.0e-3
+ ikf=4.0e-4 nkf=0.45
+ re=6 rc=120 rb=80 rbm=20 irb=1.5e-4
+ eg=1.17 xti=2.4 xtb=0.8 tikf1=-3.0e-3 tikf2=8.0e-6
.subckt known_t c b e
q1 c b e c known_t_model
.ends known_t
