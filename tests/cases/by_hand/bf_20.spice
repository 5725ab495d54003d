* bf_20.spice    BF 20 against the kit stand-in's 21
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* BF is 20 against the kit stand-in's 21, and nothing else differs. With ISE = 0 the
* forward IB is IS (exp(VEB/VT) - 1) / BF alone, so it is 21/20 = 1.05 times the
* kit's at every VEB, and the forward IC does not change.
.model by_hand_bf_20_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.5e-18     bf=20          br=0.05
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_bf_20 c b e
q1 c b e c by_hand_bf_20_model
.ends by_hand_bf_20
