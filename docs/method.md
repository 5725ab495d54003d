# The flow as built

gauge-sgp follows *Extraction flow of a natural vertical substrate PNP with the SGP model*
(STMicroelectronics), step by step, direct methods first. This page says, step by step, what is
built, on which bench and data, and what is not built yet. Every curve comes from gauge-sgp's own
ngspice runs of the kit's device (`sky130_fd_pr__pnp_05v5_W0p68L0p68`, `_W3p40L3p40`), loaded from
the section of `libs.tech/combined/sky130.lib.spice` written out as plain `.param` and `.include`
lines (src/kit.rs).

## Step 1, "Measurements": the benches

All benches are in common collector: the collector is the substrate, so it sits at node 0 through
no ammeter at all, and IC, wherever a bench needs it, is IE - IB (the flow's "IC computed", never
the current at the collector). Biases are terminal differences with PNP signs: VEB > 0
forward-biases the emitter junction, VCB > 0 the collector junction.

| bench | template | built | fit points | unseen points (playback) |
|---|---|---|---|---|
| C(V) | decks/cv.sp | yes | CBE at VEB -1.000..+0.400 V, VCB = 0; CBC at VCB -1.000..+0.400 V, VEB = 0; 50 mV steps; 1 MHz; 25 C | the 25 mV offsets, -0.975..+0.375 V, whole range |
| Gummel, output, Early, VBE(T), recovery, Delta-VBE | | not yet (signoff/pending) | | |

C(V) bench. Each bias point is one `op` plot (the biases and the simulator's temperature, read back
from a `temper` source) and one `ac` plot at 1 MHz with 1 V on the base. CBE is the emitter's AC
current over w; CBC is the base's AC current less the emitter's, over w. The collector is never
probed. The kit's model carries transit times (diffusion capacitance) that the card of this release
does not; the playback measures whatever difference that leaves (run 7b112745: at most 0.07%, at
the forward end of the CBC sweep of the large device). gmin = 1e-15 S and abstol = 1e-15 A are each
under 0.1% of the smallest current used (run 7b112745: 2.97e-9 A, the AC current of the small
device's CBE at VEB = -1 V).

One ngspice session a (device, section, bench): a `.control` script, one thread, an ASCII rawfile,
one plot per analysis. Every plot is checked against what the deck asked for (count, kind, points,
bias, temperature, frequency) before any number is used, and a session whose log has an error line
is never used nor cached (src/ngspice.rs, src/cache.rs).

## Step 2, "Junction capacitances" (built)

Parameters CJE, VJE, MJE (from CBE) and CJC, VJC, MJC (from CBC); CJS = 0, since the substrate is
the collector. The slides' expression did not survive the text extraction; it is derived from the
Gummel-Poon depletion capacitance, C = CJ (1 - V/VJ)^(-MJ) for V < FC*VJ, so that
ln C = ln CJ - MJ ln(1 - V/VJ):

1. ln C is regressed against ln(1 - V/VJ) for a trial VJ (src/flow/s02_junction_caps.rs);
2. VJ is iterated to the maximum regression correlation |r| over the card's VJ range 0.2..1.2 V
   (a 201-point grid, then golden-section steps, both limited by count: src/fit.rs);
3. the slope gives MJ (slope = -MJ);
4. the intercept gives CJ.

Only fit points below FC*VJ (FC = 0.5, as the card writes it) are used; since that set depends on
VJ, the search starts on the points at V <= 0 and is repeated on the points below FC*VJ of the last
VJ until the set no longer changes. A maximum on a bound of the search is undecided and the card is
not written. Item 5 of the step, "finalize by a global optimization if needed", is not run: the
direct method is the result.

## Steps 3 to 14

Not built yet; each is a row of signoff/pending. Steps 3 and 4 are the next slice (Gummel bench,
IS and VAR with NF = 1, BF, ISE, NE).

## The card and its proof

The card (`build/cards/DEVICE/SECTION.spice`) is a `.model` with level=1, nf=1, tlev=0, tlevc=0,
tnom=25, the extracted parameters and defaults for the rest, and a `.subckt DEVICE_sgp c b e
mult=1` that ties the substrate to c as the kit's subcircuit does. A netlist written for the kit
instantiates the kit's name, so it keeps the kit's model until its instances name `DEVICE_sgp`.

Each parameter has a physical range in src/card.rs; a value outside it is a miss. The candidate card
is then run on the C(V) bench at the unseen points and compared with the kit's run:
`cbe_err_pct` and `cbc_err_pct` are the worst relative errors of each curve, judged against the
spec rows' bounds (read from signoff's files, so each bound is written once). A card that misses
goes to `build/rejected/`, its miss to `build/misses.tsv` and the printed `MISS` lines, and it
stands on signoff/pending as `gauge-sgp:cards:DEVICE/SECTION/present`.
