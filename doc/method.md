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

| Bench                                              | Template      | Built | Fit points                                                                                                   | Unseen points (playback)            |
|----------------------------------------------------|---------------|-------|--------------------------------------------------------------------------------------------------------------|-------------------------------------|
| C(V)                                               | `decks/cv.sp` | yes   | CBE at VEB -1.000..+0.400 V with VCB = 0, CBC at VCB -1.000..+0.400 V with VEB = 0, 50 mV steps, 1 MHz, 25 C | the 25 mV offsets, -0.975..+0.375 V |
| Gummel, output, Early, VBE(T), recovery, Delta-VBE |               | no    |                                                                                                              |                                     |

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

## 4. The card and its proof

The card (`build/cards/DEVICE/SECTION.spice`) holds the parameters of section 3 and defaults for
the rest. Its `.model` switches, and the rule that a netlist must name its subcircuit `DEVICE_sgp`
to use it, are given in section 3 of the README.

A parameter outside its range is a miss. When all parameters lie in their ranges, the candidate
card is run on the C(V) bench at the unseen points and compared with the kit's run. The figures
are listed in the table below.

| Figure        | Curve    | Value                                                             |
|---------------|----------|-------------------------------------------------------------------|
| `cbe_err_pct` | CBE(VEB) | worst \|card - kit\| / \|kit\| over the unseen points, in percent |
| `cbc_err_pct` | CBC(VCB) | worst \|card - kit\| / \|kit\| over the unseen points, in percent |

Each figure is judged against its spec row's bound, which is read from signoff's files so that it
is written once. A figure above its bound, or one that is not a number, is a miss. A card that
misses goes to `build/rejected/`, and its misses go to the pair's miss file and the printed `MISS`
lines. It stands on `signoff/pending` as `gauge-sgp:cards:DEVICE/SECTION/present`.

## 5. Steps not built

Steps 3 to 14 are not built, and each is a row of `signoff/pending`. Steps 3 and 4 are the next
slice, with the Gummel bench giving IS and VAR with NF = 1, then BF, ISE and NE.
