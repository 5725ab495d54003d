# sky130_fd_pr__pnp_05v5_W3p40L3p40 at section tt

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
| CJE | 9.90347e-15 | F | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |
| VJE | 0.74878 | V | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |
| MJE | 0.29999 |  | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |
| CJC | 1.44034e-14 | F | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC |
| VJC | 0.55207 | V | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC |
| MJC | 0.23999 |  | 2 (Junction capacitances) | C(V) CBC, 25 C, 1 MHz | VCB -1.000..0.250 V | 26 | r = -1.000000000 at the maximum \|r\| over VJC |
| IS | 3.20386e-18 | A | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = -0.999364271, worst residual 0.3110 %; tangent by least squares, no refinement |
| VAR | 3.76123 | V | 3 (Forward collector current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = -0.999364271, worst residual 0.3110 %; tangent by least squares, no refinement |
| VAF | 114.25488 | V | 5 (Forward Early voltage) | Early, VEB = 0.60 V, 25 C | VCB 0.000..-4.000 V | 81 | r = -1.000000000, worst residual 0.0000 %; IC/IC0 slope -1.0414e-2 /V by least squares, times 1 - VEB/VAR = 0.8405 with step 3's VAR 3.7612 V |
| BF | 18.71384 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = 0.999999834 at the maximum r over NE, worst residual 0.1199 %; no refinement |
| ISE | 4.72852e-16 | A | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = 0.999999834 at the maximum r over NE, worst residual 0.1199 %; no refinement |
| NE | 1.63617 |  | 4 (Forward base current) | forward Gummel (VCB = 0), 25 C | VEB 0.450..0.700 V, IC >= 100 pA (ideal region) | 26 | r = 0.999999834 at the maximum r over NE, worst residual 0.1199 %; no refinement |
| IKF | 4.19942e-4 | A | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.564e-6..7.197e-3 A (above the beta peak) | 48 | direct IKF 4.2151e-4 A, NKF 0.4277 at r = 0.999999640; refined without series resistances by least worst beta(IC) error: 0.330 %; finalized the same way with RE, RB, RBM and IRB of steps 8 to 10 in place and RC = 9.979116e1 Ohm, where step 9 on this knee gives the same RC back (4 trial RC): 0.346 % |
| NKF | 0.42665 |  | 6 (Forward knee current) | forward Gummel (VCB = 0), 25 C | VEB 0.730..1.200 V, IC 5.564e-6..7.197e-3 A (above the beta peak) | 48 | direct IKF 4.2151e-4 A, NKF 0.4277 at r = 0.999999640; refined without series resistances by least worst beta(IC) error: 0.330 %; finalized the same way with RE, RB, RBM and IRB of steps 8 to 10 in place and RC = 9.979116e1 Ohm, where step 9 on this knee gives the same RC back (4 trial RC): 0.346 % |
| BR | 3.46976e-3 |  | 7 (Reverse base current) | saturation Gummel (VCB = +0.5 V), 25 C | VEB -0.300..0.590 V at VCB = 0.5 V, where the emitter junction carries at most 1% of IB (leakage region); BR also carries the collector junction's recombination current, so only BR > 0 is asked of it | 90 | worst relative IB residual 8.613e-5, least squares on IB relative, ISC = 0 |
| RE | 5.66403 | Ohm | 8 (Emitter resistance) | output characteristic where IC = 0 (open collector, IE = IB forced), 25 C | IB = 100 uA, 1000 uA, VEC 0.1578..0.1827 V | 2 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms VEC error over VT 2.1364e-3, 22 evaluations |
| RC | 99.79114 | Ohm | 9 (Collector resistance) | output, IB forced, 25 C | IB = 1 uA: VEC 0.200..0.250 V; IB = 10 uA: VEC 0.200..0.250 V, IC from IB to 90% of IC at VEC = 1 V (tangent) | 4 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms relative IC error 1.4682e-3, 18 evaluations |
| RB | 74.89996 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 3.437e-5..4.997e-3 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 3.2245e-4, 53 evaluations |
| RBM | 24.90486 | Ohm | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 3.437e-5..4.997e-3 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 3.2245e-4, 53 evaluations |
| IRB | 1.63755e-4 | A | 10 (Base resistance) | forward Gummel (VCB = 0), 25 C, as rBB1 = f(IB) | VEB 0.850..1.200 V, IB 3.437e-5..4.997e-3 A | 36 | bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms rBB1 error times IB over VT 3.2245e-4, 53 evaluations |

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

Temperature range played back: 25 C only (flow steps 11 to 14, temperature, are not built yet). Points above 125 C, once run, extrapolate the kit's models.
