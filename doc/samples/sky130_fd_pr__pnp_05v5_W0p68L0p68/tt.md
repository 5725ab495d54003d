# sky130_fd_pr__pnp_05v5_W0p68L0p68 at section tt

Generated file: written by `gauge-sgp fit` (src/report.rs) in run 167eb09bfcc07adfb8fd720c38d5e27d45dc1986782282ec94ef95dd72c577c0.

Card: NOT written: see the misses below.

- kit: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (SHA-256 c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b)
- ngspice: ** ngspice-45 : Circuit level simulation program
- gauge-sgp 0.1.0 commit 4cc7a27fd21c615652f347b97f57caf9806a8d64
- run id: 167eb09bfcc07adfb8fd720c38d5e27d45dc1986782282ec94ef95dd72c577c0
- steps run: 2 (Junction capacitances), 3 (Forward collector current), 4 (Forward base current), 5 (Forward Early voltage), 6 (Forward knee current), 7 (Reverse base current), 8 (Emitter resistance), 9 (Collector resistance), 10 (Base resistance), 12 (Collector current against temperature), 13 (Base current against temperature), 14 (Knee current against temperature) of *Extraction flow of a natural vertical substrate PNP with the SGP model*; step 11 (temperature correction of the benches) is not built yet (signoff/pending)
- Flow steps 2 to 10 and 12 to 14 are built (junction capacitances, IS and VAR with NF = 1, BF, ISE and NE, VAF, IKF and NKF, BR, RE, RC, RB, RBM and IRB; EG and XTI, XTB, TIKF1 and TIKF2 with TLEV = 0). Step 11, the temperature correction of the benches, is not built.

## Parameters

