* br_x0p95.spice    BR 5 % below the kit stand-in
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* BR is 0.95 times the kit stand-in's 0.05, and nothing else differs. On the
* saturation curve below VEB = 0.3 V the base current is the collector junction's
* IS (exp(VCB/VT) - 1) / BR alone, which is 1/0.95 times the kit's there. IE does
* not depend on BR, and IC moves by the BR term alone.
.model by_hand_br_x0p95_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.5e-18     bf=21          br=0.0475
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_br_x0p95 c b e
q1 c b e c by_hand_br_x0p95_model
.ends by_hand_br_x0p95
