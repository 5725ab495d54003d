* is_bf_x1p04.spice    IS and BF 4 % above the kit stand-in
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* IS and BF are both 1.04 times the kit stand-in's, and nothing else differs. The
* forward IC is IS (exp(VEB/VT) - 1) / qB, so it is 4 % high at low injection and
* less where IKF holds qB up. IS/BF is unchanged, so the forward IB is too.
.model by_hand_is_bf_x1p04_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.56e-18    bf=21.84       br=0.05
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_is_bf_x1p04 c b e
q1 c b e c by_hand_is_bf_x1p04_model
.ends by_hand_is_bf_x1p04
