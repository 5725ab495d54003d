# Review table

Each finding of the design review of the architecture, with the test or run that covers it, or the
slice that will build it. "CI run" means the sign-off step of `make test` as `.ci/run` calls it.

| id | finding, in short | status | test or run |
|---|---|---|---|
| O1 | the Early sweep's sign: VCB 0..-4 V with PNP signs is reverse, VB 0..+4 V | not built (Early bench, issue 4) | planned: a test that the Early deck's IC is positive and rises with reverse VCB |
| O2 | step 5 must divide the Early slope by (1 - VEB/VAR) | not built (step 5, issue 4) | planned: step 5 recovers VAF within 1% from known cards with VAR 4.3 and 1.35 V |
| O3 | NKF 0.426 on the large device: step 6 extracts IKF and NKF before any resistance | not built (step 6, issue 4) | planned: step 6 recovers NKF 0.426 and IKF from a known card |
| O4 | NF(T) of the small device: a card is judged at 25 C first, temperature figures after | not built (use case 2); the rule now is the second review's case 1 below | planned with use case 2 |
| O5 | saturation IC = IE - IB cancels: IC judged only where abs(IC) >= abs(IB) | not built (issue 4) | planned: a saturation curve with a point on each side |
| L1 | a pending row under a configuration's name must name one of its checks, else SIGNOFF ERROR | built: every project row stands under `gauge-sgp` | CI run: signoff/pending holds `gauge-sgp:todo:` rows, and `signoff run` on both configurations ends in SIGNOFF PASS, not ERROR |
| L2 | faults: `build = cargo build`, `command = tests/faults/caught.sh`, exit 1 only on a miss by value | not built (faults land with issues 3, 4 and 6) | planned: signoff's faults check for each fault |
| L5 | `_mm` and `mc` sections would map to tt's corner | built: only sections with both Monte Carlo switches at 0 are accepted | `tests/cli.rs` `mismatch_and_monte_carlo_sections_are_refused_with_the_reason`; `kit::tests::monte_carlo_sections_refused_with_reason` |
| B3 | step 11 must keep the -1 of exp(VEB/VT) - 1 and iterate on T | not built (use case 3) | planned: the recover bench at -40 and 150 C, offsets +2.8 and -3.0 C |
| B4 | land in vertical slices, the lock taking rows with their slice | built: this slice carries cbe_err and cbc_err only | CI run: `signoff run` on both configurations, SIGNOFF PASS with the two locked rows |

## Second review (issue 8), cases that held for the plan

1. **Temperature sign-off only on the corners that passed.** The plan's verified temperature range
   writes a card that misses at 125 and 150 C and leaves those corners out of signoff, with the
   misses as `cards:.../TEMP/present` rows: an accuracy gate under another name. Held by reasoning
   (temperature is not built, so nothing was simulated). The rule taken: a card is written only when
   every figure holds at all nine temperatures; each written card gets all nine temperature corners;
   a card that misses stands as one `gauge-sgp:cards:DEVICE/SECTION/present` row with its worst
   error. It is in the `gauge-sgp:todo:usecase/2` row until use case 2 is built.
2. **Including the card does not swap the model.** Held: with the tt section loaded and a card of
   the small device included beside it, an instance of `sky130_fd_pr__pnp_05v5_W0p68L0p68` draws
   exactly the kit's emitter current, and only an instance that names
   `sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp` runs the card (`tests/card_swap.rs`, kept as the
   project's own case). The playback benches of this release instantiate the kit's name for the kit
   and the card's `_sgp` name for the card, each in a session of its own, and
   `tests/step2_ngspice.rs` shows the playback sees a changed card (twice the capacitance gives
   exactly 100%). The card's header and docs/method.md say that a netlist must name `DEVICE_sgp`.
   The Delta-VBE rule (the subcircuit name an explicit parameter of cell and bench, and a fault on
   the card that must fail `dvbe_err_mv`) is in the `gauge-sgp:todo:usecase/4` row.
3. **The thermometer device chosen by corrected ideality at 25 C.** Held by reasoning: after the
   VAR correction both devices read close to 1 at 25 C, so the choice rests on fit residue. Not
   built; the rule taken (choose by the worst recovery error at known temperatures over the whole
   range) is in the `gauge-sgp:todo:usecase/3` row.
