* A known plain SGP card, written as a test input for flow steps 8 to 10 and for the card
* equations of sgp.rs: the Gummel and output benches are run on it (a second simulation). The DC
* parameters are of the order of the smaller kit device's card at tt, but the card is not any
* device's model. IRB = 20 uA lies inside the base currents of the Gummel's top (VEB 0.85 to
* 1.2 V), so that RB, RBM and IRB are all decided there.
.model known_r_model pnp level=1 nf=1 tnom=25
+ is=5.0e-19 var=1.35 vaf=240
+ bf=32 ise=2.4e-17 ne=1.5
+ ikf=1.0e-4 nkf=0.48 br=1.0e-3
+ re=150 rc=400 rb=500 rbm=60 irb=2.0e-5
.subckt known_r c b e
q1 c b e c known_r_model
.ends known_r
