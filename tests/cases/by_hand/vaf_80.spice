* vaf_80.spice    VAF 80 V against the kit stand-in's 100 V
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* VAF is 80 V against the kit stand-in's 100 V, and nothing else differs. IC scales
* as 1/q1 = 1 - VCB/VAF - VEB/VAR at a given VEB and VCB, and IB does not depend on
* VAF, so the Early and output curves move by the ratio of the two q1.
.model by_hand_vaf_80_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.5e-18     bf=21          br=0.05
+ vaf=80         var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_vaf_80 c b e
q1 c b e c by_hand_vaf_80_model
.ends by_hand_vaf_80
