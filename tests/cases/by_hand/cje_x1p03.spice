* cje_x1p03.spice    CJE 3 % above the kit stand-in
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the card played back against kit.spice of this folder.
* CJE is 6.18 fF against the kit stand-in's 6.0 fF, and nothing else differs. CBE is
* proportional to CJE at every VEB (VJE, MJE and FC held), so cbe_err_pct is 3 % at
* every point and cbc_err_pct is zero.
.model by_hand_cje_x1p03_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.5e-18     bf=21          br=0.05
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.18e-15   vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_cje_x1p03 c b e
q1 c b e c by_hand_cje_x1p03_model
.ends by_hand_cje_x1p03
