* A known plain SGP card, written as a test input for the tests of flow steps 3 and 4: the Gummel
* bench is run on it (a second simulation), and steps 3 and 4 must give these IS, VAR, BF, ISE and
* NE back within 1%. The low VAR takes a quarter off IC/(exp(VEB/VT) - 1) across the ideal region. The
* values are of the order of the kit's devices but are not any device's model.
.model known_var1p35_model pnp level=1 nf=1 tnom=25
+ is=5.0e-19 var=1.35
+ bf=32 ise=2.5e-17 ne=1.62
.subckt known_var1p35 c b e
q1 c b e c known_var1p35_model
.ends known_var1p35
