=====================================
gauge-sgp design review
=====================================

1. Cases and severity
=====================

Each case is a way in which the design, as planned or as built, could write a wrong card, sign one
off, stop a run or hide a figure. Cases O, L and B come from the review of the architecture before
the first issue, R from the second review of the plan, C from the review of the changes that
followed it, F from the review of the first slice as it landed, G from the Gummel slice (flow
steps 3 and 4), and H from the review of the plan change for the Early and output slice (flow steps
5 to 7), made by one reviewer who read the plan and the change only and ran ngspice on the kit in
all nine sections at 25 C with a card of its own. Cases T come from the review of the temperature
slice and the locked current rows, whose reviewer ran small decks of its own on the kit, and S from
the change to two sessions a pair and flow step 6's new search. Cases R8 come from the review of
the plan for flow steps 8 to 10 and the open-collector bench, made by one reviewer who read the
requirements and that plan only, and cases S7 to S10 from building them. Cases K come from the
review of the plan for step 6's finalization with the series resistances and the nine sections,
made by one reviewer who read the requirements and that plan only, and cases S15 to S19 from
building them. Cases U come from the review of the use case 2 change against the architecture, made
by one reviewer who read the architecture and the change and ran the fit and decks of its own, and
cases S21 to S24 from building that change. Cases V come from the architecture's review of the plan
for use case 1 in every section and use case 3, cases W from the review of the change that built
step 2's finalization, step 10's nested form, the settled RC and ``flow::extract``, made by one
reviewer who read the architecture and the change and ran fits, fault patches and decks of its
own, and cases S25 to S27 from building that change. Cases X come from the review of the floor of
an NF = 1 card (``gauge-sgp floor``) against the architecture, made by one reviewer who read the
architecture and the change and ran the floor and decks of its own, and cases S28 to S33 from
building it.

The severity of a case is graded as follows.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Severity
     - Meaning
   * - high
     - The case lets a wrong card be written or signed off.
   * - medium
     - The case stops a run, or hides a figure.
   * - low
     - Any other case.

2. Review table
===============

