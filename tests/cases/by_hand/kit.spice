* kit.spice    Kit stand-in of the playback figures by hand
*-------------------------------------------------------------------------------
* A plain SGP card written as a test input for tests/figures_by_hand.rs, where it
* stands for the kit. Each other card of this folder differs from it in one
* parameter or one pair, so that a playback figure's worst value follows by hand.
* ISE, ISC and every resistance are left out, so IB is the ideal term alone and
* the terminal and internal junction voltages are equal. Without resistances the
* currents at the tops of the sweeps run far past a real device's (0.3 A at
* VEB = 1.2 V), but both cards meet the same equations there. The values are of
* the order of the kit's devices but are not any device's model.
.model by_hand_kit_model pnp level=1 nf=1 nr=1 tnom=25
+ is=1.5e-18     bf=21          br=0.05
+ vaf=100        var=3.2        ikf=1.0e-3
+ cje=6.0e-15    vje=0.70       mje=0.36
+ cjc=20.0e-15   vjc=0.58       mjc=0.30
+ fc=0.5
.subckt by_hand_kit c b e
q1 c b e c by_hand_kit_model
.ends by_hand_kit
