* A known plain SGP card, written as a test input for the tests of flow step 6: the Gummel bench
* is run on it (a second simulation), and step 6 must give this IKF and NKF back within 2%. IS, VAR,
* BF, ISE and NE are of the order of the smaller kit device's, with ngspice's default NKF of 0.5,
* but the card is not any device's model. No resistances are given, so the internal and terminal
* VEB are equal. VAR = 1.35 V puts q1 near 9 at the top of the sweep.
.model known_nkf0p5_model pnp level=1 nf=1 tnom=25
+ is=5.0e-19 var=1.35
+ bf=32 ise=2.5e-17 ne=1.5
+ ikf=1.0e-4 nkf=0.5
.subckt known_nkf0p5 c b e
q1 c b e c known_nkf0p5_model
.ends known_nkf0p5
