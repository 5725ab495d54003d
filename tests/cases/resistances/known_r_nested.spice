* A known plain SGP card, written as a test input for flow step 10's nested form: the
* open-collector, output and Gummel benches are run on it (a second simulation). It is
* known_r.spice with RBM = RB and no IRB, so that ngspice's base resistance is RB at every
* current. The card is not any device's model.
.model known_r_nested_model pnp level=1 nf=1 tnom=25
+ is=5.0e-19 var=1.35 vaf=240
+ bf=32 ise=2.4e-17 ne=1.5
+ ikf=1.0e-4 nkf=0.48 br=1.0e-3
+ re=150 rc=400 rb=500 rbm=500
.subckt known_r_nested c b e
q1 c b e c known_r_nested_model
.ends known_r_nested
