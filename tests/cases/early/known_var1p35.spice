* A known plain SGP card, written as a test input for the tests of flow step 5 and of the Early and
* output benches: the Early bench is run on it (a second simulation), and step 5 must give this VAF
* back within 1%. The low VAR makes the Early slope at VEB = 0.60 V 1.8 times that of VAF alone.
* The values are of the order of the kit's devices but are not any device's model.
.model known_early_var1p35_model pnp level=1 nf=1 tnom=25
+ is=5.0e-19 var=1.35 vaf=240
+ bf=32 ise=2.5e-17 ne=1.62
.subckt known_early_var1p35 c b e
q1 c b e c known_early_var1p35_model
.ends known_early_var1p35
