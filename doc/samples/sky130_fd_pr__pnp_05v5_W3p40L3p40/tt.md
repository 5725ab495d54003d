# sky130_fd_pr__pnp_05v5_W3p40L3p40 at section tt

Generated file: written by `gauge-sgp fit` (src/report.rs) in run 167eb09bfcc07adfb8fd720c38d5e27d45dc1986782282ec94ef95dd72c577c0.

Card: written (every parameter in its range, every playback figure within its bound).

- kit: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (SHA-256 c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b)
- ngspice: ** ngspice-45 : Circuit level simulation program
- gauge-sgp 0.1.0 commit 4cc7a27fd21c615652f347b97f57caf9806a8d64
- run id: 167eb09bfcc07adfb8fd720c38d5e27d45dc1986782282ec94ef95dd72c577c0
- steps run: 2 (Junction capacitances), 3 (Forward collector current), 4 (Forward base current), 5 (Forward Early voltage), 6 (Forward knee current), 7 (Reverse base current), 8 (Emitter resistance), 9 (Collector resistance), 10 (Base resistance), 12 (Collector current against temperature), 13 (Base current against temperature), 14 (Knee current against temperature) of *Extraction flow of a natural vertical substrate PNP with the SGP model*; step 11 (temperature correction of the benches) is not built yet (signoff/pending)
- Flow steps 2 to 10 and 12 to 14 are built (junction capacitances, IS and VAR with NF = 1, BF, ISE and NE, VAF, IKF and NKF, BR, RE, RC, RB, RBM and IRB; EG and XTI, XTB, TIKF1 and TIKF2 with TLEV = 0). Step 11, the temperature correction of the benches, is not built.

## Parameters

