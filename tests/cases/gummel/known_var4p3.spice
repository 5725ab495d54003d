* A known plain SGP card, written as a test input for the tests of flow steps 3 and 4: the Gummel
* bench is run on it (a second simulation), and steps 3 and 4 must give these IS, VAR, BF, ISE and
* NE back within 1%. The values are of the order of the kit's devices but are not any device's
* model. No IKF and no resistances are given, so the currents follow the ideal equations.
.model known_var4p3_model pnp level=1 nf=1 tnom=25
+ is=1.0e-18 var=4.3
+ bf=20 ise=1.0e-16 ne=1.55
.subckt known_var4p3 c b e
q1 c b e c known_var4p3_model
.ends known_var4p3
