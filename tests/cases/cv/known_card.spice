* A known plain SGP card, written for the tests of flow step 2: the C(V) bench is run on it (a
* second simulation) and step 2 must give these junction parameters back within 1%. The values are
* test inputs chosen apart from the kit's devices; they are not any device's model.
.model known_cv_model pnp level=1 nf=1 tnom=25
+ cje=2.5e-15 vje=0.68 mje=0.36
+ cjc=8.0e-15 vjc=0.60 mjc=0.28
+ fc=0.5 cjs=0
.subckt known_cv c b e
q1 c b e c known_cv_model
.ends known_cv
