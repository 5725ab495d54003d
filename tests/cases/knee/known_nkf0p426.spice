* A known plain SGP card, written as a test input for the tests of flow step 6: the Gummel bench
* is run on it (a second simulation), and step 6 must give this IKF and NKF back within 2%. IS, VAR,
* BF, ISE and NE are of the order of the larger kit device's, and NKF is 0.426, but the card is not
* any device's model. No resistances are given, so the internal and terminal VEB are equal.
.model known_nkf0p426_model pnp level=1 nf=1 tnom=25
+ is=3.0e-18 var=3.8
+ bf=19 ise=5.0e-16 ne=1.64
+ ikf=4.0e-4 nkf=0.426
.subckt known_nkf0p426 c b e
q1 c b e c known_nkf0p426_model
.ends known_nkf0p426