| parameter | value | unit | step | curve | data range | points | fit figure |
|---|---|---|---|---|---|---|---|
| CJE | 6.08776e-16 | F | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE; direct CJE 6.08776e-16 F, finalized 6.08776e-16 F by least squares of the relative C error (1 round, 18 evaluations); worst relative C error on the 28 points VEB -1.000..0.350 V: 4.51e-4 % direct, 4.51e-4 % finalized; finalized kept, its worst error is lower |
| VJE | 0.74876 | V | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE; direct VJE 0.74876 V, finalized 0.74876 V by least squares of the relative C error (1 round, 18 evaluations); worst relative C error on the 28 points VEB -1.000..0.350 V: 4.51e-4 % direct, 4.51e-4 % finalized; finalized kept, its worst error is lower |
| MJE | 0.29999 |  | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE; direct MJE 0.29999, finalized 0.29999 by least squares of the relative C error (1 round, 18 evaluations); worst relative C error on the 28 points VEB -1.000..0.350 V: 4.51e-4 % direct, 4.51e-4 % finalized; finalized kept, its worst error is lower |
| CJC | 6.21895e-15 | F | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC; direct CJC 6.21895e-15 F, finalized 6.21895e-15 F by least squares of the relative C error (1 round, 17 evaluations); worst relative C error on the 26 points VCB -1.000..0.250 V: 8.53e-5 % direct, 8.52e-5 % finalized; finalized kept, its worst error is lower |
| VJC | 0.55208 | V | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC; direct VJC 0.55208 V, finalized 0.55208 V by least squares of the relative C error (1 round, 17 evaluations); worst relative C error on the 26 points VCB -1.000..0.250 V: 8.53e-5 % direct, 8.52e-5 % finalized; finalized kept, its worst error is lower |
| MJC | 0.24000 |  | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC; direct MJC 0.24000, finalized 0.24000 by least squares of the relative C error (1 round, 17 evaluations); worst relative C error on the 26 points VCB -1.000..0.250 V: 8.53e-5 % direct, 8.52e-5 % finalized; finalized kept, its worst error is lower |
| IS | 5.24754e-19 | A | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = -0.999780667, worst residual 0.3301 %; tangent by least squares, no refinement |
| VAR | 1.34379 | V | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = -0.999780667, worst residual 0.3301 %; tangent by least squares, no refinement |
| BF | 32.54792 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = 0.999950197 at the maximum r over NE, worst residual 0.9332 %; no refinement |
| ISE | 2.39402e-17 | A | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = 0.999950197 at the maximum r over NE, worst residual 0.9332 %; no refinement |
| NE | 1.50690 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = 0.999950197 at the maximum r over NE, worst residual 0.9332 %; no refinement |
| VAF | 236.39765 | V | 5 (Forward Early voltage) | Early, VEB = 0.60 V, 25 C | VCB 0.000..-4.000 V | 81 | r = -1.000000000, worst residual 0.0000 %; IC/IC0 slope -7.6425e-3 /V by least squares, times 1 - VEB/VAR = 0.5535 with step 3's VAR 1.3438 V |
| IKF | 1.05924e-4 | A | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.204e-7..3.168e-4 A (above the beta peak) | 48 | direct IKF 7.6036e-5 A, NKF 0.4501 at r = 0.999996870; refined without series resistances by least worst beta(IC) error: 4.490 %; finalized the same way with the RE and base resistance of steps 8 to 10 in place and RC = 6.935733e2 Ohm, where step 9 on this knee gives the same RC back (3 trial RC): 4.494 % |
| NKF | 0.47832 |  | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.204e-7..3.168e-4 A (above the beta peak) | 48 | direct IKF 7.6036e-5 A, NKF 0.4501 at r = 0.999996870; refined without series resistances by least worst beta(IC) error: 4.490 %; finalized the same way with the RE and base resistance of steps 8 to 10 in place and RC = 6.935733e2 Ohm, where step 9 on this knee gives the same RC back (3 trial RC): 4.494 % |
| BR | 9.81084e-4 |  | 7 (Reverse base current) | saturation Gummel (VCB = +0.5 V), 25 C | VEB -0.300..0.640 V at VCB = 0.5 V, where the emitter junction carries at most 1% of IB (leakage region); BR also carries the collector junction's recombination current, so only BR > 0 is asked of it | 95 | worst relative IB residual 3.592e-4, least squares on IB relative, ISC = 0 |
| RE | 223.75623 | Ohm | 8 (Emitter resistance) | output characteristic where IC = 0 (open collector, IE = IB forced), 25 C | IB = 100 uA, 1000 uA, VEC 0.2605..0.4991 V | 2 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms VEC error over VT 1.1525e-1, 16 evaluations |
| RC | 693.57323 | Ohm | 9 (Collector resistance) | output, IB forced, 25 C | IB = 1 uA: VEC 0.250..0.300 V; IB = 10 uA: VEC 0.250..0.350 V, IC from IB to 90% of IC at VEC = 1 V (tangent) | 5 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms relative IC error 1.3903e-2, 24 evaluations |
| RB | 332.55344 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 2.722e-6..3.037e-4 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 9.1347e-2, 1138 evaluations; nested form, a constant rbb (RB alone, RBM = RB, no IRB), because the IRB form left IRB on its bound 1e-9 A: rms nested form 9.1347e-2, IRB form 2.4320e-2 |
| RBM | 332.55344 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 2.722e-6..3.037e-4 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 9.1347e-2, 1138 evaluations; nested form, a constant rbb (RB alone, RBM = RB, no IRB), because the IRB form left IRB on its bound 1e-9 A: rms nested form 9.1347e-2, IRB form 2.4320e-2 |
| EG | 1.13092 | eV | 12 (Collector current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | VEB(T) at IC = 1e-6 A, -40 -20 0 25 50 75 100 125 150 C (TNOM = 25 C) | 9 | flow's expression EG 1.13126 eV, XTI 4.2290; least squares of VEB(T) - VEB(T0) on the card's equations (qb and series resistances in place), the card 0.2026 mV off the kit at T0: worst residual 0.3846 mV, 24 evaluations |
| XTI | 4.22166 |  | 12 (Collector current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | VEB(T) at IC = 1e-6 A, -40 -20 0 25 50 75 100 125 150 C (TNOM = 25 C) | 9 | flow's expression EG 1.13126 eV, XTI 4.2290; least squares of VEB(T) - VEB(T0) on the card's equations (qb and series resistances in place), the card 0.2026 mV off the kit at T0: worst residual 0.3846 mV, 24 evaluations |
| XTB | 1.57090 |  | 13 (Base current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | VEB(T) at IB = 300 nA, -40 -20 0 25 50 75 100 125 150 C (TNOM = 25 C) | 9 | slope of Y = VT ln(IB0/IB) on VT ln(T/T0) through the origin, EG and XTI of step 12 held: 1.56157 with XTB = 0 on the card, 1.57090 after 6 rounds on the card's own equations; worst \|Y\| 1.4491 mV |
| TIKF1 | -6.93433e-3 | 1/K | 14 (Knee current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | IKF(T) of step 6 with the series resistances in place and NKF = 0.4783 held, IC 5.204e-7..3.168e-4 A, 9 temperatures about TNOM = 25 C | 9 | second-order fit of IKF(T)/IKF(T0) through the origin: worst residual 1.359e-2; IKF -40 C 1.6178e-4 A, -20 C 1.4322e-4 A, 0 C 1.2580e-4 A, 25 C 1.0592e-4 A, 50 C 8.9669e-5 A, 75 C 7.5072e-5 A, 100 C 6.2173e-5 A, 125 C 5.0662e-5 A, 150 C 4.0502e-5 A |
| TIKF2 | 1.67431e-5 | 1/K2 | 14 (Knee current against temperature) | forward Gummel (VCB = 0), fit grid, at -40 -20 0 25 50 75 100 125 150 C | IKF(T) of step 6 with the series resistances in place and NKF = 0.4783 held, IC 5.204e-7..3.168e-4 A, 9 temperatures about TNOM = 25 C | 9 | second-order fit of IKF(T)/IKF(T0) through the origin: worst residual 1.359e-2; IKF -40 C 1.6178e-4 A, -20 C 1.4322e-4 A, 0 C 1.2580e-4 A, 25 C 1.0592e-4 A, 50 C 8.9669e-5 A, 75 C 7.5072e-5 A, 100 C 6.2173e-5 A, 125 C 5.0662e-5 A, 150 C 4.0502e-5 A |

Fixed on the card: level=1, NF=1, TLEV=0, TLEVC=0, TNOM=25, FC=0.5, CJS=0 (the substrate is the collector).

## Playback against the kit (unseen points)

| figure | worst error | bound | worst at | points | holds |
|---|---|---|---|---|---|
| cbe_err_pct | 0.0019 % | 5 % | CBE at VEB = 0.375 V | 28 | yes |
| cbc_err_pct | 0.0352 % | 5 % | CBC at VCB = 0.375 V | 28 | yes |
| ic_err_pct | 7.3804 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.875 V, 25 C | 70 | no |
| ib_err_pct | 8.7606 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.855 V, 25 C | 70 | no |
| beta_err_pct | 4.5436 % | 5 % | forward Gummel (VCB = 0) at IC = 7.529e-5 A (kit VEB = 0.925 V), 25 C | 70 | yes |
| ib_err_pct | 9.5930 % | 5 % | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C | 200 | no |
| ic_err_pct | 6.9537 % | 5 % | saturation Gummel (VCB = +0.5 V) IC at VEB = 0.875 V, 25 C | 130 | no |
| ic_err_pct | 7.3368 % | 5 % | saturation Gummel (VCB = +0.5 V) IE at VEB = 0.875 V, 25 C | 100 | no |
| ic_err_pct | 0.0946 % | 5 % | Early (VEB = 0.650 V) at VCB = -4.000 V, 25 C | 81 | yes |
| ic_err_pct | 0.6922 % | 5 % | Early (VEB = 0.750 V) at VCB = 0.000 V, 25 C | 81 | yes |
| ic_err_pct | 7.7915 % | 5 % | Early (VEB = 0.850 V) at VCB = -4.000 V, 25 C | 81 | no |
| ic_err_pct | 2.6213 % | 5 % | output (IB = 30 nA) IC at VEC = 0.450 V, 25 C | 96 | yes |
| ic_err_pct | 0.7856 % | 5 % | output (IB = 30 nA) IE at VEC = 0.200 V, 25 C | 1 | yes |
| ic_err_pct | 4.0298 % | 5 % | output (IB = 300 nA) IC at VEC = 0.450 V, 25 C | 96 | yes |
| ic_err_pct | 0.4876 % | 5 % | output (IB = 300 nA) IE at VEC = 0.200 V, 25 C | 1 | yes |
| ic_err_pct | 2.0432 % | 5 % | output (IB = 3000 nA) IC at VEC = 5.000 V, 25 C | 96 | yes |
| ic_err_pct | 0.0819 % | 5 % | output (IB = 3000 nA) IE at VEC = 0.200 V, 25 C | 1 | yes |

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
| -40 C | 0.6132 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -40 C (kit 0.90734 V, card 0.90673 V) | yes |
| -20 C | 1.0346 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -20 C (kit 0.88009 V, card 0.87905 V) | no |
| 0 C | 1.2850 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 0 C (kit 0.85198 V, card 0.85069 V) | no |
| 25 C | 1.3898 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 25 C (kit 0.81578 V, card 0.81439 V) | no |
| 50 C | 1.3175 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 50 C (kit 0.77856 V, card 0.77724 V) | no |
| 75 C | 1.1480 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 75 C (kit 0.74053 V, card 0.73939 V) | no |
| 100 C | 0.9991 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 100 C (kit 0.70191 V, card 0.70091 V) | yes |
| 125 C | 1.0591 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 125 C (kit 0.66295 V, card 0.66189 V) | no |
| 150 C | 1.6494 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 150 C (kit 0.62397 V, card 0.62232 V) | no |

Worst: 1.6494 mV at 150 C.

Step 12 was fitted at three fixed IC of the flow's range. The card carries the fit at 1e-6 A, fixed before any run as the top of the range and the nearest to the use point IE = 10 uA. The VEB error of each fit at IE = 10 uA below is solved in sgp.rs with that fit's EG and XTI and the card's XTB, TIKF1 and TIKF2, and it chose nothing.

| fixed IC | EG | XTI | worst VEB error at IE = 10 uA | at | carried |
|---|---|---|---|---|---|
| 1e-8 A | 1.14716 eV | 3.6280 | 1.3898 mV | 25 C | no |
| 1e-7 A | 1.13719 eV | 4.0198 | 1.7045 mV | 150 C | no |
| 1e-6 A | 1.13092 eV | 4.2217 | 1.6494 mV | 150 C | yes |

Step 6 at each temperature, NKF = 0.4783 held, gave the knee currents in the table below.

| temperature | IKF | beta(IC) points | worst beta error | fitted IKF(T)/IKF(25 C) |
|---|---|---|---|---|
| -40 C | 1.6178e-4 A (1.5273) | 36 | 5.374 % | 1.5215 |
| -20 C | 1.4322e-4 A (1.3521) | 40 | 5.189 % | 1.3459 |
| 0 C | 1.2580e-4 A (1.1877) | 43 | 4.919 % | 1.1838 |
| 25 C | 1.0592e-4 A (1.0000) | 48 | 4.494 % | 1.0000 |
| 50 C | 8.9669e-5 A (0.8465) | 48 | 5.094 % | 0.8371 |
| 75 C | 7.5072e-5 A (0.7087) | 49 | 5.673 % | 0.6951 |
| 100 C | 6.2173e-5 A (0.5870) | 50 | 6.400 % | 0.5741 |
| 125 C | 5.0662e-5 A (0.4783) | 52 | 7.150 % | 0.4740 |
| 150 C | 4.0502e-5 A (0.3824) | 55 | 8.105 % | 0.3948 |

Points above 125 C (the flow's 150 C) extrapolate the kit's models.

## Misses

- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt ic_err_pct 7.3804 (bound max 5) at forward Gummel (VCB = 0) at VEB = 0.875 V, 25 C`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt ib_err_pct 8.7606 (bound max 5) at forward Gummel (VCB = 0) at VEB = 0.855 V, 25 C`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt ib_err_pct 9.5930 (bound max 5) at saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt ic_err_pct 6.9537 (bound max 5) at saturation Gummel (VCB = +0.5 V) IC at VEB = 0.875 V, 25 C`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt ic_err_pct 7.3368 (bound max 5) at saturation Gummel (VCB = +0.5 V) IE at VEB = 0.875 V, 25 C`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt ic_err_pct 7.7915 (bound max 5) at Early (VEB = 0.850 V) at VCB = -4.000 V, 25 C`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/-20 vbe_err_mv 1.0346 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, -20 C (kit 0.88009 V, card 0.87905 V)`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/0 vbe_err_mv 1.2850 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, 0 C (kit 0.85198 V, card 0.85069 V)`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/25 vbe_err_mv 1.3898 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, 25 C (kit 0.81578 V, card 0.81439 V)`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/50 vbe_err_mv 1.3175 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, 50 C (kit 0.77856 V, card 0.77724 V)`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/75 vbe_err_mv 1.1480 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, 75 C (kit 0.74053 V, card 0.73939 V)`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/125 vbe_err_mv 1.0591 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, 125 C (kit 0.66295 V, card 0.66189 V)`
- `MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt/150 vbe_err_mv 1.6494 (bound max 1) at VEB at IE = 10 uA, VB = VC = 0, 150 C (kit 0.62397 V, card 0.62232 V)`
