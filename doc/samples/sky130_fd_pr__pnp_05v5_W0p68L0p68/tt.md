# sky130_fd_pr__pnp_05v5_W0p68L0p68 at section tt

Generated file: written by `gauge-sgp fit` (src/report.rs) in run 14eacc8af2bfacd14ce4c2a267b0128fd2a23dc9d2a56113a0b6b027e8e51f5f.

Card: written (every parameter in its range, every playback figure within its bound).

- kit: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (SHA-256 c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b)
- ngspice: ** ngspice-45 : Circuit level simulation program
- gauge-sgp 0.1.0 commit 6bc3b686df548ecbf4b3dc6a3e9cb4bba6ab961c
- run id: 14eacc8af2bfacd14ce4c2a267b0128fd2a23dc9d2a56113a0b6b027e8e51f5f
- steps run: 2 (Junction capacitances), 3 (Forward collector current), 4 (Forward base current), 5 (Forward Early voltage), 6 (Forward knee current), 7 (Reverse base current), 8 (Emitter resistance), 9 (Collector resistance), 10 (Base resistance) of *Extraction flow of a natural vertical substrate PNP with the SGP model*; steps 11 to 14 are not built yet (signoff/pending)
- Flow steps 2 to 10 are built (junction capacitances, IS and VAR with NF = 1, BF, ISE and NE, VAF, IKF and NKF, BR, RE, RC, RB, RBM and IRB).

## Parameters

| parameter | value | unit | step | curve | data range | points | fit figure |
|---|---|---|---|---|---|---|---|
| CJE | 6.08776e-16 | F | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |
| VJE | 0.74876 | V | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |
| MJE | 0.29999 |  | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |
| CJC | 6.21895e-15 | F | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC |
| VJC | 0.55208 | V | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC |
| MJC | 0.24000 |  | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC |
| IS | 5.24754e-19 | A | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = -0.999780667, worst residual 0.3301 %; tangent by least squares, no refinement |
| VAR | 1.34379 | V | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = -0.999780667, worst residual 0.3301 %; tangent by least squares, no refinement |
| VAF | 236.39765 | V | 5 (Forward Early voltage) | Early, VEB = 0.60 V, 25 C | VCB 0.000..-4.000 V | 81 | r = -1.000000000, worst residual 0.0000 %; IC/IC0 slope -7.6425e-3 /V by least squares, times 1 - VEB/VAR = 0.5535 with step 3's VAR 1.3438 V |
| BF | 32.54792 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = 0.999950197 at the maximum r over NE, worst residual 0.9332 %; no refinement |
| ISE | 2.39402e-17 | A | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = 0.999950197 at the maximum r over NE, worst residual 0.9332 %; no refinement |
| NE | 1.50690 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.510..0.700 V, IC >= 100 pA (ideal region) | 20 | r = 0.999950197 at the maximum r over NE, worst residual 0.9332 %; no refinement |
| IKF | 1.05892e-4 | A | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.204e-7..3.168e-4 A (above the beta peak) | 48 | direct IKF 7.6036e-5 A, NKF 0.4501 at r = 0.999996870; refined without series resistances by least worst beta(IC) error: 4.490 %; finalized the same way with RE, RB, RBM and IRB of steps 8 to 10 in place and RC = 6.934396e2 Ohm, where step 9 on this knee gives the same RC back (3 trial RC): 4.494 % |
| NKF | 0.47829 |  | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.204e-7..3.168e-4 A (above the beta peak) | 48 | direct IKF 7.6036e-5 A, NKF 0.4501 at r = 0.999996870; refined without series resistances by least worst beta(IC) error: 4.490 %; finalized the same way with RE, RB, RBM and IRB of steps 8 to 10 in place and RC = 6.934396e2 Ohm, where step 9 on this knee gives the same RC back (3 trial RC): 4.494 % |
| BR | 9.81084e-4 |  | 7 (Reverse base current) | saturation Gummel (VCB = +0.5 V), 25 C | VEB -0.300..0.640 V at VCB = 0.5 V, where the emitter junction carries at most 1% of IB (leakage region); BR also carries the collector junction's recombination current, so only BR > 0 is asked of it | 95 | worst relative IB residual 3.592e-4, least squares on IB relative, ISC = 0 |
| RE | 223.75849 | Ohm | 8 (Emitter resistance) | output characteristic where IC = 0 (open collector, IE = IB forced), 25 C | IB = 100 uA, 1000 uA, VEC 0.2605..0.4991 V | 2 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms VEC error over VT 1.1522e-1, 16 evaluations |
| RC | 693.43918 | Ohm | 9 (Collector resistance) | output, IB forced, 25 C | IB = 1 uA: VEC 0.250..0.300 V; IB = 10 uA: VEC 0.250..0.350 V, IC from IB to 90% of IC at VEC = 1 V (tangent) | 5 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms relative IC error 1.3907e-2, 31 evaluations |
| RB | 3.55902e4 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 2.722e-6..3.037e-4 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 2.4320e-2, 1143 evaluations |
| RBM | 271.74034 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 2.722e-6..3.037e-4 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 2.4320e-2, 1143 evaluations |
| IRB | 1.00000e-9 | A | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 2.722e-6..3.037e-4 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 2.4320e-2, 1143 evaluations; NOT DECIDED BY THE DATA, on its bound 1e-9 A |

