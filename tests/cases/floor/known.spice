* A known plain SGP card, written as a test input for the floor (architecture section 5b): its
* benches are run by ngspice and stand in for the kit's, so that the card itself is a floor of
* zero error (a second simulation). The DC parameters are those of known_r.spice of the
* resistances' cases; the junction capacitances are there only because every session runs the
* C(V) bench, whose reader refuses a capacitance of zero. The card is not any device's model.
.model known_floor_model pnp level=1 nf=1 tnom=25
+ is=5.0e-19 var=1.35 vaf=240
+ bf=32 ise=2.4e-17 ne=1.5
+ ikf=1.0e-4 nkf=0.48 br=1.0e-3
+ re=150 rc=400 rb=500 rbm=60 irb=2.0e-5
+ cje=6e-16 vje=0.75 mje=0.3 cjc=6e-15 vjc=0.55 mjc=0.24 fc=0.5
.subckt known_floor c b e
q1 c b e c known_floor_model
.ends known_floor
