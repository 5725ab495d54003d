* is_x1p02.spice    IS 2 % above the kit stand-in
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* IS is 1.02 times the kit stand-in's, and nothing else differs. With ISE = ISC = 0
* every current at a given VEB and VCB is 1.02 times the kit's where qB is q1 alone,
* that is away from IKF.
.model by_hand_is_x1p02_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.53e-18    bf=21          br=0.05
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_is_x1p02 c b e
q1 c b e c by_hand_is_x1p02_model
.ends by_hand_is_x1p02
