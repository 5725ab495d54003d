# The flow as built

## 1. Design

gauge-sgp follows *Extraction flow of a natural vertical substrate PNP with the SGP model* step by
step, direct methods first. Every curve comes from gauge-sgp's own ngspice runs of the kit's device
(`sky130_fd_pr__pnp_05v5_W0p68L0p68` and `_W3p40L3p40`). The device is loaded from its section of
`libs.tech/combined/sky130.lib.spice`, written out as plain `.param` and `.include` lines.

Each step is a function of curves and earlier parameters, and it never changes an earlier step's
parameter. A parameter is written on the card only when it lies in its physical range and the card
plays back within its bounds against the kit on points that the fit did not use.

## 2. Benches (flow step 1, "Measurements")

All benches are in common collector. The collector is the substrate, so it sits at node 0 through
no ammeter at all. IC, wherever a bench needs it, is computed as IE - IB (the flow's "IC computed").
Biases are terminal differences with PNP signs. VEB > 0 forward-biases the emitter junction, and
VCB > 0 the collector junction.

The benches are listed in the table below.

| Bench                                      | Template          | Built | Fit points                                                                                                   | Unseen points (playback)            |
|--------------------------------------------|-------------------|-------|--------------------------------------------------------------------------------------------------------------|-------------------------------------|
| C(V)                                       | `decks/cv.sp`     | yes   | CBE at VEB -1.000..+0.400 V with VCB = 0, CBC at VCB -1.000..+0.400 V with VEB = 0, 50 mV steps, 1 MHz, 25 C | the 25 mV offsets, -0.975..+0.375 V |
| Gummel                                     | `decks/gummel.sp` | yes   | VE 0.200..1.200 V in 10 mV steps, VB = 0 (VCB = 0) and VB = -0.5 V (VCB = +0.5 V), VC = 0, 25 C              | the 5 mV offsets, 0.205..1.195 V    |
| output, Early, VBE(T), recovery, Delta-VBE |                   | no    |                                                                                                              |                                     |

Each C(V) bias point gives one `op` plot and one `ac` plot at 1 MHz, with 1 V AC on the base. The
`op` plot carries the biases and the simulator's temperature, read back from a `temper` source. CBE
is the emitter's AC current over w. CBC is the base's AC current less the emitter's, over w. The
collector is not probed. The kit's session runs the fit and the unseen points, and the card's
session runs the unseen points only.

The kit's model carries transit times (a diffusion capacitance) that the card of this release does
not, and the playback measures whatever difference that leaves. In run 7b112745 it was at most
0.07%, at the forward end of the CBC sweep of the large device.

The options gmin = 1e-15 S and abstol = 1e-15 A are each under 0.1% of the smallest current used.
In run 7b112745 that current was 2.97e-9 A, the AC current of the small device's CBE at
VEB = -1 V.

The Gummel bench gives one `dc` plot a (temperature, VB), with the emitter source swept. IE is the
emitter source's current and IB the base source's, and IC = IE - IB. The template loops over a
temperature list inside the session, and this release passes 25 C only. The options
gmin = 1e-18 S and abstol = 1e-18 A keep both terms under 0.1% of the smallest current of the
sweep at 25 C, the small device's IC at VEB = 0.20 V (1.18e-15 A in run 75a2c0af). The
saturation curve (VEB = VE + 0.5 V) is run on the kit only, and it is not used yet (section 7). A
card runs the forward curve alone, because without series resistances its saturation currents
run away at the top of the sweep.

The kit runs in one ngspice session a (device, section, bench), and the candidate card in one more.
A session is a `.control` script on one thread that writes an ASCII rawfile with one plot per
analysis. Every plot is checked against what the deck asked for (count, kind, points, bias,
temperature, frequency) before any number is used. A session whose log has an error line is neither
used nor cached.

## 3. Flow step 2, "Junction capacitances"

The step gives the parameters in the table below. CJS is written as 0, because the substrate is the
collector, and FC is written as 0.5.

| Parameter | Unit | Data              | Method         | Range         |
|-----------|------|-------------------|----------------|---------------|
| CJE       | F    | CBE(VEB), VCB = 0 | exp(intercept) | > 0, <= 10 pF |
| VJE       | V    | CBE(VEB), VCB = 0 | maximum \|r\|  | 0.2..1.2      |
| MJE       |      | CBE(VEB), VCB = 0 | -slope         | 0.05..0.95    |
| CJC       | F    | CBC(VCB), VEB = 0 | exp(intercept) | > 0, <= 10 pF |
| VJC       | V    | CBC(VCB), VEB = 0 | maximum \|r\|  | 0.2..1.2      |
| MJC       |      | CBC(VCB), VEB = 0 | -slope         | 0.05..0.95    |

The slides' expression did not survive the text extraction. It is derived here from the
Gummel-Poon depletion capacitance. For V < FC*VJ the capacitance is C = CJ (1 - V/VJ)^(-MJ), whose
logarithm is the line ln C = ln CJ - MJ ln(1 - V/VJ). The step's items are run as follows:

1. ln C is regressed against ln(1 - V/VJ) for a trial VJ.
2. VJ is iterated to the maximum correlation |r| over the card's VJ range, on a grid of 201 points
   followed by at most 60 golden-section steps. Both limits are counts.
3. The slope gives MJ (slope = -MJ).
4. The intercept gives CJ (intercept = ln CJ).
5. "Finalize by a global optimization if needed" is not run. The direct method is the result.

Only fit points below FC*VJ are used. Because that set depends on VJ, the search starts on the
points at V <= 0 and is repeated on the points below FC*VJ of the last VJ until the set no longer
changes, within 20 rounds. A maximum on a bound of the search is undecided, as is a set that does
not settle or one of fewer than three points, and the card is then not written.

## 4. Flow step 3, "Forward collector current"

NF is fixed at 1 and written on the card, as the flow demands. With VCB = 0 and no high injection,
the Gummel-Poon collector current is IC = IS (exp(VEB/VT) - 1) (1 - VEB/VAR), so the normalised
current IC / (exp(VEB/VT) - 1) is a straight line in VEB with intercept IS and slope -IS/VAR. VT is
kT/q with ngspice's own constants, at the bench temperature.

The ideal region is the set of forward fit points with IC >= 100 pA and VEB <= 0.70 V. The floor is
the one of the playback window, below which no figure is judged. The top is below 0.01 IKF on both
devices, so high injection does not bend the line. The tangent of the flow is the least-squares
line over that region. A rising line (no finite VAR), a non-positive intercept or fewer than three
points is undecided, and the card is then not written. "Finalize by a global optimization if
needed" is not run, and each parameter's provenance says so.

The step gives the parameters in the table below.

| Parameter | Unit | Data                         | Method      | Range           |
|-----------|------|------------------------------|-------------|-----------------|
| IS        | A    | forward Gummel, ideal region | intercept   | > 0, <= 1e-12 A |
| VAR       | V    | forward Gummel, ideal region | -IS / slope | > 0, <= 1000 V  |

The kit's collector current rises with an ideality a little above 1, which a card with NF = 1
carries through VAR. On the small device this gives VAR = 1.344 V against 3.761 V on the large
device (run 75a2c0af). The small device's VAR lies just above the top of the sweep (1.2 V), where
(1 - VEB/VAR) falls to 0.11, so the card must not be used beyond the window that it is played
back on until steps 6 to 10 are built.

## 5. Flow step 4, "Forward base current"

The base current of the card is IB = IS/BF (exp(VEB/VT) - 1) + ISE (exp(VEB/(NE VT)) - 1). Divided
by (exp(VEB/VT) - 1) it is a line in x = (exp(VEB/(NE VT)) - 1) / (exp(VEB/VT) - 1), with intercept
IS/BF and slope ISE. The flow writes x as exp((VEB/VT)(1/NE - 1)), which is the same line with the
-1 terms dropped. They are kept here because ngspice keeps them, so a known card is recovered
exactly. The step's items are run as follows:

1. IB / (exp(VEB/VT) - 1) is regressed against x for a trial NE, over the ideal region of step 3.
2. NE is iterated to the maximum correlation r over the card's NE range, on a grid of 301 points
   followed by at most 60 golden-section steps. The signed r is used, because a negative slope
   would be a negative ISE. A maximum on a bound of the range is undecided.
3. The intercept gives BF = IS / intercept, with step 3's IS.
4. The slope gives ISE.
5. "Finalize by a global optimization if needed" is not run.

The step gives the parameters in the table below.

| Parameter | Unit | Data                         | Method            | Range          |
|-----------|------|------------------------------|-------------------|----------------|
| BF        |      | forward Gummel, ideal region | IS / intercept    | > 0, <= 10000  |
| ISE       | A    | forward Gummel, ideal region | slope             | > 0, <= 1e-9 A |
| NE        |      | forward Gummel, ideal region | maximum r over NE | 1..4           |

IB's ideal term is where NF = 1 costs most on the small device. The collector current is divided by
qb, so its excess ideality is absorbed by VAR through q1 = 1/(1 - VEB/VAR). The base current's
ideal term IS/BF exp(VEB/VT) is not divided by qb, so no parameter of the card bends it. The kit's
small device carries an ideality above 1 in both currents, and on the card only the leakage term
(ISE, NE) is left to follow it in IB, while that term has its own shape and dominates at low VEB.
The small device's worst IB error in run 75a2c0af is 0.72% against 0.10% on the large device,
and its IB fit has the larger residual (0.93% against 0.12%). For the whole playback window, the
architecture (section 6) puts the small device's best worst-case IB error at 2.7 to 4.5%, from a
minimax on the kit's equations, and the smaller points of the design review put it at 4.1 to 5.1%,
which reaches the 5% bound. This figure is the one to watch when the window widens.

## 6. The card and its proof

The card (`build/cards/DEVICE/SECTION.spice`) holds the parameters of sections 3 to 5 and defaults
for the rest. Its `.model` switches, and the rule that a netlist must name its subcircuit
`DEVICE_sgp` to use it, are given in section 3 of the README.

A parameter outside its range is a miss. When all parameters lie in their ranges, the candidate
card is run on the C(V) and Gummel benches at the unseen points and compared with the kit's run.
The figures are listed in the table below.

| Figure         | Curve                    | Value                                                             |
|----------------|--------------------------|-------------------------------------------------------------------|
| `cbe_err_pct`  | CBE(VEB)                 | worst \|card - kit\| / \|kit\| over the unseen points, in percent |
| `cbc_err_pct`  | CBC(VCB)                 | worst \|card - kit\| / \|kit\| over the unseen points, in percent |
| `ic_err_pct`   | forward Gummel, IC(VEB)  | the same, at equal VEB, over the window                           |
| `ib_err_pct`   | forward Gummel, IB(VEB)  | the same, at equal VEB, over the window                           |
| `beta_err_pct` | forward Gummel, beta(IC) | the same, at equal IC, over the window                            |

The window of the Gummel figures is the set of unseen forward points where the kit's IC is at least
100 pA and VEB is at most 0.70 V. It widens to the whole sweep as steps 6 to 10 are built. beta is
compared at equal IC, because a circuit sets the current and not the voltage. The card's beta(IC)
on its unseen points within 0.10 V of the window is interpolated linearly in ln IC at each of the
kit's IC values. A table whose IC does not rise, or a kit IC outside it, is never extrapolated. The
figure is then not a number, which is a miss, and the card is not written. An empty window, or a
current of either run that is not a number, means the playback could not run.

Each figure is judged against its spec row's bound, which is read from signoff's files so that it
is written once. A figure above its bound, or one that is not a number, is a miss. A card that
misses goes to `build/rejected/`, and its misses go to the pair's miss file and the printed `MISS`
lines. It stands on `signoff/pending` as `gauge-sgp:cards:DEVICE/SECTION/present`.

## 7. Steps not built

Steps 5 to 14 are not built, and each is a row of `signoff/pending`. The next slice adds the Early
and output benches with steps 5 (VAF), 6 (IKF and NKF, before any resistance) and 7 (BR), the
replay of the saturation curve, and beta(IC) over the whole Gummel sweep.
