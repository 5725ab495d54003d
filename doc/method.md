# The flow as built

## 1. Design

gauge-sgp follows *Extraction flow of a natural vertical substrate PNP with the SGP model* step by
step, direct methods first. Every curve comes from gauge-sgp's own ngspice runs of the kit's device
(`sky130_fd_pr__pnp_05v5_W0p68L0p68` and `_W3p40L3p40`). The device is loaded from its section of
`libs.tech/combined/sky130.lib.spice`, written out as plain `.param` and `.include` lines.

Each step is a function of curves and earlier parameters, and it never changes an earlier step's
parameter. The one exception is step 6's own last item, which fits the knee again once steps 8 to 10
have given the series resistances (section 10). A parameter is written on the card only when it lies
in its physical range and the card plays back within its bounds against the kit on points that the
fit did not use.

## 2. Benches (flow step 1, "Measurements")

All benches are in common collector. The collector is the substrate, so it sits at node 0 through
no ammeter at all. IC, wherever a bench needs it, is computed as IE - IB (the flow's "IC computed").
Biases are terminal differences with PNP signs. VEB > 0 forward-biases the emitter junction, and
VCB > 0 the collector junction.

The benches are listed in the table below.

| Bench               | Template                  | Built | Fit points                                                                                                    | Unseen points (playback)                                            |
|---------------------|---------------------------|-------|---------------------------------------------------------------------------------------------------------------|---------------------------------------------------------------------|
| C(V)                | `decks/cv.sp`             | yes   | CBE at VEB -1.000..+0.400 V with VCB = 0, CBC at VCB -1.000..+0.400 V with VEB = 0, 50 mV steps, 1 MHz, 25 C  | the 25 mV offsets, -0.975..+0.375 V                                 |
| Gummel, forward     | `decks/gummel.sp`         | yes   | VE 0.200..1.200 V in 10 mV steps, VB = 0 (VCB = 0), VC = 0, at -40 -20 0 25 50 75 100 125 150 C               | the 5 mV offsets, 0.205..1.195 V, 25 C                              |
| Gummel, saturation  | `decks/gummel.sp`         | yes   | VE -0.800..1.200 V in 10 mV steps, VB = -0.5 V (VCB = +0.5 V, VEB = VE + 0.5 V), VC = 0, 25 C                 | the 5 mV offsets, VEB -0.295..1.695 V                               |
| Early               | `decks/early.sp`          | yes   | VEB held at 0.60, 0.70, 0.80 and 0.90 V, VB 0..+4 V in 50 mV steps (VCB 0..-4 V), VE = VB + VEB, VC = 0, 25 C | VEB 0.65, 0.75 and 0.85 V                                           |
| output              | `decks/output.sp`         | yes   | IB forced at 10 nA, 100 nA, 1 uA and 10 uA, VEC 0..5 V in 50 mV steps, VC = 0, 25 C                           | IB 30 nA, 300 nA and 3 uA, VEC >= 0.2 V                             |
| open collector      | `decks/open_collector.sp` | yes   | IE = IB forced at 100 uA and 1 mA, VC = 0, 25 C, one operating point each (the kit only)                      | none                                                                |
| VBE(T)              | `decks/vbe_t.sp`          | yes   | none                                                                                                          | IE = 10 uA forced, VB = VC = 0, at -40 -20 0 25 50 75 100 125 150 C |
| recovery, Delta-VBE |                           | no    |                                                                                                               |                                                                     |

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

The Gummel bench gives one `dc` plot of the forward curve (VB = 0) at each temperature of the flow's
list, -40, -20, 0, 25, 50, 75, 100, 125 and 150 C, and then one of the saturation curve
(VB = -0.5 V) at 25 C, the one temperature where that curve is fitted and played back. The emitter
source is swept. IE is the emitter source's current and IB the base source's, and IC = IE - IB.
Running the saturation curve at 25 C only halves the kit session's time against a saturation
curve at every temperature. The fit and the playback use only the points where the kit's IC is at
least 100 pA, at every temperature. The options gmin = 1e-18 S and abstol = 1e-18 A keep both
terms under 0.1% of the smallest current used there, which is IB at the first such point,
5.9e-12 A at the least over both devices, the nine sections and the nine temperatures (at 125 C,
in run 936ec7f4 of commit faa4b85). At -40 C the kit's IC at the bottom of
the sweep falls below abstol (2.4e-20 A at VEB = 0.205 V on the small device at tt), and those
points are never read. The saturation curve starts at VE = -0.8 V, as the reference flow's
measurement list sweeps it, because flow step 7 reads its leakage region below VEB = 0.65 V. A card
runs both curves on their unseen points at 25 C. Its forward curve goes on past the sweep to
VE = 1.295 V, and those ten points serve only the card's beta(IC) table (section 12), so that the
table reaches the kit's IC at 1.195 V when the card's IC there is a little lower.

The VBE(T) bench forces IE = 10 uA into the emitter through a 0 V ammeter, with the base at 0 V
through another and the collector at node 0, and gives one `op` plot at each temperature of the
list. VEB is read directly. A read IE more than 1e-6 from the forced one, in relative terms, or an
IB outside 0..IE, is an error. The bench has no fit points. Both the kit's session and the card's
run it, and it gives the figure of use case 2 (section 11).

The Early bench stacks the emitter source on the base source, so VE = VB + VEB holds exactly while
VB is swept. IE is the emitter source's current, IB follows from the base node's balance as
i(vb) - i(ve), and IC = IE - IB. The output bench draws the forced base current through a 0 V
ammeter, which reads IB. A read IB more than 1e-6 away from the forced one, in relative terms, is
an error. VEB is kept at every output point.

The open-collector bench feeds the emitter and draws the base with the same current, from two
transconductances on one control source, so IC = IE - IB = 0 and VEC is the point of the output
characteristic where IC = 0. Each current gives one `op` plot, and the read IE and IB must each be
the forced current to 1e-6, relative. The forced nodes are tied to ground through 1 TOhm, because
they float while the other benches of the session run and ngspice then finds the matrix singular
(in a run of all nine sections before the ties, of a working tree that was not committed, four
sessions of the large device failed so). The
leak at 2 V is 2 pA, 2e-8 of the lower current. Only the kit's session runs this bench.

The kit's benches of one (device, section) run in one ngspice session, and the candidate card's in
one more, so the kit is loaded once a pair. `decks/session.sp` loads the models and takes the bench
templates in the order C(V), Gummel, Early, output, open collector, VBE(T). Each bench keeps its own
instance and sources, named with its own suffix (`_cbe`, `_cbc`, `_gum`, `_ear`, `_out`, `_oc`,
`_vbt`),
and shares only ground and the temperature readback with the others. It sets its options and
temperature inside its own `.control` block, writes only its own vectors and puts its sources back
to rest at the end. A dot
card in a bench template would hold for the whole session, so such a template is refused. A session
runs on one thread and writes an ASCII rawfile with one plot per analysis. Every plot is checked
against what its bench asked for (count, kind, points, bias, temperature, frequency) before any
number is used, so a bench whose plots are missing or out of order stops the fit. A session whose
log has an error line is neither used nor cached.

The tt cards of commit d13ce34 (run bf09cd9c), which ran eight sessions a pair, are kept in
`tests/cases/one_session` with the script that made them. A test holds each parameter of steps 2
to 7 on the tt cards of the current tree to within 0.1% of them. Their playback figures were taken
on the narrowed windows of a card without series resistances, so they are no longer compared.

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
5. "Finalize by a global optimization if needed" is run as least squares on the C(V) fit points
   below FC*VJ, as described below.

Only fit points below FC*VJ are used. Because that set depends on VJ, the search starts on the
points at V <= 0 and is repeated on the points below FC*VJ of the last VJ until the set no longer
changes, within 20 rounds. A maximum on a bound of the search is undecided, as is a set that does
not settle or one of fewer than three points, and the card is then not written.

Item 5 starts from the direct result and fits CJ, VJ and MJ together by bounded least squares of
the relative capacitance error, ln CJ within a factor 100 of the direct CJ (and at most 10 pF), VJ
and MJ within their card ranges, at most 600 evaluations a round. The first round takes the points
below FC*VJ of the direct VJ, every later round those below FC*VJ of the VJ fitted last, and the
rounds end when that set repeats, within 20 rounds, so that every fit point below the finalized
card's FC*VJ has been fitted. The card's capacitance is taken as ngspice evaluates it, with the
linear extension above FC*VJ, so that a point which a trial VJ moves past FC*VJ keeps a defined
residual.

Both results are then judged by their worst relative error on the union of the two point sets,
every fit point below FC*VJ of the direct VJ or of the finalized VJ, so that a finalized VJ which
drops a point from its own set can't win by that alone. The finalized values are kept only where
that error is lower. An equal error, or one that is not a number, keeps the direct values. The
report gives the direct and finalized values, both worst errors and the choice, and flags a
finalized value more than a factor 2 from its direct one, in either direction. A fit that fails
(fewer than three points below FC*VJ, or a direct result outside the card's ranges), ends on a
bound or does not settle keeps the direct values, judged on their own points, and the report says
why.

A curve that is garbled (unequal lengths, no points, a value that is not finite, a capacitance not
above zero) stops the fit with exit 2 before step 2 runs, because it is a broken bench and not an
undecided step.

On the kit the direct result is already close to the optimum of its own fit points. At tt in run
7e3f0448, item 5 took one round of 17 to 39 evaluations on each junction of both devices, moved no
parameter in its fifth digit and left every worst error below 5e-4 %. The finalized values were
kept on both junctions of the small device and on the collector junction of the large one, and the
direct values on the large device's emitter junction, where the finalized worst error was not
lower. The kit's junction parameters are written at TREF = 30 C, and SPICE's temperature scaling
takes the small device's VJC of 0.54 V to 0.5521 V at the 25 C bench, which is the value that step
2 returns.

The card's worst CBC error on the unseen points, at VCB = +0.375 V, comes from elsewhere. It was
0.1965% on the small device at tt in run 936ec7f4, when that card carried an RB of 35.6 kOhm in
series with the collector junction (section 9), and 0.0352% in run 7e3f0448 with the nested form's
RB of 332.6 Ohm. The rest is the kit's transit time (section 2), which the card does not carry.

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
(1 - VEB/VAR) falls to 0.11. Step 6 takes that into account through IC* and beta*, and the card must
not be used beyond the windows that it is played back on.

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

## 6. Flow step 5, "Forward Early voltage"

With the collector junction reverse biased and no high injection, q1 = 1/(1 - VCB/VAF - VEB/VAR),
so IC/IC0 = 1 - VCB/(VAF (1 - VEB/VAR)) at a held VEB, with IC0 the current at VCB = 0. The slope of
IC/IC0 against VCB is therefore -1/(VAF (1 - VEB/VAR)), and the step takes
VAF = -1/(slope (1 - VEB/VAR)) with step 3's VAR. The bare slope would put VAF off by the factor
1 - VEB/VAR, 0.55 on the small device at 0.60 V (review O2).

The curve is the Early curve at the lowest fit VEB, 0.60 V, where IC is 4 nA on the small device and
37 nA on the large one, far below the knee. The slope is the least-squares line over the 81 points
of VCB 0..-4 V. A slope that is not negative (IC does not rise with reverse VCB), VEB at or above
VAR, or a garbled curve is undecided. The finalizing fit of the flow is not run.

The step gives the parameter in the table below.

| Parameter | Unit | Data                | Method                     | Range           |
|-----------|------|---------------------|----------------------------|-----------------|
| VAF       | V    | Early, VEB = 0.60 V | -1 / (slope (1 - VEB/VAR)) | > 0, <= 10000 V |

In run 4fc34c1a VAF came out 236.4 V on the small device (the bare slope gives 130.9 V) and
114.3 V on the large one (96.0 V). The kit's Early slope hardly moves with VEB, while the card's
moves as 1/(1 - VEB/VAR). The card's slope is therefore right at 0.60 V and steeper above it, by
1.4 times at 0.80 V on the small device.

## 7. Flow step 6, "Forward knee current"

The step works on beta against IC, never on the Gummel plot against VEB, and before any series
resistance is fitted. Its items are run on the forward fit points above the maximum of beta (the
high-current side of the peak, VEB 0.73..1.20 V at tt), with IC >= 100 pA:

1. VBEi = VT ln(BF IB / IS), from IB with the recombination current neglected. The resistive drops
   are thereby left out.
2. IC* = IC / (1 - VBEi/VAR) and beta* = beta / (1 - VBEi/VAR), corrected by step 3's VAR.
3. With x = BF/beta*, ngspice's qb = q1 (1 + (1 + 4 q2)^NKF)/2 gives
   (2x - 1)^(1/NKF) - 1 = 4 IC* x / IKF. NKF is taken at the maximum correlation of the left side
   against IC* x (76 trial values over 0.25..1.0, then golden-section steps), and IKF = 4/slope.
   With NKF = 0.5 this is the flow's line IC* = IKF (BF/beta* - 1).
4. The flow's item 6, a global optimization of IKF on beta(IC) at high IC, is run over IKF and NKF
   together. It minimises the worst relative error of the card's beta against the kit's at equal IC
   over the same points, with every earlier parameter held. The card's beta(IC) comes from its own
   equations at VCB = 0, solved for VEB by at most 56 Newton steps kept inside a bracket. Each
   solve starts from the VEB that the same point took in the trial before, and one that does not
   settle fails.

The card's beta at a fixed IC rises with IKF, so at a fixed NKF every error rises with ln IKF and
the worst error is least where the greatest and the least error sum to zero. That root is found over
IKF from a quarter to four times the direct value by regula falsi with the Illinois halving. A
bisection follows any three steps that failed to halve the bracket, so at most 140 steps bring the
bracket to 1e-10 in ln IKF, and the root is taken where the sum is within 1e-11 of zero. NKF is
searched outside it over 0.25..1.0 by 16 trial values and at most 30 golden-section steps on that
least worst error. A search that runs out of its steps fails.

The root search at each trial NKF is started from the roots already found at the NKF tried before.
The expected ln IKF is interpolated in NKF between the nearest root below and the nearest above, or
extrapolated from the two nearest on one side, and the slope of the sum against ln IKF is taken from
the nearest root. The first probe is made at the expected root. The bracket is then closed from it
in steps that grow fourfold, the first 1.25 times the step that the slope predicts, and it ends at
the box's edge where the root lies beyond. The sum rises with ln IKF, so it has one root in the box,
and a bracket whose ends differ in sign holds that root whichever probes closed it. The warm search
therefore returns the root and the edge of the cold one. The test
`s06_knee::tests::a_warm_ikf_search_finds_the_cold_root_in_fewer_probes` holds the warm result to
the cold one within 1e-9 from six starts at each of three NKF, with fewer probes from the three
starts that lie near the root. Step 14 runs the search at one held NKF, so its calls start cold.

Each call reports its count of card beta evaluations. In the `make bench` of run 7e3f0448 a call of
the step at 25 C took 8024 to 9937 evaluations and 6.4 to 10.3 ms on one core, within the
architecture's 20 ms, with 8648 on the small device and 8481 on the large one at tt. Before the warm
start, in the `make bench` of run 936ec7f4, a call took 16.1 to 26.2 ms.

A result on an edge is undecided in the cases listed in the table below. The NKF search closes on
an edge of IKF from the inside, to about 1e-6 in ln IKF, so a best IKF within 1e-4 in ln IKF of an
edge is taken as on it. The golden-section steps approach a bound of NKF without reaching it, so a
best on a bound is given as that bound when it lies within one trial step (0.05) of it.

| Best lies                                                   | Undecided | Value given  |
|-------------------------------------------------------------|-----------|--------------|
| on, or within 1e-4 in ln of, an edge of the IKF box         | IKF       | the edge     |
| within 1e-4 in ln above the least IKF that reaches every IC | IKF       | the best IKF |
| on a bound of 0.25..1.0                                     | NKF       | the bound    |
| next to an NKF where the card reaches the data nowhere      | NKF       | the best NKF |

This search replaced 6 rounds of a 41 x 41 grid over ln IKF and NKF, each box a quarter of the one
before. Both are compared on the tt curves of the kit in the table below, with steps 3 and 4 held,
as printed by the test `knee_ngspice::step_6_matches_the_nested_grids_on_the_kit_at_tt` at commit
8763175, whose Gummel curves still came from the session of that bench alone.

| Device | Search                   | IKF (A)    | NKF      | Worst beta error | Card beta evaluations |
|--------|--------------------------|------------|----------|------------------|-----------------------|
| small  | nested grids             | 1.06035e-4 | 0.478699 | 4.4906%          | 465007                |
| small  | golden section, Illinois | 1.06049e-4 | 0.478712 | 4.4900%          | 25832                 |
| large  | nested grids             | 4.23717e-4 | 0.428253 | 0.3304%          | 477535                |
| large  | golden section, Illinois | 4.23742e-4 | 0.428258 | 0.3303%          | 25137                 |

Note that a beta(IC) which only an NKF above 1 would fit is reported as undecided on IKF, at the low
edge of the box, and not on NKF. A card with NKF above 1 has IC falling with VEB at high injection,
so every card of NKF below 1 misses such data by about 100%.

The step gives the parameters in the table below.

| Parameter | Unit | Data                                | Method                                     | Range       |
|-----------|------|-------------------------------------|--------------------------------------------|-------------|
| IKF       | A    | forward Gummel, above the beta peak | 4 / slope, then the least worst beta error | > 0, <= 1 A |
| NKF       |      | forward Gummel, above the beta peak | maximum r, then the least worst beta error | > 0, <= 1   |

The results of run e039c8d2 are listed in the table below.

| Device | Direct IKF (A) | Direct NKF | IKF (A)   | NKF    | Worst beta error on the fit points |
|--------|----------------|------------|-----------|--------|------------------------------------|
| small  | 7.604e-5       | 0.4501     | 1.0605e-4 | 0.4787 | 4.49%                              |
| large  | 4.215e-4       | 0.4277     | 4.2374e-4 | 0.4283 | 0.33%                              |

The direct values alone give a beta(IC) error of 7.1% on the small device, because the card carries
the kit's ideality above 1 through VAR = 1.344 V, which drives q1 towards 3.5 at the top of the
sweep. The large device's NKF lies near its model's own 0.426.

## 8. Flow step 7, "Reverse base current"

On the saturation curve (VCB = +0.5 V) the card's base current is
IB = IS/BF (e^x - 1) + ISE (e^(x/NE) - 1) + IS (e^(VCB/VT) - 1)/BR, with x = VEB/VT and ISC = 0. In
the leakage region the last term carries IB. The region is the set of saturation fit points where
the first two terms, from steps 3 and 4, carry at most 1% of the measured IB. 1/BR comes from a
least-squares fit of the relative IB error, which is linear in 1/BR. Fewer than 5 points, or a
1/BR that is not positive, is undecided.

The step gives the parameter in the table below.

| Parameter | Unit | Data                              | Method                        | Range |
|-----------|------|-----------------------------------|-------------------------------|-------|
| BR        |      | saturation Gummel, leakage region | least squares on IB, relative | > 0   |

On this kit the collector junction's base current at VCB = +0.5 V is about a thousand times
IS e^(VCB/VT), because the kit's model carries a recombination current there. BR takes it, so BR
comes out 9.81e-4 on the small device (VEB -0.30..0.64 V, 95 points) and 3.47e-3 on the large one
(VEB -0.30..0.59 V, 90 points) in run 4fc34c1a. Only BR > 0 is asked of it.

## 9. Flow steps 8 to 10, series resistances

The series resistances come last, each by a global optimization on the curve that the flow names,
with every DC parameter of steps 3 to 7 held. The fits are bounded least squares, a
Levenberg-Marquardt solver (crate `levenberg-marquardt` on nalgebra) on parameters mapped into their
boxes by x = lo + (hi - lo)(1 + sin u)/2. Each fit is limited by its count of residual evaluations,
and a fit that has not converged within it is a miss. A parameter that ends within 1e-6 of its box's
width from a bound is not decided by the data. The report flags it, and step 10 answers it as
described below. The card's currents in these fits come from its own DC equations, ngspice's BJT
level 1 at TNOM solved in `src/sgp.rs` for the two internal junction voltages. A test holds that
solve to within 1e-5 of ngspice's own run of a known card, on every Gummel and output point.

The three steps are listed in the table below.

| Step | Parameters   | Curve                                                              | Residual             | Box                                               | Count  |
|------|--------------|--------------------------------------------------------------------|----------------------|---------------------------------------------------|--------|
| 8    | RE           | open collector (IC = 0) at IB = 100 uA and 1 mA                    | VEC error / VT       | 0..10 kOhm                                        | 400    |
| 9    | RC           | output at IB = 1 and 10 uA, from IC = IB to 90% of IC at VEC = 1 V | relative IC error    | 0..10 kOhm                                        | 400    |
| 10   | RB, RBM, IRB | rBB1 = f(IB), forward Gummel at VEB 0.85..1.2 V                    | (rbb - rBB1) IB / VT | RB 0..100 kOhm, RBM 0..RB, IRB 1 nA..1 A (ln IRB) | 20 000 |

Step 8 reads the output characteristic where IC = 0, the open-collector VEC. There IE = IB, so
VEC is the intrinsic offset plus IB RE, and RC and RB carry no part of it. The currents are high
because the card's own offset differs from the kit's by about 0.3 mV at low current, while IB RE
is at most 54 uV on the large device at 10 uA. In one ngspice run of an open-collector deck
outside the product, the kit's offset less that of a card of steps 2 to 7 at tt grew from -0.27 mV
at 10 nA to +5.40 mV at 1 mA on the large device, and to +223 mV on the small one. A 10 kOhm RE
would drop 1 V at 100 uA, more than the whole VEB span of the Gummel's top, so a value on the upper
bound is a failed fit.

Step 9 fits the tangent of the output characteristic at low VEC, where the collector resistance
sets how fast IC rises from IB to its active value. RE is held from step 8.

Step 10 takes the flow's rBB1 = (VEB - VEBi)/IB - RE IE/IB. VEBi comes from IB through the held
base-current equation, IS/BF (e^(VEBi/VT) - 1) + ISE (e^(VEBi/(NE VT)) - 1), which holds because
the card's IB is not divided by qb. The measured IE stands in for the flow's (1 + BF) IB, because
beta falls below BF above the knee. ngspice's base resistance in its IRB form is fitted to that
plot. The residual is weighted by IB/VT, so each point counts by the relative base-current error
that it makes at equal VEB, and the low-current end, where rBB1 is a small voltage over a small
current, does not lead the fit. RBM is fitted as its share of RB, which keeps RBM <= RB.

Where the IRB form leaves RB or IRB on its bound, or the RBM share on either of its bounds (RBM = 0,
or RBM = RB, which leaves IRB without effect), step 10 fits the nested form instead: a constant
base resistance, RB alone, with RBM = RB and no IRB on the card. ngspice then takes
rbb = RBM + (RB - RBM)/qb, which is RB at every current. The nested fit starts from the mean of
rBB1 weighted by IB^2, in the same box and to the same count. The report says which form the card
carries and why, and gives both forms' residuals. A parameter of steps 8 to 10 that still ends on
its bound, the nested RB included, is a miss, and the card is not written. A card of constant rbb
(`tests/cases/resistances/known_r_nested.spice`, RB = RBM = 500 Ohm) run through ngspice is held by
the test `resistances_ngspice::step_10_takes_the_nested_form_on_a_card_of_constant_rbb` to come
back in the nested form with RB within 1%.

The results at tt in run 7e3f0448, with step 6 finalized (section 10), are listed in the table
below.

| Parameter | Small device           | Large device |
|-----------|------------------------|--------------|
| RE        | 223.8 Ohm              | 5.664 Ohm    |
| RC        | 693.6 Ohm              | 99.79 Ohm    |
| RB        | 332.6 Ohm              | 74.90 Ohm    |
| RBM       | 332.6 Ohm (RBM = RB)   | 24.90 Ohm    |
| IRB       | none (the nested form) | 1.638e-4 A   |

On the small device the IRB form leaves IRB on its lower bound of 1 nA in all nine sections of run
7e3f0448, so step 10 takes the nested form, with RB = RBM from 328.2 to 336.7 Ohm. At tt the rms of
rBB1 error times IB over VT is 9.13e-2 for the nested form against 2.43e-2 for the IRB form with
IRB on its bound. That IRB form acts as an rbb falling with IB across the whole window
(RB = 35.6 kOhm and RBM = 271.7 Ohm at tt in run 936ec7f4), and it carried the difference between
the kit's base current and the card's held base-current equation at moderate injection, where the
kit's NF is above 1 (review R8-6). The constant rbb can't carry it, and the small card misses use
case 1 in every section (section 13). On the large device the IRB form is decided in every section.

## 10. Flow step 6, item 6, with the series resistances

Step 6 is fitted on beta(IC) at VCB = 0 before any series resistance, as the flow asks. At the top of
that sweep the drop IC RC forward-biases the device's internal collector junction, so beta falls for
quasi-saturation as well as for high injection, and step 6 puts both into IKF and NKF. The card's
own RC would then count the quasi-saturation a second time (review H4, R8-1). In a run of all nine
sections before this change (run 91e9e57b) the large device's card missed at ss (beta 6.77%) and fs
(IC 22.7% at VEB = 1.195 V), where IC at the top of the sweep is largest.

The flow's item 6 of step 6, the global fit of the knee on beta(IC) at high IC, is therefore run
again once steps 8 to 10 have given the resistances. The finalization takes the points and the search
of section 7 (the least worst beta error over IKF and NKF, the same edges undecided), with the
card's beta at each data IC solved with RE, RC, RB, RBM and IRB in place at VCB = 0. That solve is a
Newton solve of the two internal junction voltages with IC forced (`sgp::at_ic_vcb`), whose
Jacobian comes from the partial derivatives of the card's equations, at the cost of one evaluation
of the card a step where forward differences take three. RE moves VEB only, so it takes no part.
Each point's solve starts from the solution of its trial before, and a start that leaves the Newton
steps unsettled is solved again from low injection before the point counts as out of the card's
reach. Steps 8, 9 and 10 are then fitted again on the finalized knee.

RC couples the two, because step 9's tangent at IB = 10 uA lies near the knee. Let g(RC) be step 9's
RC on the knee finalized with RC held. The card's RC is the fixed point RC = g(RC), found as a root of
g(RC) - RC in the steps listed in the table below. Alternating the two fits, which was tried first in
runs of an uncommitted tree, settled in 2 to 4 rounds at tt but swung with a growing amplitude at ss
and fs on the large device, where g falls by about 10 Ohm for each Ohm of RC near the root (a scan of
g at fs in the same tree: g(95) = 108.9 Ohm, g(100) = 55.5 Ohm).

| Step      | Rule                                                                                                                       | Count      |
|-----------|----------------------------------------------------------------------------------------------------------------------------|------------|
| lower end | RC = 0, where g >= 0 because step 9's RC is never negative                                                                 | 1          |
| upper end | from g(0) upward by 5% a step, to the first RC with g(RC) <= RC or a failed finalization                                   | at most 40 |
| root      | Illinois steps with a bisection after three that fail to halve the bracket                                                 | at most 60 |
| end       | a trial within 1e-6 of the root, or the bracket within 1e-7 of RC at an end with a value                                   |            |
| settled   | step 8 gives back the held RE, step 9 the held RC, and step 10 the held RB, RBM and IRB in the held form, each within 1e-5 |            |

A finalization that is undecided at a trial RC counts as above the root, because the card's beta then
falls too early for any knee in the box. The trial of least |g(RC) - RC| / RC is kept. Where it is
not settled, g has jumped across RC and the two fits never agree, which is a miss. Every parameter
keeps its own curve, so no two are fitted together on the Gummel plot, which the flow's conclusion
warns against.

At each trial RC, RE and the base resistance are first brought to their own fixed point, so that g
is a function of the trial RC alone. Step 10's rBB1 takes RE IE/IB off VEB, so step 10's RB falls by
about IE/IB for each Ohm added to RE, about 12 Ohm on the large device, and the knee follows RB. In
run 936ec7f4 each trial held RE, RB, RBM and IRB from the trial before, so g at one RC depended on
the trial run last. At the large device's fs the bracket then closed on a jump of g across RC, with
RC held at 98.01 Ohm, step 9 giving 101.51 Ohm and step 10's RB 12.5% from the RB held, and the card
was not written. The fixed point of RE at one trial RC is found in the steps listed in the table
below. Each pass finalizes the knee with RC, the held RE and step 10's base resistance at that RE,
and then fits steps 8 to 10 on that knee. The excess of step 8's RE over the held RE falls as the
held RE rises.

| Step    | Rule                                                                                                                                                                | Count                            |
|---------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------|----------------------------------|
| start   | RE interpolated in RC between the nearest trials below and above, or that of the nearest trial, with the nearest trial's IKF as the centre of the box and its slope | 1                                |
| pass    | the held RE moved along the latest falling secant of the excess, or along the start's slope (-1 is the plain pass) before there is one                              | at most 30 finalizations a trial |
| bracket | once the excess has changed sign, an Illinois step wherever the secant leaves the bracket                                                                           |                                  |
| failure | a failed finalization moves the held RE halfway back to the best pass, and a failure at the first pass fails the trial RC                                           |                                  |
| end     | the excess within 1e-6 of RE (1e-3 Ohm at least), or the bracket within 1e-6                                                                                        |                                  |
| kept    | the pass of least excess                                                                                                                                            |                                  |

A card of the same form (`tests/cases/resistances/known_r.spice`) run through ngspice, with the knee
started 50% off in IKF and 0.04 off in NKF, comes back with IKF, NKF and all five resistances within
1e-5 (test `resistances_ngspice::step_6_finalized_with_steps_8_to_10_returns_the_known_knee`). The
large device's fs curves are recorded in `tests/cases/rounds`, made by its `make.sh` from commit
e44d0d8. On them the test `rounds_fs::the_large_device_at_fs_settles` holds the gaps of RE, RC and
the base resistance each within 1e-5, and
`rounds_fs::the_finalized_knee_does_not_depend_on_its_start` holds the finalized knee within 1e-9
from five starts of 0.83 to 2 times the settled IKF.

The results of run 7e3f0448 are listed in the table below. The worst beta error is the
finalization's own, on the fit points, and the trial RC and finalizations are those that
`make bench` printed for the same run. On the small device RB is the nested form's constant rbb.

| Device | Section | IKF (A)   | NKF    | RC (Ohm) | RB (Ohm) | Trial RC | Finalizations | Worst beta error | Settled |
|--------|---------|-----------|--------|----------|----------|----------|---------------|------------------|---------|
| small  | tt      | 1.0592e-4 | 0.4783 | 693.6    | 332.6    | 3        | 5             | 4.494%           | yes     |
| small  | sf      | 1.0687e-4 | 0.4825 | 703.7    | 328.2    | 3        | 5             | 4.130%           | yes     |
| small  | ff      | 1.0630e-4 | 0.4794 | 699.4    | 331.3    | 3        | 5             | 4.413%           | yes     |
| small  | ss      | 1.0536e-4 | 0.4770 | 685.7    | 334.1    | 3        | 5             | 4.574%           | yes     |
| small  | fs      | 1.0432e-4 | 0.4750 | 673.0    | 336.7    | 3        | 5             | 4.664%           | yes     |
| small  | ll      | 1.0589e-4 | 0.4780 | 688.6    | 332.0    | 3        | 5             | 4.518%           | yes     |
| small  | hh      | 1.0935e-4 | 0.4801 | 707.8    | 333.6    | 3        | 5             | 4.799%           | yes     |
| small  | hl      | 1.0935e-4 | 0.4801 | 707.8    | 333.6    | 3        | 5             | 4.799%           | yes     |
| small  | lh      | 1.0589e-4 | 0.4780 | 688.6    | 332.0    | 3        | 5             | 4.518%           | yes     |
| large  | tt      | 4.1994e-4 | 0.4266 | 99.79    | 74.90    | 4        | 9             | 0.346%           | yes     |
| large  | sf      | 4.2183e-4 | 0.4271 | 97.31    | 75.45    | 3        | 5             | 0.346%           | yes     |
| large  | ff      | 4.2041e-4 | 0.4268 | 99.41    | 75.18    | 4        | 9             | 0.346%           | yes     |
| large  | ss      | 4.1818e-4 | 0.4261 | 99.90    | 72.73    | 10       | 29            | 0.351%           | yes     |
| large  | fs      | 4.1324e-4 | 0.4250 | 99.46    | 59.90    | 11       | 33            | 0.382%           | yes     |
| large  | ll      | 4.2142e-4 | 0.4267 | 99.55    | 74.60    | 4        | 9             | 0.366%           | yes     |
| large  | hh      | 4.1897e-4 | 0.4266 | 99.92    | 75.02    | 4        | 9             | 0.326%           | yes     |
| large  | hl      | 4.1897e-4 | 0.4266 | 99.92    | 75.02    | 4        | 9             | 0.326%           | yes     |
| large  | lh      | 4.2142e-4 | 0.4267 | 99.55    | 74.60    | 4        | 9             | 0.366%           | yes     |

The sections that differ in cap only (ll and lh, hh and hl) give the same figures in this run, so
the kit's cap corner does not reach this device's model.

At the large device's fs the search settles at RC = 99.46 Ohm after 11 trial RC and 33
finalizations, with a worst beta error of 0.382% on the fit points. Step 10's RB of 59.90 Ohm,
RBM of 22.19 Ohm and IRB of 5.728e-4 A lie apart from the other sections, whose RB runs from 72.73
to 75.45 Ohm and IRB from 1.631e-4 to 1.834e-4 A. Before the finalization, step 6 on the curve alone
reads IKF = 1.891e-3 A and NKF = 0.5561 by the direct method and refines to a worst beta error of
9.72%, against 0.31 to 1.20% in the other sections of the large device. Played back, the card holds
every figure but the saturation IB at VEB = 1.695 V, the top of that sweep, which it misses by 5.21%
(bound 5%). Its beta error is 0.385% and its worst VEB error at IE = 10 uA 0.065 mV. The miss stands
on `signoff/pending` with its figures.

In the `make bench` of run 7e3f0448 each finalization took 7355 to 9513 card evaluations. Steps 8
to 10 with all their finalizations took 44271 to 242701 evaluations and 84.8 to 448.4 ms a pair,
12.6 to 23.4 ms a finalization with the fits of steps 8 to 10 included, the most at the large
device's ss and fs with 10 and 11 trial RC. In run 936ec7f4 the same work took 0.25 to 1.16 s a
pair. The counts and times of every pair are given in section 6 of the README.

## 11. Flow steps 12 to 14, temperature

The three steps run after steps 2 to 10, on the kit's forward Gummel fit points at the nine
temperatures of the list, with TLEV = 0, TLEVC = 0, NF = 1 and TNOM = 25 C, and with every
parameter of steps 2 to 10 held. The card's DC equations at a temperature are those of ngspice's
BJT model with TLEV = 0, written in `src/sgp.rs` and listed in the table below, with T and T0 in
kelvin and dT = T - T0.

| Parameter at T                 | Expression                                                    |
|--------------------------------|---------------------------------------------------------------|
| IS                             | IS (T/T0)^XTI exp((T/T0 - 1) EG/VT(T))                        |
| BF, BR                         | BF (T/T0)^XTB, BR (T/T0)^XTB                                  |
| ISE                            | ISE [(T/T0)^XTI exp((T/T0 - 1) EG/VT(T))]^(1/NE) / (T/T0)^XTB |
| IKF                            | IKF (1 + TIKF1 dT + TIKF2 dT^2)                               |
| RE, RC, RB, RBM, IRB, VAF, VAR | unchanged (no coefficient on these cards)                     |

VEB at a fixed IC or IB is read from a kit's curve by cubic Lagrange interpolation of VEB against
ln I on the four fit points around the crossing (three in the first or last interval). The current
must be positive and rising over those points, and a current outside the sweep is an error, never
an extrapolation.

Flow step 12, "Collector current vs T, low injection", gives EG and XTI. The flow's expression,
derived here from IC = IS(T) exp(VEB/VT) (1 - VEB/VAR) at VCB = 0 because the slide's equation did
not survive the text extraction, is

    V(T) - (T/T0) V(T0) + VT ln((1 - V(T)/VAR)/(1 - V(T0)/VAR)) = EG (1 - T/T0) - XTI VT ln(T/T0)

with V the kit's VEB at the fixed IC. Linear least squares of it over the eight temperatures other
than T0 gives the starting values. EG and XTI are then fitted by bounded least squares (at most 400
evaluations) on the card's own equations, qb and the series resistances included, so that the
card's VEB at the fixed IC, solved in `sgp.rs`, moves from its value at T0 as the kit's does. The
residual at each temperature is taken from the card's offset at T0, as the flow's expression takes
V(T) from V(T0). EG and XTI do not move the card at T0, where the offset is what steps 3 to 10 left,
and a fit of the absolute VEB let that offset steer the slope. In run c5f29334 of commit ffe7a6c,
which fitted the absolute VEB, the small tt card was 0.43 mV off the kit at 1 uA and 25 C, the fit
moved EG from the flow's 1.1313 eV to 1.1193 eV, and the card missed VEB at IE = 10 uA by 1.69 mV
at 150 C. The flow's
range of fixed currents is 10 nA..1 uA. The card carries the fit at 1 uA, which was fixed before
any run as the top of the range and the nearest to the use point IE = 10 uA. The fits at 10 nA and
100 nA are made too and reported beside it, each with the VEB error at IE = 10 uA that the card
would have with its EG and XTI, solved in `sgp.rs`. That comparison chooses nothing.

Flow step 13, "Base current vs T, low injection", gives XTB at a fixed IB of 300 nA, inside the
flow's range 10 nA..1 uA and inside the span of the base current at the use point IE = 10 uA, where
XTB moves VBE through the split of IE. In run 936ec7f4 (commit faa4b85) that current ran from 0.2 to 2.3 uA over
both devices, the nine sections and the nine temperatures. With TLEV = 0 every term of the card's IB is divided by (T/T0)^XTB, so at the
kit's VEB(T) for IB the card with XTB = 0 gives about IB (T/T0)^XTB. The flow's Y is taken on the
card's own equations as Y = VT ln(IB0/IB), with IB0 the card's base current at the kit's VEB, and
XTB is the slope of the regression of Y on VT ln(T/T0) through the origin. The drop on the base
resistance makes that line only nearly exact, so the regression is made again with the XTB found
on the card, until the slope it adds is below 1e-9, within 20 rounds. The report gives the slope of
the first round, the flow's own, beside the last.

Flow step 14, "IKF vs T", follows the flow's "correct way": IKF is extracted at each temperature by
step 6, and TIKF1 and TIKF2 are a second-order polynomial fit of IKF(T). Step 6 is run as the card's
IKF was finalized at 25 C (section 10): on the card with its series resistances in place and IS, BF
and ISE at that temperature, on the points whose IC lies in the window of step 6 at 25 C, with NKF
held at the card's value and only IKF searched, over ln IKF in the refinement's box. NKF is held
because the card has no temperature coefficient of it. The resistances stay in place because at
150 C the top of the sweep reaches far into the quasi-saturation that RC gives. Without them, in run
ed22d34d of an uncommitted working tree on commit dc6ff4d, step 6 read the large device's IKF at
150 C as 0.37 of its 25 C value with a worst beta error of 35%, and the tt card missed VEB at 150 C
by 1.22 mV. With them, in run 7e3f0448, the same point gave 0.70 of the 25 C value and a worst beta
error of 1.0%. The polynomial is fitted to IKF(T)/IKF(T0) - 1 as a line in dT and dT^2 through the
origin, because the card's IKF is the one finalized at 25 C. A polynomial that takes IKF to zero or
below within the list is undecided.

Flow step 11, the temperature correction of the benches, is not built. Steps 12 to 14 use the
labelled temperatures, because a simulated bench runs exactly at its label.

Use case 2 is judged by `vbe_err_mv`, the absolute difference of the card's and the kit's VEB at
IE = 10 uA (VB = VC = 0) at each of the nine temperatures, in ngspice, against the spec row
`vbe_t.vbe_err_mv` (max 1 mV). Points above 125 C extrapolate the kit's models, and the card and its
report say so.

The results at tt in run 7e3f0448 are listed in the table below, with each card's worst VEB error at
IE = 10 uA. The small card is not written.

| Device | EG         | XTI    | XTB    | TIKF1        | TIKF2        | Worst VEB error at IE = 10 uA |
|--------|------------|--------|--------|--------------|--------------|-------------------------------|
| small  | 1.13092 eV | 4.2217 | 1.5709 | -6.934e-3 /K | 1.674e-5 /K2 | 1.649 mV at 150 C             |
| large  | 1.12013 eV | 5.1533 | 1.6668 | -2.436e-3 /K | 2.199e-7 /K2 | 0.070 mV at -40 C             |

The large device's cards hold within 0.079 mV in every section where they are written, and its fs
card, which misses elsewhere, within 0.065 mV. The small device's card lies 1.30 to 1.47 mV below
the kit at 25 C in every section, where use case 1 misses as well (section 13), and misses at
150 C by 1.52 to 1.84 mV. Its step 14 fits beta(IC) at each temperature within 4.1% to 8.7% only
over the nine sections, and with NF = 1 and TLEV = 0 the card can't follow the kit's ideality and
its temperature coefficients. Of the three currents of step 12, 10 nA would have given the small tt
card 1.39 mV (at 25 C), 100 nA 1.70 mV and the 1 uA that it carries 1.65 mV. None can hold the
bound, because EG and XTI do not move the card at TNOM = 25 C, where its error is already 1.39 mV.
In the `make bench` of run 7e3f0448, step 14's nine calls of step 6 with NKF held took 5200 to
6213 card evaluations a pair, 0.5 to 1.1 ms a call.

## 12. The card and its proof

The card (`build/cards/DEVICE/SECTION.spice`) holds the parameters of sections 3 to 11. Its
`.model` switches, and the rule
that a netlist must name its subcircuit `DEVICE_sgp` to use it, are given in section 3 of the
README.

A parameter outside its range is a miss, as is a parameter of steps 8 to 10 left on its search bound
(section 9). When all parameters lie in their ranges, the candidate card is run on every bench at
the unseen points and compared with the kit's run, one figure a curve. This holds for a card with an
undecided step too, so that its miss carries measured figures beside the undecided parameter, and
such a card is never written. Every figure is the worst |card - kit| / |kit| over its points, in
percent. The figures are listed in the table below.

| Figure         | Curve                             | Points judged                                                                        |
|----------------|-----------------------------------|--------------------------------------------------------------------------------------|
| `cbe_err_pct`  | CBE(VEB)                          | every unseen point                                                                   |
| `cbc_err_pct`  | CBC(VCB)                          | every unseen point                                                                   |
| `ic_err_pct`   | forward Gummel, IC(VEB)           | IC >= 100 pA, at equal VEB                                                           |
| `ib_err_pct`   | forward Gummel, IB(VEB)           | the same                                                                             |
| `beta_err_pct` | forward Gummel, beta(IC)          | the same, at equal IC                                                                |
| `ib_err_pct`   | saturation Gummel, IB(VEB)        | every unseen point, VEB -0.295..1.695 V                                              |
| `ic_err_pct`   | saturation Gummel, IC(VEB) and IE | IC where abs(IC) >= abs(IB), IE where abs(IE) >= abs(IB), on the same points         |
| `ic_err_pct`   | Early, IC(VCB), one a VEB         | VEB 0.65, 0.75 and 0.85 V, every VCB                                                 |
| `ic_err_pct`   | output, IC(VEC), one an IB        | IB 30 nA, 300 nA and 3 uA at VEC >= 0.2 V; IC where abs(IC) >= abs(IB), IE elsewhere |

beta is compared at equal IC, because a circuit sets the current and not the voltage. The card's
beta(IC) on its points within 0.10 V of the window, the ten points above the sweep included, is
interpolated linearly in ln IC at each of the kit's IC values. A table whose IC does not rise, or a
kit IC outside it, is never extrapolated. The figure is then not a number, which is a miss, and the
card is not written. An empty window, or a current of either run that is not a number, means the
playback could not run.

IC = IE - IB is a small difference of two larger currents where abs(IC) < abs(IB), so a small
transport error there reads as a large IC error (review O5). On the saturation curve IC is judged
only where abs(IC) >= abs(IB), and IE only where abs(IE) >= abs(IB). Below VEB = VCB the emitter
carries the reverse transport current, which changes sign near VEB = 0.5 V. On the output curves IE
is judged wherever IC is not, so every point of the window is judged once. The kit's currents
decide which points count, never the card's. Above VEB = 0.70 V, the window of the benches' table,
the kit's saturation IC must be positive, so that IE > IB and IE is judged at every point there
(review H8). A kit curve that breaks this stops the playback. Below VEB = 0.5 V the saturation IC
differs from -IB only by the reverse emitter current, under 0.4% of IB in the kit's tt runs, so
there the IC figure adds little to the IB figure.

The playback bench that signoff runs prints one `name = value` line a curve, and signoff judges
every value printed under a name. The VBE(T) bench of use case 2 (`gauge-sgp vbe-t`) prints one
`vbe_err_mv` line at the temperature of signoff's corner header, and the fit computes the figure at
all nine temperatures.

A card is written only when every parameter lies in its range, every figure of use case 1 holds at
25 C and `vbe_err_mv` holds at all nine temperatures. A card that misses anywhere is not written.

Each figure is judged against its spec row's bound, which is read from signoff's files so that it
is written once. A figure above its bound, or one that is not a number, is a miss. A card that
misses goes to `build/rejected/`, and its misses go to the pair's miss file and the printed `MISS`
lines. It stands on `signoff/pending` as `gauge-sgp:cards:DEVICE/SECTION/present`.

## 13. Steps not built

Step 11 (the temperature correction of the benches) is not built, and it is a row of
`signoff/pending`.

In run 7e3f0448 (commit 960c493) no card of the small device is written. In all nine sections
step 10's IRB form leaves IRB on its 1 nA bound, and the nested form's constant rbb of 328 to
337 Ohm can't carry the base current's share of the kit's ideality at moderate injection
(section 9). The card misses use case 1 in every section, worst on the saturation IB at 8.0 to
10.6%. The forward IC and IB, the saturation IC and IE and the Early IC at VEB = 0.85 V miss as
well, each worst at VEB = 0.845 to 0.885 V, except the saturation IC at fs (9.76% at
VEB = 1.365 V). The card also misses VEB at IE = 10 uA by 1.30 to 1.47 mV at 25 C and by 1.52 to
1.84 mV at 150 C (section 11). In run 936ec7f4 (commit faa4b85), whose small cards carried the IRB
form with IRB on its bound, the sf card was written, and the other sections missed VEB at 150 C by
1.10 to 1.28 mV and, at ss, fs, hh and hl, use case 1 by 5.1 to 9.8%.

The card holds NF = 1, as the flow asks, while the kit's small device carries an ideality above 1,
which step 3 puts into VAR (section 4) and which the falling rbb of the IRB form had carried in the
base current. The next step is the floor of an NF = 1 card (section 5b of the architecture), a
minimax of every DC parameter of a plain card with NF = 1 on the same curves, which shows whether
such a card can hold the bounds on this device or whether the model form itself is short.

The large device misses at fs only, on the saturation IB at VEB = 1.695 V by 5.21% (section 10).
Each miss stands on `signoff/pending` with its figures.

## 14. The floor of an NF = 1 card (architecture section 5b)

`gauge-sgp floor --device D --section S` asks whether the flow's card misses because the flow's
direct methods fall short or because no plain SGP card with NF = 1 can hold the bounds. It starts
from the flow's card of the last fit (`build/cards/`, else `build/rejected/`) and searches for the
least worst error that a card with NF = 1 and TLEV = 0 reaches on the kit's DC fit points at 25 C.
The floor card goes to `build/floor/DEVICE/SECTION.spice`, with its report beside it, and never to
`build/cards/`: no step of the flow made its values, and it fits IKF together with the
resistances.

The data are the kit's fit points, under the playback's figure rules (section 12). They are listed
in the table below.

| Curve                          | Values judged                                                                     |
|--------------------------------|-----------------------------------------------------------------------------------|
| forward Gummel, VCB = 0        | IC and IB at equal VEB where IC >= 100 pA; beta at the kit's IC                   |
| saturation Gummel, VCB = +0.5 V | IB everywhere; IC where abs(IC) >= abs(IB); IE where abs(IE) >= abs(IB)          |
| Early, VEB 0.60 to 0.90 V      | IC at every VCB, one curve a VEB of the fit grid                                  |
| output, IB 10 nA to 10 uA      | at VEC >= 0.2 V: IC where abs(IC) >= abs(IB), IE elsewhere                        |

sgp.rs solves the card at every point, each point started from the one before. beta is taken at
the kit's IC by the IC-forced solve, where the playback interpolates the card's beta(IC) table. The
objective is the worst relative error over its figure's bound. The free parameters are IS, VAR, BF,
ISE, NE, VAF, IKF, NKF, BR, RE, RC, RB, RBM and IRB. Each is searched as ln of its value (NE as its
value) inside its range of `src/card.rs`, from 1e-12 of the range's top where the range is open at 0
or starts at 0. RBM is searched as ln(RBM/RB) <= 0, so RBM <= RB holds at every trial, and BR, whose
range has no top, stops at 1e4. A nested flow card (RBM = RB, no IRB) starts with IRB = 1 uA and
RBM at 0.973 RB, because a start on the end of its axis never moves.

The search is a run of bounded least-squares stages on sign(e) abs(e/w)^(p/2), p = 2, 4, 8, 16, 32
and 64, each started where the last ended, with w the least worst error so far. As p grows, the sum
of abs(e)^p is ruled by the worst points, so its least value nears the minimax. The floor is the
least worst error of every card that the search evaluated. A stage ends when its least squares
converge (relative change 1e-6), when it has settled (its least worst error has not fallen 0.2%
below its value at the last such fall in 600 evaluations), or at its count. A stage before the last
has 1500 evaluations, and the last what is left of 12000. A trial card that sgp.rs can't solve at
some point is turned down as a step that made every residual its largest, and the report counts
such trials.

The floor card is run by ngspice on the fit points. Every judged IC, IB and IE of sgp.rs at the
benches' own bias must lie within 0.1% of ngspice's, or the floor stops with exit 2 and keeps no
card. The beta values are IC-forced solves at VEB values that ngspice did not run, and they are not
compared. Both the floor card and the flow's card are then played back on the unseen points by the
playback of `gauge-sgp fit`, and both run VEB at IE = 10 uA at 25 C. The verdict is taken on the DC
figures of use case 1 (IC, IB and beta); the C(V) figures are the flow card's own on both cards.
The verdicts are listed in the table below, in the order in which they are tried.

| Verdict          | Rule                                                                                                                                                                                                   |
|------------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| flow holds       | the flow's card holds every DC bound                                                                                                                                                                   |
| flow short       | the floor card holds every DC bound: a card found, whatever the search's end                                                                                                                          |
| model form short | the floor card misses, the last stage converged by the least squares' own test, no trial card was turned down, and the least worst error on the fit points exceeds the bound by more than the gap n^(1/p) |
| undecided        | the floor card misses on a search that can't tell; the report says why                                                                                                                                |

The floor itself is undecided when the search reaches its count limit; its report then gives the
best card's figures as its last value. `gauge-sgp floor` exits 1 when the floor or the verdict is
undecided. The search is local, from the flow's card: flow short is a card found, and model form
short is a search that found none near the flow's card, never a proof that none exists. A start
value outside its search axis (a flow card rejected for a value out of range) is moved inside and
named in the report. VEB at IE = 10 uA away from 25 C and the other temperature figures are not in
the floor's data, and the floor card carries the flow card's C(V) and temperature parameters.

`make floor` runs the floor for every missed card of the last fit and for tt of both devices
(`scripts/floor.sh`), after removing the floors of an earlier run, and prints one `FLOOR` line a
pair. In run 658fe0e6 (commit d7cdd7d, a clean tree), on the flow's cards of run 167eb09b, every
missed card is flow short and the large tt card is flow holds. The small device's floor cards hold
use case 1 at 25 C with a worst of 1.40 to 1.93%, against the flow's 8.02 to 10.64%, and the large
fs floor card holds with 0.07% against the flow's 5.21%. The small floor cards also hold VEB at
IE = 10 uA at 25 C, with 0.002 to 0.101 mV, where the flow's miss by 1.30 to 1.47 mV. README
section 6.1 gives each pair.

The small tt floor card shows where the flow's steps fall short (run 658fe0e6). Against the flow's
card it has ISE 0.50 times, IKF 0.70 times, RC 0.71 times, VAF 1.23 times and RE 1.13 times, and it
carries the IRB form with RB = 399 Ohm, RBM = 255 Ohm and IRB = 0.52 uA, where step 10's IRB form
had left IRB on its 1 nA bound and the flow took the nested form (section 9). Its worst figures lie
in the forward IB at VEB = 0.505 to 0.705 V, at low injection, and not near VEB = 0.86 V, where the
flow's card misses. Architecture section 5 makes this the condition for finalizing steps 3 to 5,
which is the next method step; it is not built, and it stands on `signoff/pending`, as do steps 12
to 14 run on the floor card's DC values.

The floor is that of one local search, and it follows the search's path. The same flow cards gave
the small device floors of 1.41 to 2.05% in run 167eb09b, whose kit session did not yet run the VBE
bench, and 1.40 to 1.93% in runs 2de9dc2d and 658fe0e6. A stage may start where a parameter moves no
residual (IRB once RBM has reached RB); the floor's least squares let it stand there, where a step
of the flow refuses it.