Each case is listed below with its fix, or the reason there is none, and the test or run that
covers it. A case whose part is not built yet names the issue or the ``signoff/pending`` row that
will build it. "CI run" is ``make test`` as ``.ci/run`` calls it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - O1
     - The Early bench written as "VBC 0..-4 V" forward-biases the collector junction with PNP
       signs. The sweep is then deep saturation, IC = IE - IB goes negative and step 5 returns a
       meaningless VAF.
     - high
     - Every bench voltage is a terminal difference with PNP signs. Early bench with VB 0..+4 V
       (VCB 0..-4 V, reverse), VE = VB + VEB (the emitter source stacked on the base source) and
       VC = 0.
     - ``tests/early_ngspice.rs``
       ``the_kits_ic_is_positive_and_rises_with_reverse_vcb_at_every_veb`` (kit tt, both devices,
       all seven VEB).
   * - O2
     - Step 5 read as "the slope gives VAF". The Gummel-Poon slope of IC/IC0 is
       -1/(VAF (1 - VEB/VAR)), so with the small device's VAR near 1.35 V the card's Early slope
       is 1.8 to 2.5 times the kit's (4.5 to 5.2% IC error at IB = 3 uA, VEC = 5 V).
     - high
     - VAF = -1/(slope (1 - VEB/VAR)) with step 3's VAR, on the Early curve at VEB = 0.60 V.
     - ``tests/early_ngspice.rs`` ``step5_recovers_vaf_of_known_cards_from_their_ngspice_early``
       (VAF 110 V with VAR 4.3 V and 240 V with VAR 1.35 V, within 1e-7), and
       ``s05_early::tests::vaf_takes_the_early_factor_of_var`` (the bare slope is far off).
   * - O3
     - The large device's model has NKF = 0.426. A card with the default 0.5 misses beta(IC) by 4
       to 19% over the Gummel window, and no resistance can help.
     - medium
     - Step 6 extracts IKF and NKF (NKF by maximum correlation) before any resistance, then
       finalizes both on beta(IC), and the card writes them with their provenance.
     - ``tests/knee_ngspice.rs`` ``step_6_recovers_known_cards_from_their_ngspice_gummel`` (NKF
       0.426 and IKF 4e-4 A within 0.05%), ``s06_knee::tests::nkf_by_max_correlation_on_exact_points``
       (both orders). Run 4fc34c1a: ``beta_err_pct`` over the whole sweep 4.63% (small) and 0.37%
       (large).
   * - O4
     - The small device's NF(T) can't be carried by NF = 1, TLEV = 0. As first planned the small
       card would be withheld everywhere, its configuration would have no corner, and every fault
       aimed at it could not run.
     - medium
     - The first fix (a verified temperature range) was replaced by case R1. Every code fault
       stands in the large device's configuration, and ``small_from_large`` is judged on the small
       device's ``ic_err_pct`` at 25 C. At 25 C the small device's NF above 1 is carried by VAR
       (step 3). A small card withheld at every section still leaves that fault with no section
       (G7).
     - See R1. CI run: signoff's faults check on ``small_from_large`` in
       ``signoff/pnp_05v5_W3p40L3p40.toml``. Run 75a2c0af: the small tt card is written with
       ``ic_err_pct`` 0.39% and ``ib_err_pct`` 0.72%.
   * - O5
     - On the saturation Gummel IC = IE - IB is a small difference of large currents, so a 1.3%
       transport error shows as a 5 to 8% IC error and withholds a good card.
     - medium
     - On the saturation curve IB is judged at every point, IC only where abs(IC) >= abs(IB), and
       IE only where abs(IE) >= abs(IB) (H7). The kit's currents decide, and the report and the
       card's header state the definition.
     - ``playback::tests::o5_ic_counts_only_where_it_is_at_least_ib_on_either_side`` and
       ``ie_counts_only_where_it_is_at_least_ib_and_ib_everywhere``.
   * - L1
     - A pending row ``DEVICE:cards:...`` stands under a configuration's name, and signoff requires
       such a row to name one of its checks, so one listed miss ends the run in SIGNOFF ERROR.
     - medium
     - The project's rows stand under the name ``gauge-sgp``.
     - CI run: ``signoff/pending`` holds ``gauge-sgp:`` rows and both configurations end in SIGNOFF
       PASS.
   * - L2
     - Faults as first planned can't be caught. The fit in ``build`` exits 1 under a fault, the
       clean run exits 1 on any unrelated miss, and the XTI line is printed without the fault when
       the small card misses ``vbe_err_mv``.
     - medium
     - ``build = "cargo build --release --locked"`` and ``command = "tests/faults/caught.sh DEVICE
       FIGURE"``, which exits 1 with the MISS line only when that figure missed by value and 2,
       with no MISS line, when the fit could not run. ``says`` is ``MISS DEVICE``. Built with the
       faults ``is_off_by_1000``, ``small_from_large``, ``vaf_var_exchanged`` and
       ``xti_sign_flipped``, the last caught on the large device by ``vbe_err_mv``.
     - ``tests/caught.rs`` (a stub fit: exit 0 clean, 1 with the MISS line, 2 with none when the
       fit can't run), ``every_fault_patch_says_it_is_a_deliberate_test_bug_and_applies``. CI run:
       signoff's faults check, 6 of 6 on ``signoff/pnp_05v5_W3p40L3p40.toml``.
   * - L5
     - ``tt_mm`` and ``mc`` include tt's parameter files, so a corners file would map them to
       (tt, typ, typ) and judge mismatch and Monte Carlo cards against the deterministic kit.
     - high
     - Only sections with MC_MM_SWITCH and MC_PR_SWITCH at 0 are accepted. Any other is exit 2
       with the reason until release 2.
     - ``tests/cli.rs`` ``mismatch_and_monte_carlo_sections_are_refused_with_the_reason``.
   * - B3
     - Step 11 with the card's VAR at a labelled 150 C run at 152.8 C. At 1 nA the -1 of
       exp(VEB/VT) - 1 steepens the slope 1%, which reads -0.68 K.
     - medium
     - Step 11 keeps the -1 term and iterates on T, on 10 nA..1 uA, with step 3's VAR. Not built
       yet.
     - ``gauge-sgp:todo:usecase/3``: the recover bench at -40 and 150 C, offsets +2.8 and -3.0 C.
   * - B4
     - A first landing that had to hold every use-case-1 row on both devices was about ten times
       the size of one issue.
     - low
     - Vertical slices. The lock takes rows with their slice.
     - CI run: ``signoff run`` on both configurations with the rows locked so far.
   * - R1
     - Small device at tt. Use case 1 holds at 25 C and VBE at 10 uA is 2 mV off at 125 and 150 C.
       A verified temperature range would still write the card, leave the hot corners out of
       signoff and pass.
     - high
     - A card is written only when every figure holds at all nine temperatures, and a card that
       misses stands as one ``gauge-sgp:cards:DEVICE/SECTION/present`` row. Misses are keyed by
       (device, section) and a temperature key is refused (F2). Every written card gets all nine
       temperature corners. The small card misses ``vbe_err_mv`` at 150 C in every section and is
       written nowhere.
     - ``one_session::a_veb_miss_at_one_temperature_alone_withholds_the_card`` (the card's VBE(T)
       raised by 2 mV at -40, 25 or 150 C alone), ``pending::tests::a_temperature_key_is_refused``,
       ``corners::a_fit_lists_each_written_card_at_the_nine_temperatures_and_nothing_else``.
   * - R2
     - Including the card does not swap the model. A bench that loads the kit by its header and
       then the card runs the kit twice, and its error is 0 for any card.
     - high
     - The card's subcircuit is ``DEVICE_sgp`` and the playback runs the kit's name and the card's
       name in separate sessions. The Delta-VBE cell takes the subcircuit name as a parameter with
       use case 4.
     - ``tests/card_swap.rs``. ``tests/step2_ngspice.rs``
       ``a_card_with_twice_the_capacitance_plays_back_at_100_percent``. The bench fault of C3.
       ``gauge-sgp:todo:usecase/4`` for the Delta-VBE fault.
   * - R3
     - After step 3's VAR correction both devices read an ideality near 1 at 25 C, so choosing the
       thermometer by it rests on fit residue and can pick the small device, about 5 C low at
       150 C.
     - high
     - The large device is the thermometer in every section (C2 replaces the choice by error). Not
       built yet.
     - ``gauge-sgp:todo:usecase/3``: the recover bench on both devices, each device's error
       reported.
   * - C1
     - Section hh, recovery 0.62 C on the large device. Without use case 3 in the rule for writing
       a card, the hh card is written and the locked recover row fails where it should be listed.
     - medium
     - The rule for writing a card includes the thermometer device's recovery at -40 and 150 C.
       Not built yet.
     - ``gauge-sgp:todo:usecase/3``: a test of the rule with a recovery miss only.
   * - C2
     - The thermometer chosen per run by the smaller error, while the locked row names one device
       whose card may be withheld.
     - medium
     - The large device is the thermometer in every section. The report gives the small device's
       estimate beside it. Not built yet.
     - ``gauge-sgp:todo:usecase/3``: the recover row on the large device and the report's line for
       the small device.
   * - C3
     - A fault run through the fit's own kit path can't see a bug only in the ``--header`` path that
       runs the kit in both arms. Such a bench passes at every corner while the fault reads as
       caught.
     - high
     - Bench faults with no patch. The fault ``card_cje_damaged`` of the large device's
       configuration sets CJE of every written large card to 1e-13 F with ``sed``, and
       ``fails = "spec:cbe_err"``. The Delta-VBE bench fault follows with use case 4.
     - CI run: signoff's faults check on ``signoff/pnp_05v5_W3p40L3p40.toml``.
   * - C4
     - Every code fault aimed at the large tt card. If that card is withheld for a miss at one
       temperature, ``caught.sh`` fails on the clean copy and CI fails on a miss that should only
       be listed.
     - medium
     - ``caught.sh DEVICE FIGURE`` fits DEVICE at the first section, in the kit's order, whose card
       the clean run wrote. None written is exit 2 and CI says so.
     - ``tests/caught.rs`` ``the_first_corner_is_the_section_fitted`` (corners sf then ff, as when
       tt is withheld, give sf), ``no_corners_file_or_no_corner_is_exit_2_before_any_fit``.
   * - C5
     - ``doc/samples`` promises a small tt card that the all-temperatures rule may reject, which
       would commit a card the product refused.
     - high
     - Samples hold written cards only. A device with none gets its report, marked not written,
       with its misses. Not built yet.
     - Issue 5 (``gauge-sgp:todo:doc/samples``).
   * - F1
     - The ``signoff`` target took any exit 0 of ``signoff run`` as signed off. A row under a
       configuration's name, such as ``pnp_05v5_W0p68L0p68:faults`` for a fault that is not
       caught, turns the failed check into SIGNOFF OPEN, which exits 0, and CI passed.
     - high
     - The target fails unless the last line of each run is ``SIGNOFF PASS``, or ``SIGNOFF OPEN``
       while every row under that configuration's name starts its reason with ``tool:``
       (``gauge-sgp verdict``). ``gauge-sgp check-pending`` refuses any row under another name
       than ``gauge-sgp`` whose reason does not start with ``tool:``, so the row
       ``pnp_05v5_W0p68L0p68:lock   limits being reworked`` fails CI.
     - ``tests/verdict.rs`` (the Makefile's target with a stub ``signoff`` first on PATH).
       ``pending::tests::rows_under_a_configuration_name_need_a_tool_reason``,
       ``open_is_signed_off_only_on_tool_rows``, ``fail_error_partial_or_no_verdict_is_not_signed_off``.
   * - F2
     - Misses were keyed by (device, section, temperature), so a ``.../TEMP/present`` row could
       list a hot-corner miss while the card of that section stood written and signed off.
     - high
     - A miss is keyed by (device, section) only. ``check-pending`` fails on a listed card that
       exists, on a written card with a miss and on any temperature key.
     - ``pending::tests::a_listed_card_that_exists_fails``,
       ``a_written_card_with_a_miss_fails``, ``a_temperature_key_is_refused``,
       ``miss_keys_are_device_and_section_at_any_temperature``.
   * - F3
     - ``build/misses.tsv`` was rewritten by every fit. A fit of tt alone dropped an earlier miss
       at ff, so a rejected ff card and a ``gauge-sgp:todo:section/ff`` row passed the check.
     - medium
     - Each fit of a (device, section) writes ``build/misses/DEVICE/SECTION.tsv`` and removes it
       when the pair has no miss. ``build/misses.tsv`` and the printed MISS lines are assembled
       from all of them. A ``gauge-sgp:todo:section/S`` row is refused when any device has a card
       or a rejected card at S.
     - ``tests/cli.rs`` ``misses_of_an_earlier_section_stay_until_that_section_runs_again``.
       ``pending::tests::a_section_todo_row_with_a_card_or_rejected_card_fails``.
   * - F4
     - The seed in the cache key was never given to ngspice, which then draws from a random seed.
       A session with a random parameter would be cached under a seed it did not run with.
     - medium
     - Every deck template sets ``.option seed={{SEED}}``, and ``deck::session`` fills it from the
       session's seed, which is the one in the cache key. A template without it is refused.
     - ``tests/seed.rs`` ``the_deck_seed_fixes_the_random_draw`` (an ``agauss`` deck, one seed
       twice uncached and a second seed). ``deck::tests::every_template_runs_with_the_session_seed``.
   * - G1
     - The small device's VAR (1.344 V in run 75a2c0af) lies just above the top of the Gummel
       sweep. Used above VEB = 0.70 V, the card's (1 - VEB/VAR) falls to 0.11 at 1.2 V and its
       high-current IC is wrong, while steps 6 to 10 are missing.
     - medium
     - The card's header, its report and the README say that the card models the currents only
       in the window played back. The window widens as steps 6 to 10 land.
     - ``gauge-sgp:todo:replay/gummel_window``. Issue 4: ``beta_err`` over the whole sweep.
   * - G2
     - A card whose IC does not rise, or does not reach the kit's IC, has no beta at the kit's IC.
       The beta figure then stopped the fit as a run that could not be read (exit 2), so a bad card
       stopped CI instead of being listed.
     - medium
     - ``beta_err_pct`` is then not a number, which is a miss with the reason, and the card is not
       written. A NaN current of either run still fails.
     - ``playback::tests::a_card_ic_that_does_not_rise_or_does_not_reach_the_kit_is_a_miss_and_a_nan_fails``.
   * - G3
     - The C(V) playback checked only that each card point lay on the unseen grid, so a card run
       with one point repeated and another left out passed.
     - low
     - The card's points are compared with the unseen grid point by point, in order.
     - ``playback::tests::a_card_not_run_on_the_unseen_grid_fails``.
   * - G4
     - IS x 1000 planted inside step 3 reaches step 4, whose BF = IS / intercept then leaves its
       range (1000 times the large device's 18.71 of run 75a2c0af, against 10000). The card is
       refused by a range and no ``ic_err_pct`` is judged, so the fault is not caught by value.
     - low
     - The patch multiplies the IS that goes on the card after step 3, and step 4 takes step 3's
       own IS. The range of BF is not widened.
     - CI run: signoff's faults check, ``is_off_by_1000`` caught by ``ic_err_pct``.
   * - G5
     - ``caught.sh`` matches the figure at any temperature. Once a figure is judged away from 25 C,
       a clean copy whose card misses only at a temperature would read as caught.
     - low
     - ``caught.sh`` fits the first section where the clean run's records show the figure held at
       every point and every temperature (G7), so the clean copy holds it there, and a MISS line
       of the figure at any temperature is a catch.
     - ``caught::a_miss_of_the_voltage_figure_away_from_25_c_is_caught_with_its_corner``,
       ``caught::a_clean_fit_holds_the_figure``. CI run: ``xti_sign_flipped`` caught at tt/-40 to
       tt/150, with no miss at 25 C.
   * - G6
     - The tests of ``caught.sh`` run it on a stub fit. A patched copy with the real fit is run only
       by signoff's faults check.
     - low
     - That run is signoff's own check, and the project does not repeat it. The stub covers the
       script's exit codes, its section and its matching. One test runs the real fit and sees
       exit 2 for a missing kit.
     - ``tests/caught.rs``. CI run: signoff's faults check.
   * - G7
     - ``caught.sh`` takes the first section whose card of DEVICE was written. If the small card
       is withheld in every section for a temperature figure (Delta-VBE at 150 C is expected to
       miss), ``small_from_large`` has no section, exits 2 on the clean copy and fails CI, although
       its 25 C figure holds.
     - medium
     - Every fit writes ``build/figures/DEVICE/SECTION.tsv``, one row a judged figure with whether
       it held. ``caught.sh`` takes its section from ``gauge-sgp first-held``: the first section,
       in the kit's order, where the clean run judged the figure and it held everywhere, whether
       the card was written or withheld for another figure. No such section is exit 2 with no
       MISS line. The small tt card is now withheld (VEB at 150 C), and
       ``small_from_large`` is proved at tt, where no small card is written.
     - ``records::tests::the_first_section_where_the_figure_held_is_taken_written_or_not`` (both
       orders of two curves), ``records::tests::a_garbled_record_or_a_stray_file_fails``,
       ``caught::the_section_comes_from_the_records_and_not_from_the_corners``,
       ``caught::the_small_device_is_fitted_where_its_figure_held_though_no_card_was_written``,
       ``caught::no_section_where_the_figure_held_is_exit_2_before_any_fit``.
   * - G8
     - The saturation curve was stored with VE as its VEB, 0.5 V low. The card's run of that
       curve, which has no series resistance, ran away at VEB = 1.7 V, and it could have stopped
       a fit on a curve that no figure judges.
     - medium
     - VEB is VE - VB on every curve. The saturation curve is swept from VE = -0.8 V, as the
       reference flow sweeps it, so step 7 reads its leakage region (VEB -0.30..0.64 V). The card
       runs it up to VEB = 0.695 V until steps 8 to 10 are built.
     - ``bench::read_tests::gummel_currents_are_read_with_their_signs``.
       ``gauge-sgp:todo:replay/saturation``.
   * - G9
     - The card's beta(IC) table was its whole unseen sweep, so a card whose IC stopped rising
       near VEB = VAR, far above the window, was withheld while every judged point held.
     - low
     - The table holds the card's points within 0.10 V of the window (a factor of 49 in IC at
       25 C).
     - ``playback::tests::a_card_ic_that_does_not_rise_or_does_not_reach_the_kit_is_a_miss_and_a_nan_fails``.
   * - G10
     - The card's header gave the Gummel window as VEB 0.205..0.700 V, while its judged points
       run from where the kit's IC reaches 100 pA up to 0.695 V.
     - low
     - The header names the floor in IC and the top unseen point.
     - Run of the fit: the header of each tt card.
   * - G11
     - No bench fault covered the Gummel rows, so a ``--header`` path that ran the kit in the
       card's arm of the Gummel bench would pass ``ic_err``.
     - medium
     - Bench fault ``card_is_damaged``: its build sets IS of every written large card to 1e-16 A,
       and ``fails = "spec:ic_err"``.
     - CI run: signoff's faults check on ``signoff/pnp_05v5_W3p40L3p40.toml``.
   * - G12
     - The Gummel deck's gmin and abstol (1e-18) meet the rule of 0.1% of the smallest current at
       25 C only. In one ngspice run of the deck at -40 C on the small device at tt, outside the
       product, the kit's IC at VEB = 0.205 V was 2.4e-20 A and at 0.215 V it was negative.
     - low
     - The fit and the playback read only the points where the kit's IC >= 100 pA, at every
       temperature, and steps 12 to 14 interpolate only where the current is positive and rising.
       The smallest current used is then IB at the first such point, 5.9e-12 A at the least over
       both devices, nine sections and nine temperatures (run 936ec7f4), and both options stay
       under 0.1% of it. The deck states the rule.
     - ``temperature_ngspice::the_kit_current_is_rising_and_far_above_the_deck_tolerances_at_minus_40_and_150_c``
       (both devices at tt, -40 and 150 C, the options read from the deck).
   * - H1
     - The replay windows of this slice were narrowed with no pending row, and an output curve
       with no point in its window could have printed nothing, or a zero.
     - medium
     - Each narrowed window stands as a ``gauge-sgp:todo:replay/`` row (forward IC and IB,
       saturation, Early, output), and the card's header names every window. An output curve
       with no point in its window is an error, never a zero or a pass.
     - ``playback::tests::a_wrong_or_garbled_output_curve_fails``. CI run: ``gauge-sgp
       check-pending``.
   * - H2
     - The output replay held to the kit's VEB <= 0.70 V kept 1 point of 291 on the small device,
       although with IB forced the active region does not depend on RE or RB.
     - high
     - All three unseen IB are judged at VEC >= 0.5 V now (91 points a curve). VEC 0.20..0.45 V,
       where the kit's collector resistance brings quasi-saturation, waits for steps 8 to 10.
     - ``playback::tests::output_points_just_below_the_lowest_vec_do_not_count``. Run 4fc34c1a:
       output ``ic_err_pct`` 2.62, 4.02 and 2.06% (small), 0.15, 0.30 and 0.21% (large).
   * - H3
     - The rule abs(IC) >= abs(IB) on the output curves, as first planned, dropped the point that
       fails: the small device at 30 nA and VEC = 0.20 V (5.3% at tt, 21% in hh and hl by the
       reviewer's card), while IE there is 0.5% off.
     - medium
     - IE is judged wherever abs(IC) < abs(IB), so every point of the output window is judged
       once.
     - ``playback::tests::output_ic_counts_where_it_is_at_least_ib_and_ie_stands_in_below``.
   * - H4
     - The kit's collector resistance forward-biases the large device's internal collector
       junction at the top of the forward Gummel (+0.56 V at tt, +0.70 V at fs at VEB = 1.2 V), so
       beta(IC) at VCB = 0 depends on it, and step 6 fitted without resistances takes it into IKF
       and NKF. The reviewer's best fit at fs was 10.9%, against 0.28% on a Gummel at VCB = -2 V.
       In one run outside the product the kit's beta at VCB = 0 fell 2.4% (large) and 1.9% (small)
       below the VCB = -2 V curve's at the top of the sweep at tt, beyond the Early shift.
     - high
     - Step 6's last item is run again once steps 8 to 10 have given the resistances, with RC as
       the fixed point of step 9 on the finalized knee (``doc/method.md`` section 10). In run
       14eacc8a the large card is written at eight sections, fs not (case K2).
     - ``s06_knee::tests::finalization_recovers_the_knee_of_a_card_with_resistances``,
       ``resistances_ngspice::step_6_finalized_with_steps_8_to_10_returns_the_known_knee``. CI run
       (``spec:beta_err`` at every written section).
   * - H5
     - A mask taken from the card's curve would let a bad card drop its own points (with IS / 1000
       the card-side masks emptied two output curves).
     - medium
     - Every mask is taken from the kit's curve.
     - ``playback::tests::o5_ic_counts_only_where_it_is_at_least_ib_on_either_side`` (a card IC
       1.5 times off at a point the kit's mask leaves out does not count).
   * - H6
     - VAF is fitted at VEB = 0.60 V and only 0.65 V was replayed, while the card's Early voltage
       falls 1.7 times from 0.60 to 0.90 V on the small device and the kit's stays flat (the
       slope error alone is 1.7% at tt and 3.2% at fs at 0.85 V, by the reviewer's card).
     - medium
     - 0.75 V is replayed now. 0.85 V is judged whole (its absolute IC, which holds the slope)
       once the resistances land. VAF stays at the flow's low VEB; a minimax over the fit VEB is
       not taken up.
     - Run 4fc34c1a: Early ``ic_err_pct`` 0.12 and 1.00% (small), 0.14 and 0.36% (large).
       ``gauge-sgp:todo:replay/early``.
   * - H7
     - The change gave the reverse IE misses as 228% and 25%, which are relative errors where IE
       changes sign, said that no point had abs(IE) >= abs(IB) on either device, and put the large
       device's reverse IE at 1.7e-10 A (it is 0.7 to 1.1e-9 A).
     - low
     - ``doc/method.md`` section 9 gives the measured counts: the large device's saturation IE is
       judged on 5 points at tt, the small device's on none.
     - Run 4fc34c1a: the reports' playback tables.
   * - H8
     - On the architecture's saturation window the rule keeps IE at every point only while the
       kit's IC > 0 from VEB = 0.705 V on, which holds by less than 5 mV in hh and hl on the small
       device.
     - low
     - None yet, because the window is not played back whole. The check on the kit's curve goes
       with it.
     - ``gauge-sgp:todo:replay/saturation``.
   * - H9
     - The bench printed the worst value a name, which lost the curve of the worst point and hid
       IE under ``ic_err_pct``.
     - low
     - The bench prints one value a curve, and signoff judges every value printed under a name. The
       report and the MISS line name the curve, the bias and whether IC or IE was judged.
     - Run of ``gauge-sgp playback``: 12 lines for the small device, 13 for the large.
   * - H10
     - The small device's beta(IC) over the whole sweep is 4.63% at tt, and the reviewer's card
       was highest in hh and hl.
     - low
     - None needed at tt. The nine sections are run with issue 6, and a card over 5% is listed
       with its error.
     - Run 4fc34c1a. ``gauge-sgp:todo:section/hh``, ``section/hl``.
   * - H11
     - Step 6's direct values gave the small device a beta(IC) error of 7.1% over the whole sweep,
       because VAR = 1.344 V drives q1 towards 3.5 at the top.
     - high
     - The flow's item 6: IKF and NKF finalized by the least worst beta error on the fit points
       above the beta peak, every earlier parameter held.
     - ``s06_knee::tests::refinement_box_edges_are_undecided``. Run 4fc34c1a: 4.63%.
   * - T1
     - Use case 2 built without flow step 14 but with the rule that a card holds at all nine
       temperatures. The kit's small device carries TIKF1 = -0.0038/K, and the reviewer's card with
       TIKF1 = 0 and EG, XTI refitted missed VBE at 10 uA from 75 C on (-1.23 mV at 75 C, -5.87 mV
       at 150 C), so no small card would be written in any section and both small configurations
       would lose their corners.
     - medium
     - Step 14 (TIKF1, TIKF2) is built with steps 12 and 13 (issue 16). With it, and with step 12
       fitted from the offset at T0 (U1), the small card misses VEB at 150 C by 1.10 to 1.28 mV in
       eight sections and stands on ``signoff/pending`` in each. At sf it holds (0.94 mV) and is
       written (run 936ec7f4).
     - Use case 2 run at every section, both devices (README section 6).
       ``temperature_ngspice::steps_12_to_14_recover_the_known_card_with_series_resistances``.
   * - T2
     - The ``vbe_err`` row (max 1 mV) without ``as_printed``. signoff 1.6c fails a printed value of
       0.0005 to 0.03 mV as a unit error, and the large device's clean errors (0.006 to 0.31 mV)
       fall in that band, so clean cards would end in SIGNOFF FAIL.
     - medium
     - The vbe-t bench lists ``vbe_err_mv`` in ``as_printed``, and so will the dvbe and recover
       benches (architecture section 9).
     - CI run: ``signoff/pnp_05v5_W3p40L3p40-temp.toml`` in SIGNOFF PASS on the clean large cards
       (72 corners, worst 0.079 mV in run 936ec7f4).
   * - T3
     - Step 6 runs at every temperature for step 14, about ten calls a pair. At 0.97 s a pair hot,
       eighteen pairs on 2 cores would take about 70 s against the budget of 5 s. The fit also ran
       eight ngspice sessions a pair (four benches, kit and card), loading the kit four times, where
       the specification asks for one session a device and corner: 3.0 s a pair cold on one core
       against 2 s.
     - medium
     - The kit's benches of a pair run in one session and the card's in one more
       (``decks/session.sp``). Step 6 finishes with a bracketed search on NKF, with IKF solved at
       each NKF, in place of the nested grids, and is held to 50 ms a call.
     - ``one_session::the_tt_cards_and_figures_hold_across_the_change_to_one_session`` (two session
       lines a pair, every parameter and playback figure against the cards of commit d13ce34).
       ``make bench``: sessions, cold and hot fit of a pair, evaluations and time of a step 6 call
       (README section 6).
   * - T4
     - The card's TNOM is 25 C, so a damaged EG changes nothing at the ``SECTION_25`` corners and
       the EG bench fault is caught only at the other eight. A temperature corners file cut to
       25 C would pass the damaged card.
     - high
     - The EG bench fault ``card_eg_damaged`` says that it is caught away from 25 C, and a test
       holds the temperature corners file to all nine temperatures of every written card.
     - ``corners::a_fit_lists_each_written_card_at_the_nine_temperatures_and_nothing_else``. CI
       run: signoff's faults check on ``signoff/pnp_05v5_W3p40L3p40-temp.toml``, 1 of 1.
   * - S1
     - With every bench in one session, a dot card in a bench template (``.options``, ``.temp``)
       holds for every bench. The C(V) bench's gmin of 1e-15 S would then reach the Gummel bench,
       where across 0.2 V it carries 2e-16 A, 17% of the small device's IC at VEB = 0.20 V
       (1.18e-15 A in run 75a2c0af).
     - medium
     - A bench template may hold element lines, comments and its ``.control`` block only. Each
       bench sets its options and temperature inside that block, and ``deck::part`` refuses any
       other dot card.
     - ``deck::tests::a_bench_template_with_a_dot_card_is_refused``.
   * - S2
     - ngspice's expression parser reads the node names ge, gt, le, lt, eq and ne as operators, so
       a ``write`` that names ``v(ge)`` writes no plot. The first session deck of this change named
       the Gummel bench's emitter so, and lost both Gummel plots.
     - medium
     - The bench suffixes avoid those words, and ``decks/session.sp`` says why. A plot that is
       missing, or a bench's plots out of order, stops the session and the fit with exit 2.
     - ``one_session::a_session_that_loses_or_reorders_a_bench_stops_the_fit`` (an ngspice that
       drops the Early plots, and one that moves them after the output plots).
   * - S3
     - The benches of one session share ground and the global Newton iteration, so a bench left
       biased could move another bench's results at the level of the simulator's tolerances.
     - low
     - Each bench puts its sources back to rest at the end of its block. One run of the kit's
       four benches at tt on the small device, in one deck and in four, outside the product, gave
       Early and output currents equal within 1.2e-10, relative.
     - ``one_session::the_tt_parameters_of_steps_2_to_7_hold_across_the_change_to_one_session``.
   * - S4
     - Flow step 6 on beta(IC) that only an NKF above 1 would fit (data made with NKF = 1.02) comes
       back undecided on the low edge of the IKF box with a 100% worst error, not undecided on NKF
       at its bound of 1.0. The nested grids that the search replaced gave the same answer.
     - low
     - None yet. No card is written either way, because the step is undecided, but the miss names
       IKF where NKF is the cause.
     - ``s06_knee::tests::refinement_nkf_just_past_one_is_undecided_at_one``, kept as an expected
       failure. ``gauge-sgp:todo:method/knee_nkf_past_one``.
   * - S5
     - Step 6's search takes any interior best as decided, whatever its worst beta error, so a
       result near 100% off the edges would go on the card.
     - low
     - None in the step, because its figure is the worst error itself. The card's beta(IC) is
       played back on the unseen points, and the ``beta_err`` row at 5% lists such a card as a
       miss.
     - ``playback::tests::the_worst_ic_ib_and_beta_points_are_picked_first_and_last``. CI run:
       ``spec:beta_err`` on every written card.
   * - S6
     - The card's VEB solve of step 6 returned beta at its last Newton step without saying that the
       step had not settled, so a slow solve would have passed an unsettled beta to the search.
     - medium
     - A solve that does not settle within its 56 steps fails, and the trial's card then counts as
       out of reach of the data.
     - ``s06_knee::tests::the_card_veb_is_the_root_on_the_rising_branch`` (warm starts on both sides of
       the root, on the bracket's ends and outside it, against 200 bisections).
   * - R8-1
     - Step 6 fits IKF and NKF at VCB = 0 before any resistance, so the knee takes in the fall of IC
       that RE, RB and the collector resistance's quasi-saturation cause, and steps 8 to 10 then add
       those resistances on top. The card's IC and beta at the top of the Gummel fall twice.
     - high
     - Fixed as H4: the knee is finalized with the resistances in place. Before that, in run
       91e9e57b, the large card missed at ss and fs. In run 14eacc8a it misses at fs only.
     - As H4. ``gauge-sgp:cards:pnp_05v5_W3p40L3p40/fs/present``.
   * - R8-2
     - Step 8 fits one RE through the origin, so any difference between the card's and the kit's
       intrinsic open-collector offset at 100 uA and 1 mA goes into RE (about 1.1 Ohm a mV).
     - high
     - None beyond the choice of currents. The flow's step is a one-parameter global optimization,
       and the offset difference at low current (0.3 mV) stays small against IB RE at 1 mA (5.4 mV
       on the large device, 0.22 V on the small one). The known card's RE comes back from ngspice
       curves, and the saturation Gummel up to VEB = 1.695 V judges the card's RE and RB together.
     - ``resistances_ngspice`` (known card, within 5%). CI run (``spec:ib_err`` and ``spec:ic_err``
       on the saturation curve).
   * - R8-3
     - The same forced currents serve both devices, so on the small device 1 mA lies above the
       forward Gummel's top current, and the operating point of two current-fed nodes can fail to
       solve in some section.
     - medium
     - The forced nodes are tied to ground through 1 TOhm (S7). The currents stay common to both
       devices. On the small device the open-collector offset at 100 uA and below follows the
       card's intrinsic error more than IB RE, and 1 mA is where IB RE leads. A session that does
       not solve stops the fit with exit 2, never a default.
     - CI run. Run 91e9e57b of all nine sections (commit c794f4b), in which every session solved.
   * - R8-4
     - The open-collector reader's check that IE and IB each equal the forced current can't catch a
       wrong operating point, because KCL makes it hold at any solution.
     - low
     - None more in the reader. A session whose log holds an error line, a singular matrix or a
       failed gmin or source stepping among them, is neither used nor cached, and the check does
       catch a leak or a source left at rest.
     - ``ngspice::tests::error_lines_catch_real_ngspice_messages``.
   * - R8-5
     - Step 10's rBB1 magnifies other errors. An RE error enters as RE (beta + 1), the held
       base-current equation's error becomes a large apparent rbb at the low end of the window, and
       at the top of the small device's window the collector junction carries part of IB.
     - high
     - The residual is weighted by IB/VT, the relative IB error at equal VEB, so the low end does
       not lead the fit. The card is judged on the forward and saturation curves over the whole
       window, where a wrong split of RE and RB shows (S9).
     - ``resistances_ngspice``. CI run.
   * - R8-6
     - On the small device IRB ends on its 1 nA bound, so RB and IRB are not decided by the data,
       and below the window the card's rbb climbs toward RB (3.6e4 Ohm at tt).
     - high
     - A parameter on its search bound is now a miss, and step 10 then fits the nested form, a
       constant rbb with RBM = RB and no IRB. Every small card takes the nested form (RB = RBM,
       328 to 337 Ohm) and misses use case 1 at 25 C (run 7e3f0448, case W1).
     - ``resistances_ngspice`` (the nested and IRB forms from known cards),
       ``gauge-sgp:cards:pnp_05v5_W0p68L0p68/*/present``.
   * - R8-7
     - The bound flag's tolerance, 1e-6 of the box's width, may be too tight to fire, because the
       sine map flattens at a bound and the solver can stop short of it.
     - medium
     - None. Fits whose optimum lies outside the box end within 1.4e-13 of the width from the
       bound and are flagged, and on the kit the small device's IRB ends flagged at 1 nA.
     - ``fit::tests::least_squares_out_of_box_ends_flagged_on_that_bound``,
       ``fit::tests::least_squares_both_out_of_box_end_on_opposite_bounds``.
   * - R8-8
     - RC of step 9 rests on a few points of a 50 mV grid, and on the large device RC IC is about
       the card's own saturation error, so model error can go into RC.
     - medium
     - None. At tt in run 9b809c82 the large device's RC fits on 4 points and the small one's on 5, and the
       output curves from VEC = 0.2 V and the saturation Gummel judge the card.
     - ``resistances_ngspice``. CI run.
   * - R8-9
     - The playback hardly tests RE and RC: the output window starts at VEC = 0.2 V, the
       open-collector VEC is not played back, and the specification's faults do not touch the
       resistances.
     - medium
     - The output window is the architecture's. The saturation Gummel up to VEB = 1.695 V is played
       back and depends on RE, RB and RC together (S9 shows a card with RE at 0 missing it by
       8.8%). The fault list is the specification's and is fixed. The small-from-large fault takes
       the large device's open-collector points with its other sweeps.
     - CI run. ``tests/faults/small_from_large.patch``.
   * - R8-10
     - RE, RC and RB carry no temperature coefficient on a TLEV = 0 card, while VBE at 10 uA and
       Delta-VBE see them.
     - high
     - Measured with use case 2. In run 936ec7f4 the large card holds VEB at IE = 10 uA within
       0.079 mV at every temperature in every section where it is written. TRE and TRB are release
       2's step 15.
     - Use case 2 run (README section 6). ``gauge-sgp:todo:release2/step15``.
   * - R8-11
     - Steps 8 to 10 fit on a Rust solve of the card's DC equations, so a difference from ngspice
       (TNOM, qb, the IRB form, signs) would give a card that fits in Rust and misses in ngspice.
     - medium
     - Every card writes TNOM = 25, and every bench runs at 25 C. The Rust solve is held to ngspice's
       run of a known card with all five resistances.
     - ``sgp_ngspice::gummel_and_output_points_agree_with_ngspice`` (1e-5 on every Gummel and output
       point).
   * - R8-12
     - Step 10's count of 20 000 evaluations hints at an ill-posed fit, and the windows and currents
       are fixed for every device and section.
     - low
     - None. The count is spent only where the data do not decide IRB (1 184 evaluations on the
       small device at tt, 65 on the large one, run 9b809c82) and the report gives the count used.
     - CI run (``steps 8 to 10`` lines of the fit's log).
   * - S7
     - The open-collector bench's forced nodes float while the other benches of the session run,
       so ngspice finds the matrix singular and, in some sections, the session's log holds warning
       lines and the fit stops.
     - medium
     - The forced nodes are tied to ground through 1 TOhm (2 pA at 2 V, 2e-8 of the lower current).
       A run of all nine sections before the ties, of a working tree that was not committed, failed
       four sessions of the large device so.
     - Run 91e9e57b of all nine sections (commit c794f4b), in which every session solved. CI run.
   * - S8
     - With series resistances the card's IC at VEB = 1.195 V can be a little below the kit's, so
       its beta(IC) table on the unseen points did not reach the kit's top IC and the figure read
       not a number (both devices at tt, before the change).
     - medium
     - The card's forward curve runs on to VE = 1.295 V, and those points serve its beta table only.
     - ``playback::tests::the_beta_table_reaches_the_kit_top_ic_through_the_points_above_the_sweep``.
       CI run.
   * - S9
     - Step 8 on the output bench's points near IC = 0 at 1 and 10 uA could not see RE on the large
       device (IB RE at most 54 uV), so RE ended on 0, RB took RE's share, and the card missed the
       saturation IB by 8.8% at VEB = 1.125 V (a run of a working tree that was not committed).
     - high
     - The open-collector bench at 100 uA and 1 mA (R8-2, R8-3). The large device's card then holds
       every figure.
     - CI run (``spec:ib_err`` on the saturation curve).
   * - S10
     - Step 10 with the card's rBB1 taken from its own full solve did not converge within 400
       evaluations on the small device, drifting toward a large RB and a small IRB.
     - medium
     - The closed form of ngspice's rbb is fitted to the kit's rBB1 instead, weighted by IB/VT, with
       a count of 20 000 that the closed form can afford.
     - CI run.
   * - S11
     - Step 10 skipped a point whose VEB was not a number, because the window test is false on it,
       and indexed past the end of an IE or IB shorter than VEB. It also left IRB unflagged when RBM
       ended on RB, where IRB has no effect.
     - medium
     - A VEB that is not finite, or curves of unequal length, make the step undecided. IRB is
       flagged as without effect when RBM ends on RB.
     - ``s08_10_resistances::tests::step10_nan_veb_is_undecided``,
       ``step10_ie_shorter_than_veb_is_undecided``, ``step10_irb_with_rbm_on_rb_is_flagged``.
   * - S12
     - The saturation playback accepted a card run on any subset of the unseen points, so a card
       run on the old window up to VEB = 0.695 V would have been judged there only.
     - medium
     - The card must be run on every unseen point, VEB -0.295..1.695 V.
     - ``playback::tests::a_saturation_card_on_the_old_window_fails``.
   * - S13
     - The one-session test compared the playback figures with those of commit d13ce34, which were
       taken on the narrowed windows of a card without series resistances, so it failed on any card
       of steps 8 to 10.
     - low
     - The test compares the parameters of steps 2 to 7 only, and the figure files and their
       generator's figure step are removed. The figures of the current cards are judged by the spec
       rows.
     - ``one_session::the_tt_parameters_of_steps_2_to_7_hold_across_the_change_to_one_session``.
   * - S14
     - Step 10 as first built took the kit's whole forward curve, so its rBB1 fit used the unseen
       points at the 5 mV offsets as well as the fit points (71 points at tt, not 36).
     - high
     - run.rs passes the fit grid's curve, and step 10 refuses a point that is not on the fit grid.
     - ``s08_10_resistances::tests::step10_refuses_an_unseen_point``.
   * - K1
     - Making beta(IC) depend on RC and closing the loop through a fixed point ties IKF, NKF and RC
       together, against the flow's advice to find IKF before the resistances. A Gummel at a reverse
       VCB, large enough to keep the internal collector junction reverse at the top, would leave
       IKF free of RC.
     - high
     - None in this release. The flow names VBC = 0 V for step 6, and a reverse VCB brings the
       collector junction's reverse current into the low end (H4). Each parameter keeps its own
       curve, and the playback on unseen points judges the card. A written card must be settled,
       so its knee and its RC agree.
     - CI run (``spec:beta_err``, ``spec:ic_err`` at every written section).
   * - K2
     - g(RC) is not a function of RC alone, because each trial holds RE, RB, RBM and IRB and
       centres the IKF box on the trial before, so the search path moves it. With the flat minimax
       valley of large fs, g is not smooth and the bracket closes on a jump.
     - high
     - A card is written only when step 9 gives back the held RC and step 10 the held RB, RBM and
       IRB within 1e-5 of each, so a written card is consistent whatever the path. The search is
       deterministic, so a run gives the same card every time. Large fs is not settled and is not
       written.
     - ``s06_10_rounds::tests::settled_just_inside_and_just_past_the_gap_tolerance``,
       ``jobs::two_sections_on_two_jobs_write_what_two_runs_of_one_section_write``.
       ``gauge-sgp:cards:pnp_05v5_W3p40L3p40/fs/present``.
   * - K3
     - At fs step 9's RC falls about 10 Ohm for each Ohm of held RC near the root, so its tangent
       at IB = 10 uA reads the knee more than RC, and a small change moves RC and IKF a lot.
     - medium
     - None in this release. The output curves at 30 nA, 300 nA and 3 uA are played back on
       unseen points at every written section and judge the card's RC. The slope is not reported.
     - CI run (``spec:ic_err`` on the output curves).
   * - K4
     - The settling bound of 1e-5 on the gaps is a consistency bound with no link to the 5%
       figures. It can refuse a card that would play back within bounds.
     - medium
     - Kept, because an unsettled card holds a knee and resistances that disagree with each other.
       The refused card is still played back and its measured figures stand in its miss. Since
       case S25 the large fs settles, with beta within 0.39% (run 7e3f0448).
     - ``rounds_fs::the_settle_bound_on_the_fs_result_just_inside_and_just_past``.
   * - K5
     - A code fault could be caught by an unsettled fixed point or an undecided edge instead of a
       figure missed by value.
     - medium
     - ``caught.sh`` counts only a MISS line of the named figure, and a card whose parameters lie
       in their ranges is now played back even when a step is undecided, so the figure is measured.
     - signoff ``faults`` check, 5 of 5 on the large configuration.
   * - K6
     - The bracket could close on RC = 0 where step 9 clips, on one of several roots, or find no
       upper end. The IKF box of the first trial is centred on step 6's knee, which took in the
       quasi-saturation, so a failed finalization may mean a wrong start and not too high an RC.
     - medium
     - No upper end within 40 steps is its own miss. A root at RC = 0 is flagged by step 9 as on
       its bound. More than one root is not searched for (no case seen). The start is not changed.
     - ``s06_10_rounds::tests::no_collector_resistance_or_none_reachable``,
       ``a_failed_region_above_the_root_counts_as_above``.
   * - K7
     - IKF and NKF lie in a flat valley of the minimax error along one roll-off, so the optimum
       jumps between points and g is not smooth. The flow's item 6 names IKF alone.
     - medium
     - None in this release. NKF is refitted because the direct NKF is fitted on the same points.
       The unsettled fixed point shows the case where it matters (large fs).
     - ``gauge-sgp:cards:pnp_05v5_W3p40L3p40/fs/present``.
   * - K8
     - The finalization runs 1e5 to 3e5 card beta solves a pair, so one pair is over its budget of
       2 s cold on one core.
     - medium
     - The search ends at a trial within 1e-6 of the root. The budgets are figures of
       ``signoff/pending`` while they are not met. Counts, never seconds, bound every search.
     - ``make bench`` (README section 6). ``gauge-sgp:todo:budget/pair_cold``,
       ``gauge-sgp:todo:budget/fit_hot``.
   * - K9
     - Step 7 and the temperature steps hold parameters that could depend on the knee or the
       resistances, and are not rerun after the finalization.
     - low
     - Step 7's BR is fitted in the leakage region, where the knee and the resistances carry no
       current. Steps 12 to 14 take the finalized card, and step 14 runs step 6 at each
       temperature on the card with its resistances in place and its NKF held.
     - ``temperature_ngspice::steps_12_to_14_recover_the_known_card_with_series_resistances``.
   * - K10
     - The tests of the loop give RC to the finalization, and no test makes the loop find an
       unknown RC.
     - medium
     - A known card is run through ngspice with its knee started off, and the rounds must return
       IKF, NKF and all five resistances.
     - ``resistances_ngspice::step_6_finalized_with_steps_8_to_10_returns_the_known_knee``
       (within 1e-5).
   * - K11
     - A parallel run could give different cards from a serial one.
     - low
     - Each pair runs its own sessions and its own fit, single-threaded and deterministic.
     - ``jobs::two_sections_on_two_jobs_write_what_two_runs_of_one_section_write`` (byte for byte).
   * - K12
     - The report of RC and the knee gives neither the trial count nor the finalization's figure,
       and a rejected card's figures could read as a near pass.
     - low
     - The knee's figure names the RC it was finalized with, the trial count and the worst beta
       error, and a rejected card is never written.
     - The reports under ``build/reports`` and ``build/rejected``.
   * - S15
     - Alternating step 6's finalization with steps 8 to 10 swung with a growing amplitude on the
       large device at ss and fs (RC 131, 78, 109, 82 Ohm at fs).
     - high
     - RC is found as the root of g(RC) - RC by the Illinois method, bracketed from RC = 0.
     - ``s06_10_rounds::tests::a_smooth_or_steep_crossing_is_found`` (slope -10).
   * - S16
     - A solve started from the point kept from a trial far away failed to settle, so whole
       sections came back as "the card reaches the data nowhere" at every trial RC.
     - high
     - A solve that fails from a kept start is made again from low injection before the point
       counts as out of reach.
     - Run of the nine sections (13 of 18 written, run 14eacc8a).
   * - S17
     - A least-squares finalization spread the beta error and took the small device's worst error
       from 4.7% to 5.2% at tt.
     - medium
     - The finalization keeps step 6's minimax search.
     - CI run (``spec:beta_err`` on the small device).
   * - S18
     - The root search kept the last trial, which at large fs was 6 Ohm from its own step 9 RC,
       and wrote RC = 104.1 Ohm on a knee fitted with 98.4 Ohm (beta 17.5% in playback).
     - high
     - The trial of least gap is kept, and it must be settled, RB, RBM and IRB included.
     - ``s06_10_rounds::tests::the_least_gap_is_kept_in_either_order``.
   * - S19
     - A rejected card with an undecided step was not played back, so its pending row could give no
       measured figure.
     - low
     - A card whose parameters all lie in their ranges is played back, written or not.
     - ``gauge-sgp:cards:pnp_05v5_W3p40L3p40/fs/present``.
   * - S20
     - Two tests of ``resistances_ngspice`` ran the same known card in one run folder at once, and
       the runner of one emptied the folder while the other's ngspice ran, so the second test failed
       to find its log in a CI run on 2 cores.
     - low
     - Each test names its own run folder.
     - ``resistances_ngspice::*`` in the CI run on 2 cores.
   * - U1
     - Step 12's least squares fitted the absolute VEB at 1 uA. At T0 the small tt card was already
       0.43 mV off the kit, which no EG or XTI can change, so the fit bent the slope to spread that
       offset over the other temperatures (EG 1.1193 eV against the flow's 1.1313 eV), and VEB at
       IE = 10 uA missed by 1.69 mV at 150 C (run c5f29334, commit ffe7a6c). Measured by the
       reviewer.
     - medium
     - Each temperature's residual is taken from the card's offset at T0, as the flow's expression
       takes V(T) from V(T0). In run 936ec7f4 the small card then misses by 1.10 to 1.28 mV at
       150 C in eight sections and is written at sf (0.94 mV). The large cards move from 0.053 to
       0.066..0.079 mV.
     - ``s12_collector_current_vs_t::tests::an_is_off_at_tnom_moves_eg_alone_and_leaves_the_error_flat``
       (IS 2% off: EG rises by VT0 ln 1.02, the error stays flat within 1 uV). Use case 2 run.
   * - U2
     - The architecture (section 6) fixes step 12 at 1 uA on a study that gave 2.58, 1.35 and
       0.50 mV at 10 nA, 100 nA and 1 uA on the small device. The product's reports give no such
       order. In run 936ec7f4 the small tt card would carry 1.03, 1.20 and 1.12 mV with the three
       fits. One cause is that step 12 fits at 1 uA with XTB, TIKF1 and TIKF2 at 0, and on the
       small device the knee acts at 1 uA already. The rest is the model form. Measured by the
       reviewer.
     - low
     - None in the product. Choosing the current by the acceptance figure would be tuning. The
       reports give the three fits with their errors, and the choice stays the architecture's
       until its owner reviews it.
     - The step 12 table of each small report (run 936ec7f4).
   * - U3
     - ``doc/samples`` held the small tt card of run 14eacc8a marked written, which the product now
       refuses, and both sample cards carried no EG, XTI, XTB or TIKF, so ngspice's defaults put
       their VBE at IE = 10 uA 9 to 31 mV off the kit over -40..150 C. Measured by the reviewer.
     - high
     - ``make samples`` from run 936ec7f4: the large tt card and report, and the small tt report
       marked not written with its misses.
     - ``samples::each_sample_is_a_written_card_with_its_report_or_a_report_marked_not_written``
       (every parameter of steps 2 to 10 and 12 to 14 on a committed card, of its report's run).
   * - U4
     - Pending rows and a method figure named no run (placeholders left in the working tree).
     - low
     - Every figure names run 936ec7f4 (commit faa4b85).
     - ``signoff/pending``, ``doc/method.md`` section 11.
   * - U5
     - An undecided step 12, 13 or 14 left the card incomplete, so use case 1 was not played back
       either. No figure record was written, and ``first-held`` skipped the section, which could
       take a code fault's section away and stop CI. TNOM = 25 C leaves the temperature parameters
       without effect at 25 C. Reasoned by the reviewer.
     - medium
     - Use case 1 is played back whenever steps 2 to 10 are complete and in range, and use case 2
       only when steps 12 to 14 are complete too.
     - ``run::tests::use_case_1_is_played_back_without_the_temperature_steps_and_use_case_2_only_with_them``.
   * - U6
     - A card left in ``build/cards`` by a run of another commit stood in both corners files after a
       fit of other sections, though no run of this commit judged it. Measured by the reviewer
       with a card of commit 6bc3b68.
     - low
     - A card of another run id is left out of the corners, and the fit says so.
     - ``cli::a_card_of_another_run_is_left_out_of_the_corners``.
   * - U7
     - The ``vbe_err`` row (1 mV) stands in the unlocked temperature configurations, and
       ``limits::device_rows`` reads the fit's bound from the same file, so one edit would move
       the fit and signoff together. Reasoned by the reviewer.
     - low
     - None in this issue. The row is written in the configuration until the lock takes it at the
       next review, as the issue asks, and signoff notes that the configuration's limits are its
       own.
     - signoff's lock check (``note: this configuration includes no locked *.limits.toml``).
   * - U8
     - Step 13's stated use point was wrong for the small device: its IB at IE = 10 uA is 0.86 uA
       at 25 C, not 0.3 to 0.5 uA. The card did not change (XTB 1.5753 at 1 uA against 1.5778 at
       300 nA). Measured by the reviewer.
     - low
     - The text now gives the span of the use point's IB, 0.2 to 2.3 uA over both devices, nine
       sections and nine temperatures (run 936ec7f4), in which 300 nA lies.
     - ``s13_base_current_vs_t.rs`` (``IB_FIXED``), ``doc/method.md`` section 11.
   * - S21
     - Step 14 run as step 6 without the series resistances read the large device's IKF at 150 C
       as 0.37 of its 25 C value, with a worst beta error of 35%, because the top of the sweep at
       150 C lies deep in RC's quasi-saturation. The large tt card then missed VEB at 150 C by
       1.22 mV (run ed22d34d, an uncommitted tree on commit dc6ff4d).
     - high
     - Step 14 runs step 6 as the card's knee was finalized at 25 C: the card's resistances in
       place, NKF held, on the IC window of the 25 C fit. The ratio at 150 C is then 0.70, with a
       worst beta error of 1.0%, and the large cards hold within 0.079 mV (run 936ec7f4).
     - ``temperature_ngspice::steps_12_to_14_recover_the_known_card_with_series_resistances``
       (TIKF1 within 0.57%, TIKF2 within 6.4e-8 /K2). Use case 2 run.
   * - S22
     - The Gummel bench at nine temperatures ran the saturation curve at each of them, which no
       step or figure reads away from 25 C, and doubled the CPU time of the kit's session (3.1
       against 1.6 s for the large device at tt, measured on copies of the session's deck).
     - low
     - The saturation curve runs at 25 C only, after the forward curves.
     - ``bench::tests::the_gummel_session_asks_for_a_forward_plot_a_temperature_and_one_saturation_plot``.
       ``make bench``.
   * - S23
     - Steps 12 to 14 take the DC card from the card's parameters, so the IS x 1000 fault, planted
       after step 3, reached step 12, whose least squares could not be evaluated. The card was not
       played back and ``caught.sh`` found no ``ic_err_pct`` miss: the fault was not caught.
     - medium
     - The patch plants IS x 1000 on the values that leave the flow, after step 14, as the XTI and
       VAF/VAR patches do.
     - CI run: signoff's faults check, ``is_off_by_1000`` caught by ``ic_err_pct``.
   * - S24
     - A run id holds the commit and a ``-dirty`` mark, so two different uncommitted trees on one
       commit give one run id (run ed22d34d stood for step 14 with and without the resistances).
       A figure that names such a run does not name its source.
     - low
     - None in this issue. The figures of the README and the samples are those of committed
       trees, and a figure from an uncommitted tree says so beside its run id.
     - README section 6 (committed run).
   * - V1
     - A step 3 finalization that starts from a direct IS off by 1000 lands on the clean IS, so
       the IS fault, planted after step 3, would no longer be caught, and a real fault of the
       tangent would be hidden the same way (review of the plan, fourth turn).
     - high
     - The code faults act on the values that leave ``flow::extract``, after step 14, and steps 3 to
       5 are not finalized in this release. Step 2's finalization flags a value more than a factor
       2 from its direct one.
     - CI run: signoff's faults check, ``is_off_by_1000`` caught by ``ic_err_pct``.
       ``step34_ngspice::steps_3_and_4_recover_known_cards_from_their_ngspice_gummel`` (step 3's
       direct method alone gives IS and VAR within 1%).
   * - V2
     - A step 3 finalization that moves the large device's VAR out of 3.35 to 4.05 V breaks the
       thermometer at -40 or 150 C.
     - high
     - Step 3 is not finalized. Use case 3 is not built yet.
     - ``gauge-sgp:todo:usecase/3`` (the next issue but one).
   * - V3
     - A finalization of BF, ISE and NE with the resistances in place changes what steps 6, 8, 9 and
       10 used, so a card can carry a knee fitted for another BF.
     - high
     - Not built. It waits for the floor of an NF = 1 card, which says whether the flow is short.
     - ``gauge-sgp:todo`` rows of the floor (the next issue).
   * - V4
     - Step 14's eight calls of step 6 a pair put the whole hot fit over its 5 s budget at a 50 ms
       step 6.
     - low
     - ``make bench`` prints the load average beside every time and the count of every loop (step
       6's evaluations, trial RC, finalizations), beside the budgets of 20 ms a step 6 call and
       1.0 s of the fit's own arithmetic a pair.
     - ``make bench`` of run 7e3f0448 (README section 6).
   * - W1
     - Step 10's IRB form leaves IRB on its 1 nA bound in every small section, so every small card
       takes the nested form, a constant rbb of about 332 Ohm, which fits step 10's own curve 3.4 to
       4.6 times worse (rms 8.0e-2 to 9.8e-2 against 1.8e-2 to 2.9e-2). At tt the forward IB error
       goes from 4.82 to 8.76%, the saturation IB from 4.65 to 9.59% and VEB at 10 uA from 0.63 to
       1.39 mV at 25 C, and the sf card, written before, is not. Over step 10's window the IRB form
       on its bound falls from 798 to 322 Ohm, and the data fix (RB - RBM) sqrt(IRB) rather than
       IRB alone. Measured by the reviewer.
     - medium
     - None in this change. The rule is the architecture's (section 5) and the issue's, which
       foresaw a nested card that misses. The nested RB is near the kit's 316 Ohm, where the IRB
       form's RB of 35.6 kOhm carried the kit's ideality that NF = 1 leaves. Whether any constant
       rbb card with NF = 1 reaches 5% here is the question of the floor (architecture section 5b),
       the next issue. Holding IRB at its bound and stating it, the reviewer's other option, is
       left to the architecture's owner.
     - ``gauge-sgp:cards:pnp_05v5_W0p68L0p68/*/present`` (run 7e3f0448).
   * - W2
     - The change's own fit failed ``gauge-sgp check-pending``, because the small sf card was no
       longer written and no row listed it, and the rows' reasons were stale.
     - medium
     - ``signoff/pending`` written again from run 7e3f0448, each small row naming the nested form
       and its worst figures, the large fs row its saturation IB miss.
     - ``gauge-sgp check-pending`` in the CI run.
   * - W3
     - Step 2's finalization changes nothing on the kit: on all 36 junctions the finalized VJ equals
       the direct one to five digits, and the report's "worst error is lower" rests on gains in the
       fifth digit. The candidates were judged on the finalized point set only. The small device's
       VJC of 0.552 V is the kit's own value at 25 C (its card has TREF = 30 C), and the 0.20% CBC
       error came from step 10's 35.6 kOhm RB in series with the collector junction. The C(V)
       table listed written cards only. Measured by the reviewer.
     - low
     - Both candidates are judged on the union of their point sets. The finalization stays, as the
       flow's item 5 and the issue ask, and keeps the strict rule. ``make table`` gives the C(V)
       errors of every card played back. The small CBC error is 0.035% with the nested form (run
       7e3f0448). The architecture's reason for item 5 is left to its owner.
     - ``s02_junction_caps::tests::the_point_set_follows_vj_until_it_repeats``,
       ``table::a_missed_card_without_a_playback_table_is_listed_as_not_played_back``.
   * - W4
     - ``small_from_large`` now rests on CBE alone, because the small device's clean IC misses in
       every section. It is caught by value (CBE 1527%, IC also 2164% off at tt).
     - low
     - Kept on CBE until a small card holds IC again. Architecture section 9 still names
       ``ic_err_pct``, which is left to its owner.
     - CI run: signoff's faults check, ``small_from_large`` caught by ``cbe_err_pct``.
   * - W5
     - The RE fixed point at each trial RC took the large fs pair to 39 finalizations and 3.5 s of
       the fit's own arithmetic, and the whole hot fit to 10.2 s, against budgets of 1.0 s and 5 s.
     - low
     - Case S27.
     - ``make bench`` of run 7e3f0448 (README section 6).
   * - W6
     - ``flow::extract`` ran step 5 before step 4, against the flow's order.
     - low
     - Steps 3, 4, 5, 6 and 7 run in that order, and VAF follows NE on the card.
     - The card and report of run 7e3f0448 (``doc/samples``).
   * - W7
     - The RE and base resistance fixed point inside each trial RC holds only if the finalized
       knee does not depend on its start, which no test checked.
     - low
     - A test runs the finalization from five starts on the recorded fs curves.
     - ``rounds_fs::the_finalized_knee_does_not_depend_on_its_start``.
   * - W8
     - The code fault patches on the values that leave ``flow::extract`` were checked on patched
       copies at large tt (IS x 1000: IC 9.99e4%, VAF and VAR exchanged: 154%, XTI flipped: 133 mV at
       150 C), each caught by value.
     - low
     - None needed.
     - CI run: signoff's faults check.
   * - W9
     - A garbled C(V) point (0 F, or a NaN in the rawfile) stops the fit with exit 2 before step 2,
       so the extraction's own check of its curves is only reached by its unit test.
     - low
     - None needed. The check stays as a second guard for curves that reach the flow by another way.
     - ``one_session::a_session_that_loses_mislabels_or_garbles_a_temperature_or_cv_plot_stops_the_fit``,
       ``flow::tests::a_garbled_cv_curve_stops_the_extraction``.
   * - S25
     - Holding RE, RB, RBM and IRB from the trial before made step 9's RC depend on the order of the
       trials: at large fs, trial RC 98.39 Ohm holding RB 36.1 Ohm gave 77.4 Ohm back and 90.38 Ohm
       holding RB 73.5 Ohm gave 129.1 Ohm, so the search closed on a jump (98.01 Ohm held, 101.51 Ohm
       back). Step 10's RB moves about -12 Ohm for each Ohm of RE, and the knee follows RB.
     - medium
     - At each trial RC, RE and the base resistance are brought to their own fixed point before step
       9's RC is taken. The large fs then settles at RC = 99.46 Ohm after 11 trial RC, and no other
       large card moved by more than 4e-5 percentage point.
     - ``rounds_fs::the_large_device_at_fs_settles`` on the recorded fs curves, run 7e3f0448.
   * - S26
     - A card was written with a parameter flagged on its search bound: the small sf card of run
       936ec7f4 carried IRB on 1 nA.
     - high
     - Every parameter of steps 8 to 10 left on its search bound is a miss, and the card is not
       written.
     - ``flow::tests::each_parameter_on_its_search_bound_is_listed_and_one_inside_is_not``.
   * - S27
     - The cost of case S25 (case W5).
     - low
     - The IC-forced solve's Jacobian from partial derivatives, each IKF root search started from
       the roots at nearby NKF, and each trial RC started from the trials nearest it in RC. The
       fit's own arithmetic is 0.08 to 0.45 s a pair, step 6 6.4 to 10.3 ms a call and the whole hot
       fit 2.26 s, with every parameter within 6.2e-5 and every figure within 1.1e-5 percentage
       point of the slower code.
     - ``make bench`` of run 7e3f0448, ``s06_knee::tests::a_warm_ikf_search_finds_the_cold_root_in_fewer_probes``.
   * - X1
     - The large tt pair read "flow short" though its flow card holds every bound (0.55%), and its
       FLOOR line's headline was the CBC error that both cards share. Architecture section 5
       finalizes steps 3 to 5 where the floor says "flow short", so this would open the
       thermometer's card to it, and a C(V) miss would have read "model form short". Measured by the
       reviewer.
     - high
     - The verdict is taken on the DC figures of use case 1 only, and "flow holds" is tried first:
       the large tt now reads flow holds. The FLOOR line gives the DC worst of both cards.
     - ``floor::tests::the_verdict_follows_both_cards_on_the_dc_figures_and_the_search``, ``make
       floor`` of run 658fe0e6.
   * - X2
     - A search that reached its count limit with a floor card that holds every bound read
       "undecided", though the card found proves the flow short; a copy of the search at small ss
       without the settle rule did so at 1.39%. Measured by the reviewer on a copy.
     - medium
     - A floor card that holds is flow short whatever the search's end. The floor itself is still
       reported undecided at its count limit, with its last value, and ``gauge-sgp floor`` exits 1.
     - ``floor::tests::the_verdict_follows_both_cards_on_the_dc_figures_and_the_search``.
   * - X3
     - "Decided" rested on the settle rule, which compared each new least worst error with the one
       before instead of the value at the last fall, so a search falling 1.1% in a window settled;
       and the last stage minimises the sum of abs(e)^64 over 1362 values, whose worst can exceed
       the minimax by 1362^(1/64) = 1.12. A "model form short" on such a search could be a stalled
       search. Measured by the reviewer.
     - high
     - The settle rule is measured from the value at the last fall. "Model form short" stands only
       where the last stage converged by the least squares' own test, no trial was turned down,
       and the fit points' least worst error exceeds the bound by more than the gap; otherwise the
       verdict is undecided, with the reasons. A second start is not built, and the report says
       the search is local. No floor of run 658fe0e6 reads model form short.
     - ``floor::tests::a_creeping_search_does_not_settle_and_a_flat_one_does_at_its_window``,
       ``floor::tests::the_verdict_follows_both_cards_on_the_dc_figures_and_the_search``.
   * - X4
     - Turning down a trial card that sgp.rs can't solve walls off a region, and a stage can then
       report converged at the wall: on a stand-in line fit the least squares returned at the wall
       (0.59999) instead of the optimum (0.7). An SGP card has a DC solution everywhere, so the wall
       is the solver's and not the model's. Measured by the reviewer on a stand-in.
     - medium
     - A floor card that misses on a search with any trial turned down is undecided (case X3).
       Retrying the failing points warm-started from the best card is not built; no trial was
       turned down in any floor of run 658fe0e6.
     - ``floor::tests::the_verdict_follows_both_cards_on_the_dc_figures_and_the_search``, each
       floor report's count of trials turned down.
   * - X5
     - The verdict covers use case 1 at 25 C, while every small card also misses VEB at
       IE = 10 uA. The small tt floor card of commit ee16c21 gave 0.09 mV at 25 C but 1.39, 1.79 and
       1.68 mV at 100, 125 and 150 C with the flow card's temperature parameters, so "flow short"
       does not say that a small card could be written. Measured by the reviewer.
     - medium
     - The FLOOR line, the report and the pending rows say "flow short at 25 C (use case 1, DC)",
       and the report gives VEB at IE = 10 uA at 25 C of both cards beside the verdict. Steps 12 to
       14 on the floor card's DC values are not built.
     - ``gauge-sgp:todo:floor/temperature``.
   * - X6
     - exp(ln hi) lies an ulp above the range's top for IS, BF, ISE, VAF, RE, RC and RB, so a
       search that reached the top of an axis gave a floor card that ``card::range_misses``
       refused, exit 2 after the search; and a flow card rejected for a value outside its range
       could not start a floor. Measured by the reviewer.
     - medium
     - ``card_at`` holds each value to its range's top and RBM to RB, and a start outside its axis
       is moved inside and named in the report.
     - ``floor::tests::every_axis_lies_inside_its_range_at_both_ends``,
       ``floor::tests::a_start_outside_its_range_is_moved_inside_and_named``.
   * - X7
     - The sgp.rs against ngspice check leaves out the 70 beta points, which are IC-forced solves at
       VEB values that ngspice never ran, and the report gave a wrong reason for it; its limit was
       tested only with RC doubled. The reviewer's own deck ran the ss floor card at those VEB and
       agreed within 4.6e-6. Measured by the reviewer.
     - low
     - The report states what is and is not compared. The limit is tested with one ngspice current
       moved by 1.0009 (holds) and 1.0011 (fails). Running the beta points' VEB in ngspice is not
       built.
     - ``floor_ngspice::a_known_card_is_its_own_floor_and_agrees_with_ngspice``.
   * - X8
     - The results cited to the reviewer came from a dirty tree, and ``build/floor`` held a summary
       and reports of different runs, with floors of pairs that were no longer missed left beside
       them. Measured by the reviewer.
     - low
     - ``make floor`` removes the floors of an earlier run before it runs; the figures in the
       README, ``doc/method.md`` and ``signoff/pending`` are those of run 658fe0e6 (commit d7cdd7d,
       a clean tree).
     - ``make floor`` of run 658fe0e6.
   * - X9
     - The rbb change (case S28) moves 8 of the 9 large cards in their eighth digit (TIKF2 by up to
       1.4e-6 relative), and leaves every small card and every miss as it was to four decimals.
       Measured by the reviewer.
     - low
     - None needed; the samples name the run that made them.
     - The reviewer's two fits, of commits ee16c21 and 33ba361.
   * - S28
     - The floor stopped at small ss: sgp.rs found no solution for a trial card with RB = 94.8 kOhm,
       RBM = 1.32 kOhm and IRB = 0.98 A at VEB = 0.80 to 0.86 V. ngspice's closed form of the IRB
       form's rbb, 3 (tan z - z)/(z tan^2 z), cancels to 3 eps/z^2 of its value at small IB/IRB, so
       IB rbb moved by about 5e-12 V between Newton steps, and the steps circled the root at
       +-4e-12 V against a tolerance of 1e-12 V.
     - medium
     - sgp.rs takes (tan z - z)/(z tan^2 z) as g cos z/(z sin^2 z), with g = sin z - z cos z from
       its series below z = 1, where it does not cancel. The fit did not move: the large tt card of
       run 167eb09b differs from run 7e3f0448's in TIKF2's eighth digit only, and every figure of
       ``signoff/pending`` is the same to its digits.
     - ``sgp::tests::rbb_series_meets_the_closed_form``,
       ``sgp::tests::a_card_with_a_large_irb_settles_at_low_base_current``, run 167eb09b.
   * - S29
     - The floor's first stage (p = 2) at small tt crept along a flat valley of its sum of squares
       for 10517 evaluations while its worst error rose from 0.41 to 0.80 of the bound, with the
       solver's default tolerance of 30 machine epsilons, and the whole search reached its count
       limit of 12000: undecided at its first try.
     - medium
     - A stage converges at a relative change of 1e-6, a stage before the last stops at 1500
       evaluations and hands its best card on, and a stage settles when its least worst error fell
       by less than 0.2% of itself in 600 evaluations. The last stage has what is left of the
       12000, and the floor is decided only when the last stage converges or settles within it.
       No floor of run 658fe0e6 reached its count limit: 1029 to 7212 evaluations.
     - ``floor::tests::the_count_limit_leaves_the_floor_undecided_with_its_last_value``,
       ``make floor`` of run 658fe0e6.
   * - S30
     - A trial card of the search with VAF = 0.003 V, inside VAF's range (> 0), has no DC solution
       at VCB = +0.5 V, and the search stopped.
     - medium
     - A trial card that sgp.rs can't solve at some fit point is turned down as a step that made
       every residual its largest, so the least squares refuses it; it is never the floor, and the
       report counts such trials (none in any floor of run 658fe0e6). A start card or a floor card
       that can't be solved stops the floor with exit 2.
     - ``floor::tests::a_parameter_pushed_past_its_range_stays_inside``.
   * - S31
     - The reference pair (the large tt, whose card is written) read "flow short", though the flow's
       card holds every bound.
     - low
     - The verdict is "both hold" where both cards hold.
     - ``floor::tests::the_verdict_follows_both_cards_and_never_passes_an_undecided_floor``.
   * - S32
     - The floor's verdict rests on use case 1 at 25 C. VEB at IE = 10 uA at 25 C, a DC figure that
       every small flow card misses (1.30 to 1.47 mV against 1 mV), is not in its data, so "flow
       short" alone does not say that an NF = 1 card holds it.
     - low
     - Both cards run VEB at IE = 10 uA at 25 C in the floor's sessions, and the report gives it
       beside the verdict, outside it. The other temperatures are not run by the floor.
     - ``make floor`` (each report's section 5).
   * - S33
     - Once the kit's session held the VBE bench (case S32), the small hh and hl floors stopped with
       exit 2 at their last stage: IRB moved no residual at the stage's start, because RBM had
       reached RB, and the least squares refuses such a start for the flow's steps. The same flow
       cards also gave floors up to 0.17 percentage point apart from before (small ff 2.05% in run
       167eb09b, 1.88% in run 2de9dc2d), because the kit's curves moved in their last digits and the
       search follows its path.
     - medium
     - The floor's least squares let an idle parameter stand (``fit::Options``), while the flow's
       steps still refuse it. The floor is stated as that of one local search, with the spread
       between the two runs in README section 6.1 and ``doc/method.md`` section 14.
     - ``fit::tests::least_squares_parameter_without_effect_is_err``, ``make floor`` of run
       2de9dc2d.
