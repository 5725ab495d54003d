* bf_x0p97.spice    BF 3 % below the kit stand-in
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* BF is 0.97 times the kit stand-in's 21, and nothing else differs. Beta is BF/qB
* and IC does not depend on BF, so beta at equal IC is 3 % low at every IC.
.model by_hand_bf_x0p97_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.5e-18     bf=20.37       br=0.05
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_bf_x0p97 c b e
q1 c b e c by_hand_bf_x0p97_model
.ends by_hand_bf_x0p97