| parameter | value | unit | step | curve | data range | points | fit figure |
|---|---|---|---|---|---|---|---|
| CJE | 9.90347e-15 | F | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE; direct CJE 9.90347e-15 F, finalized 9.90347e-15 F by least squares of the relative C error (1 round, 39 evaluations); worst relative C error on the 28 points VEB -1.000..0.350 V: 2.06e-4 % direct, 2.06e-4 % finalized; direct kept, the finalized worst error is not lower |
| VJE | 0.74878 | V | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE; direct VJE 0.74878 V, finalized 0.74878 V by least squares of the relative C error (1 round, 39 evaluations); worst relative C error on the 28 points VEB -1.000..0.350 V: 2.06e-4 % direct, 2.06e-4 % finalized; direct kept, the finalized worst error is not lower |
| MJE | 0.29999 |  | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE; direct MJE 0.29999, finalized 0.29999 by least squares of the relative C error (1 round, 39 evaluations); worst relative C error on the 28 points VEB -1.000..0.350 V: 2.06e-4 % direct, 2.06e-4 % finalized; direct kept, the finalized worst error is not lower |
| CJC | 1.44034e-14 | F | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC; direct CJC 1.44034e-14 F, finalized 1.44034e-14 F by least squares of the relative C error (1 round, 23 evaluations); worst relative C error on the 26 points VCB -1.000..0.250 V: 2.28e-4 % direct, 2.27e-4 % finalized; finalized kept, its worst error is lower |
| VJC | 0.55207 | V | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC; direct VJC 0.55207 V, finalized 0.55207 V by least squares of the relative C error (1 round, 23 evaluations); worst relative C error on the 26 points VCB -1.000..0.250 V: 2.28e-4 % direct, 2.27e-4 % finalized; finalized kept, its worst error is lower |
| MJC | 0.23999 |  | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC; direct MJC 0.23999, finalized 0.23999 by least squares of the relative C error (1 round, 23 evaluations); worst relative C error on the 26 points VCB -1.000..0.250 V: 2.28e-4 % direct, 2.27e-4 % finalized; finalized kept, its worst error is lower |
| IS | 3.20386e-18 | A | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = -0.999364271, worst residual 0.3110 %; tangent by least squares, no refinement |
| VAR | 3.76123 | V | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = -0.999364271, worst residual 0.3110 %; tangent by least squares, no refinement |
| BF | 18.71384 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = 0.999999834 at the maximum r over NE, worst residual 0.1199 %; no refinement |
| ISE | 4.72851e-16 | A | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = 0.999999834 at the maximum r over NE, worst residual 0.1199 %; no refinement |
| NE | 1.63617 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = 0.999999834 at the maximum r over NE, worst residual 0.1199 %; no refinement |
| VAF | 114.25488 | V | 5 (Forward Early voltage) | Early, VEB = 0.60 V, 25 C | VCB 0.000..-4.000 V | 81 | r = -1.000000000, worst residual 0.0000 %; IC/IC0 slope -1.0414e-2 /V by least squares, times 1 - VEB/VAR = 0.8405 with step 3's VAR 3.7612 V |
| IKF | 4.19942e-4 | A | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.564e-6..7.197e-3 A (above the beta peak) | 48 | direct IKF 4.2151e-4 A, NKF 0.4277 at r = 0.999999640; refined without series resistances by least worst beta(IC) error: 0.330 %; finalized the same way with the RE and base resistance of steps 8 to 10 in place and RC = 9.979108e1 Ohm, where step 9 on this knee gives the same RC back (4 trial RC): 0.346 % |
| NKF | 0.42665 |  | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.564e-6..7.197e-3 A (above the beta peak) | 48 | direct IKF 4.2151e-4 A, NKF 0.4277 at r = 0.999999640; refined without series resistances by least worst beta(IC) error: 0.330 %; finalized the same way with the RE and base resistance of steps 8 to 10 in place and RC = 9.979108e1 Ohm, where step 9 on this knee gives the same RC back (4 trial RC): 0.346 % |
| BR | 3.46976e-3 |  | 7 (Reverse base current) | saturation Gummel (VCB = +0.5 V), 25 C | VEB -0.300..0.590 V at VCB = 0.5 V, where the emitter junction carries at most 1% of IB (leakage region); BR also carries the collector junction's recombination current, so only BR > 0 is asked of it | 90 | worst relative IB residual 8.613e-5, least squares on IB relative, ISC = 0 |
| RE | 5.66403 | Ohm | 8 (Emitter resistance) | output characteristic where IC = 0 (open collector, IE = IB forced), 25 C | IB = 100 uA, 1000 uA, VEC 0.1578..0.1827 V | 2 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms VEC error over VT 2.1364e-3, 25 evaluations |
| RC | 99.79113 | Ohm | 9 (Collector resistance) | output, IB forced, 25 C | IB = 1 uA: VEC 0.200..0.250 V; IB = 10 uA: VEC 0.200..0.250 V, IC from IB to 90% of IC at VEC = 1 V (tangent) | 4 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms relative IC error 1.4682e-3, 16 evaluations |
| RB | 74.89996 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 3.437e-5..4.997e-3 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 3.2245e-4, 68 evaluations; IRB form (RB, RBM and IRB), because RB, RBM and IRB all ended inside their search bounds |
| RBM | 24.90486 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 3.437e-5..4.997e-3 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 3.2245e-4, 68 evaluations; IRB form (RB, RBM and IRB), because RB, RBM and IRB all ended inside their search bounds |
| IRB | 1.63755e-4 | A | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 3.437e-5..4.997e-3 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 3.2245e-4, 68 evaluations; IRB form (RB, RBM and IRB), because RB, RBM and IRB all ended inside their search bounds |
| EG | 1.12013 | eV | 12 (Collector current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | VEB(T) at IC = 1e-6 A, -40 -20 0 25 50 75 100 125 150 C (TNOM = 25 C) | 9 | flow's expression EG 1.12008 eV, XTI 5.1541; least squares of VEB(T) - VEB(T0) on the card's equations (qb and series resistances in place), the card 0.0496 mV off the kit at T0: worst residual 0.0121 mV, 27 evaluations |
| XTI | 5.15328 |  | 12 (Collector current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | VEB(T) at IC = 1e-6 A, -40 -20 0 25 50 75 100 125 150 C (TNOM = 25 C) | 9 | flow's expression EG 1.12008 eV, XTI 5.1541; least squares of VEB(T) - VEB(T0) on the card's equations (qb and series resistances in place), the card 0.0496 mV off the kit at T0: worst residual 0.0121 mV, 27 evaluations |
| XTB | 1.66681 |  | 13 (Base current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | VEB(T) at IB = 300 nA, -40 -20 0 25 50 75 100 125 150 C (TNOM = 25 C) | 9 | slope of Y = VT ln(IB0/IB) on VT ln(T/T0) through the origin, EG and XTI of step 12 held: 1.66533 with XTB = 0 on the card, 1.66681 after 4 rounds on the card's own equations; worst \|Y\| 0.0229 mV |
| TIKF1 | -2.43563e-3 | 1/K | 14 (Knee current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | IKF(T) of step 6 with the series resistances in place and NKF = 0.4266 held, IC 5.564e-6..7.197e-3 A, 9 temperatures about TNOM = 25 C | 9 | second-order fit of IKF(T)/IKF(T0) through the origin: worst residual 6.868e-4; IKF -40 C 4.8656e-4 A, -20 C 4.6635e-4 A, 0 C 4.4586e-4 A, 25 C 4.1994e-4 A, 50 C 3.9429e-4 A, 75 C 3.6883e-4 A, 100 C 3.4374e-4 A, 125 C 3.1879e-4 A, 150 C 2.9347e-4 A |
| TIKF2 | 2.19862e-7 | 1/K2 | 14 (Knee current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | IKF(T) of step 6 with the series resistances in place and NKF = 0.4266 held, IC 5.564e-6..7.197e-3 A, 9 temperatures about TNOM = 25 C | 9 | second-order fit of IKF(T)/IKF(T0) through the origin: worst residual 6.868e-4; IKF -40 C 4.8656e-4 A, -20 C 4.6635e-4 A, 0 C 4.4586e-4 A, 25 C 4.1994e-4 A, 50 C 3.9429e-4 A, 75 C 3.6883e-4 A, 100 C 3.4374e-4 A, 125 C 3.1879e-4 A, 150 C 2.9347e-4 A |

Fixed on the card: level=1, NF=1, TLEV=0, TLEVC=0, TNOM=25, FC=0.5, CJS=0 (the substrate is the collector).

## Playback against the kit (unseen points)

| figure | worst error | bound | worst at | points | holds |
|---|---|---|---|---|---|
| cbe_err_pct | 0.0009 % | 5 % | CBE at VEB = 0.375 V | 28 | yes |
| cbc_err_pct | 0.0729 % | 5 % | CBC at VCB = 0.375 V | 28 | yes |
| ic_err_pct | 0.2422 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.865 V, 25 C | 75 | yes |
| ib_err_pct | 0.1965 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.795 V, 25 C | 75 | yes |
| beta_err_pct | 0.3471 % | 5 % | forward Gummel (VCB = 0) at IC = 8.013e-4 A (kit VEB = 0.895 V), 25 C | 75 | yes |
| ib_err_pct | 0.5512 % | 5 % | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.105 V, 25 C | 200 | yes |
| ic_err_pct | 0.2405 % | 5 % | saturation Gummel (VCB = +0.5 V) IC at VEB = 0.865 V, 25 C | 123 | yes |
| ic_err_pct | 0.2200 % | 5 % | saturation Gummel (VCB = +0.5 V) IE at VEB = 0.855 V, 25 C | 105 | yes |
| ic_err_pct | 0.1483 % | 5 % | Early (VEB = 0.650 V) at VCB = 0.000 V, 25 C | 81 | yes |
| ic_err_pct | 0.1976 % | 5 % | Early (VEB = 0.750 V) at VCB = 0.000 V, 25 C | 81 | yes |
| ic_err_pct | 0.2759 % | 5 % | Early (VEB = 0.850 V) at VCB = -4.000 V, 25 C | 81 | yes |
| ic_err_pct | 0.1496 % | 5 % | output (IB = 30 nA) IC at VEC = 0.450 V, 25 C | 97 | yes |
| ic_err_pct | 0.3084 % | 5 % | output (IB = 300 nA) IC at VEC = 0.400 V, 25 C | 97 | yes |
| ic_err_pct | 0.2549 % | 5 % | output (IB = 3000 nA) IC at VEC = 0.400 V, 25 C | 97 | yes |

Played back: C(V) CBE at VEB -0.975..0.375 V, VCB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C.

Played back: C(V) CBC at VCB -0.975..0.375 V, VEB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C.

Played back: forward Gummel (VCB = 0) on the 5 mV offsets of the fit grid, VEB 0.205..1.195 V, where the kit's IC >= 100 pA: IC and IB at equal VEB, beta(IC) at equal IC, 25 C.

Played back: saturation Gummel (VCB = +0.5 V) at VEB -0.295..1.695 V (the 5 mV offsets): IB at every point, IC = IE - IB where abs(IC) >= abs(IB), IE where abs(IE) >= abs(IB), 25 C.

Played back: Early IC at VEB = 0.65, 0.75, 0.85 V, VCB 0..-4 V, 25 C.

Played back: output at IB = 30, 300, 3000 nA, VEC 0.2..5 V: IC where abs(IC) >= abs(IB), IE where abs(IC) < abs(IB), 25 C.

## Temperature

Temperatures played back: VEB at IE = 10 uA at -40 -20 0 25 50 75 100 125 150 C, every other figure at 25 C. Points above 125 C (the flow's 150 C) extrapolate the kit's models.

VEB at IE = 10 uA (VB = VC = 0) of the card against the kit's, in ngspice, is given in the table below.

| temperature | error | bound | at | holds |
|---|---|---|---|---|
| -40 C | 0.0702 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -40 C (kit 0.85119 V, card 0.85127 V) | yes |
| -20 C | 0.0586 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -20 C (kit 0.81895 V, card 0.81901 V) | yes |
| 0 C | 0.0518 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 0 C (kit 0.78595 V, card 0.78600 V) | yes |
| 25 C | 0.0492 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 25 C (kit 0.74372 V, card 0.74376 V) | yes |
| 50 C | 0.0514 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 50 C (kit 0.70048 V, card 0.70053 V) | yes |
| 75 C | 0.0559 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 75 C (kit 0.65632 V, card 0.65637 V) | yes |
| 100 C | 0.0596 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 100 C (kit 0.61129 V, card 0.61135 V) | yes |
| 125 C | 0.0589 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 125 C (kit 0.56548 V, card 0.56553 V) | yes |
| 150 C | 0.0494 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 150 C (kit 0.51892 V, card 0.51897 V) | yes |

Worst: 0.0702 mV at -40 C.

Step 12 was fitted at three fixed IC of the flow's range. The card carries the fit at 1e-6 A, fixed before any run as the top of the range and the nearest to the use point IE = 10 uA. The VEB error of each fit at IE = 10 uA below is solved in sgp.rs with that fit's EG and XTI and the card's XTB, TIKF1 and TIKF2, and it chose nothing.

| fixed IC | EG | XTI | worst VEB error at IE = 10 uA | at | carried |
|---|---|---|---|---|---|
| 1e-8 A | 1.12046 eV | 5.1450 | 0.1019 mV | -40 C | no |
| 1e-7 A | 1.12022 eV | 5.1525 | 0.0874 mV | -40 C | no |
| 1e-6 A | 1.12013 eV | 5.1533 | 0.0702 mV | -40 C | yes |

Step 6 at each temperature, NKF = 0.4266 held, gave the knee currents in the table below.

| temperature | IKF | beta(IC) points | worst beta error | fitted IKF(T)/IKF(25 C) |
|---|---|---|---|---|
| -40 C | 4.8656e-4 A (1.1586) | 36 | 0.321 % | 1.1592 |
| -20 C | 4.6635e-4 A (1.1105) | 40 | 0.340 % | 1.1100 |
| 0 C | 4.4586e-4 A (1.0617) | 43 | 0.348 % | 1.0610 |
| 25 C | 4.1994e-4 A (1.0000) | 48 | 0.346 % | 1.0000 |
| 50 C | 3.9429e-4 A (0.9389) | 48 | 0.390 % | 0.9392 |
| 75 C | 3.6883e-4 A (0.8783) | 50 | 0.478 % | 0.8788 |
| 100 C | 3.4374e-4 A (0.8185) | 53 | 0.635 % | 0.8186 |
| 125 C | 3.1879e-4 A (0.7591) | 59 | 0.839 % | 0.7586 |
| 150 C | 2.9347e-4 A (0.6988) | 65 | 1.011 % | 0.6990 |

Points above 125 C (the flow's 150 C) extrapolate the kit's models.