Fixed on the card: level=1, NF=1, TLEV=0, TLEVC=0, TNOM=25, FC=0.5, CJS=0 (the substrate is the collector).

## Playback against the kit (unseen points)

| figure | worst error | bound | worst at | points | holds |
|---|---|---|---|---|---|
| cbe_err_pct | 0.0036 % | 5 % | CBE at VEB = 0.375 V | 28 | yes |
| cbc_err_pct | 0.1965 % | 5 % | CBC at VCB = 0.375 V | 28 | yes |
| ic_err_pct | 3.9232 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.875 V, 25 C | 70 | yes |
| ib_err_pct | 4.8202 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.825 V, 25 C | 70 | yes |
| beta_err_pct | 4.5257 % | 5 % | forward Gummel (VCB = 0) at IC = 7.529e-5 A (kit VEB = 0.925 V), 25 C | 70 | yes |
| ib_err_pct | 4.6482 % | 5 % | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.835 V, 25 C | 200 | yes |
| ic_err_pct | 4.7477 % | 5 % | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.205 V, 25 C | 130 | yes |
| ic_err_pct | 3.6202 % | 5 % | saturation Gummel (VCB = +0.5 V) IE at VEB = 0.865 V, 25 C | 100 | yes |
| ic_err_pct | 0.1848 % | 5 % | Early (VEB = 0.650 V) at VCB = 0.000 V, 25 C | 81 | yes |
| ic_err_pct | 1.5182 % | 5 % | Early (VEB = 0.750 V) at VCB = 0.000 V, 25 C | 81 | yes |
| ic_err_pct | 4.6915 % | 5 % | Early (VEB = 0.850 V) at VCB = -4.000 V, 25 C | 81 | yes |
| ic_err_pct | 2.6215 % | 5 % | output (IB = 30 nA) IC at VEC = 0.450 V, 25 C | 96 | yes |
| ic_err_pct | 0.7856 % | 5 % | output (IB = 30 nA) IE at VEC = 0.200 V, 25 C | 1 | yes |
| ic_err_pct | 4.0312 % | 5 % | output (IB = 300 nA) IC at VEC = 0.450 V, 25 C | 96 | yes |
| ic_err_pct | 0.4877 % | 5 % | output (IB = 300 nA) IE at VEC = 0.200 V, 25 C | 1 | yes |
| ic_err_pct | 2.0390 % | 5 % | output (IB = 3000 nA) IC at VEC = 5.000 V, 25 C | 96 | yes |
| ic_err_pct | 0.0808 % | 5 % | output (IB = 3000 nA) IE at VEC = 0.200 V, 25 C | 1 | yes |

Played back: C(V) CBE at VEB -0.975..0.375 V, VCB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C.

Played back: C(V) CBC at VCB -0.975..0.375 V, VEB = 0 (28 points, the 25 mV offsets of the fit grid), 1 MHz, 25 C.

Played back: forward Gummel (VCB = 0) on the 5 mV offsets of the fit grid, VEB 0.205..1.195 V, where the kit's IC >= 100 pA: IC and IB at equal VEB, beta(IC) at equal IC, 25 C.

Played back: saturation Gummel (VCB = +0.5 V) at VEB -0.295..1.695 V (the 5 mV offsets): IB at every point, IC = IE - IB where abs(IC) >= abs(IB), IE where abs(IE) >= abs(IB), 25 C.

Played back: Early IC at VEB = 0.65, 0.75, 0.85 V, VCB 0..-4 V, 25 C.

Played back: output at IB = 30, 300, 3000 nA, VEC 0.2..5 V: IC where abs(IC) >= abs(IB), IE where abs(IC) < abs(IB), 25 C.

## Temperature

Temperature range played back: 25 C only (flow steps 11 to 14, temperature, are not built yet). Points above 125 C, once run, extrapolate the kit's models.
