* A known plain SGP card, written as a test input for the tests of flow step 5 and of the Early and
* output benches: the Early bench is run on it (a second simulation), and step 5 must give this VAF
* back within 1%. The values are of the order of the kit's devices but are not any device's model.
* No IKF and no resistances are given, so the currents follow the ideal equations.
.model known_early_var4p3_model pnp level=1 nf=1 tnom=25
+ is=1.0e-18 var=4.3 vaf=110
+ bf=20 ise=1.0e-16 ne=1.55
.subckt known_early_var4p3 c b e
q1 c b e c known_early_var4p3_model
.ends known_early_var4p3
