Design review
=============

The design review of the plan was held before design work on it began. It looked for three kinds of failure, in ordinary operation, at limits and on errors, and in the budgets. Each failing case was shown on a concrete example, mostly from ngspice, OpenSTA and Yosys trials on the kit's netlists, so the figures in the table are those of the review and not of this repository's runs.

The rows after the first fifteen come from a second round. It read the MIS, fit and write parts of the plan again, and then measured the first build, its decks, its paths and its set-up, and fitted probe samples of three arcs. The first five of these rows were found by reading alone, and ``scripts/review_probes.py`` simulates each of them. The last four rows of that round were found while the fanout sweep of every pin, the extraction choice, the MIS bench and the fit were built. The last two rows come from a run of every command on damaged and partial builds. Results, section Cases of the second review, gives its figures and says whether each case holds.

The twelve rows before the last five come from a fourth round. Its first rows came from runs of the project's own bench at the points where the full fit missed, from its recorded times and from a mutation of the writer and the written-factors check, and the rest from a reading of the revised plan. The four rows after them were found while the waveform model was built and fitted, from the bench's own waveforms at the point of the fourth round's step, from fits of mux2i_1 and from a probe of the libraries written from its models. The last row comes from a reading of the single-input bench's wiring against the energy entries.

The table keeps one row for each finding. The last column names what covers the fix in this repository now, either a test by file and test name or a run. Where the part is not built yet, it names the row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 36 8 28 28

   * - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - A ring oscillator as the second simulation of tau and p_inv. inv_1's fanout bench gives tau 10.21 ps and p_inv 1.68 and predicts 1276 ps, while the 11-stage ring runs at 1825 ps, 43 % off on a correct build. The period is 11 x (d_rise + d_fall), so swapped edges do not show.
     - high
     - The second simulation is a plain one-point fanout deck at n = 3, with each edge held to its own fitted line within 5 %.
     - The one-point deck at n = 3 in ``jetty-effort calibrate`` and, for every pin state of the other cells, in ``jetty-effort measure``, each of which fails the command when an edge misses. tests/test_checks.py ``test_one_point_check_limits`` and ``test_one_point_check_catches_swapped_edges``.
   * - mux2i_1 S has two timing groups with ``when`` and no ``sdf_cond``. OpenSTA writes two IOPATH S Y lines without COND, and read_sdf applies the later one (0.077 ns) to the arc whose table gives 0.108 ns. The merge of typ with min::max is ambiguous.
     - high
     - ``sdf_cond`` beside every ``when``, a merge keyed by instance, COND and IOPATH, and conditional specify paths.
     - tests/test_liberty.py ``test_written_library_reads_back`` holds an ``sdf_cond`` beside every ``when``. The SDF round trip is pending as ``jetty-effort:sdf`` and the specify paths as ``jetty-effort:specify``.
   * - An early library built on the slowest side state. o211ai_1 C1 falling at 6.09 fF takes 106.3 ps with A1 A2 = 10 and 86.9 ps with 11. All its MIS partners are of kind both (r near or above 1), so early would be about 105 ps, 21 % above the cell alone. a22oi_4 A1 rising shows the same, 159.4 ps against 129.7 ps. Hold analysis with -min would be optimistic.
     - high
     - Every side state's table is kept. Early is the fastest state times min(1, r̂) with r̂ of that state's arcs, and late is the slowest state times max(1, r̂).
     - ``jetty-effort measure`` keeps the tables of every side state, and ``write`` builds each early and late entry from them (tests/test_bounds.py ``test_entries_of_nand2_8_against_a_hand_calculation``). ``jetty-effort factors`` holds the entries to direct sweeps, in CI at the centre and the slow-heavy corner (Results, section Written factors).
   * - A negative single-input delay. nand2_8 A falling at 1.5 ns and 0.5 fF gives d_SIS = -53.2 ps and d_MIS = +71.0 ps at σ = 0, so r = -1.34. min(1, r) then makes early (+71 ps) later than base, and late stays 124 ps below the real MIS delay.
     - high
     - Points with d_SIS below 10 ps stay out of the ratio fit. Entries below that floor take early and late from a direct sweep of 21 σ values. Products are compared, not factors.
     - ``jetty-effort measure`` keeps points whose single-input delay is near zero or negative, and tests/cases/mis_measured.toml holds nand2_8 A and B rising at 1.5 ns across the loads where it crosses zero. ``fit`` drops the ratio target of a delay model when any training point has d_SIS below 10 ps, tests/test_fit.py ``test_ratio_target_needs_every_single_input_delay_at_10_ps``. The library order check holds early <= base <= late on every entry, tests/test_order.py ``test_an_entry_just_past_the_order_fails``.
   * - A ratio step at σ = 0. a22oi_4 (A1, A2) both rising gives r = 1.212 at σ = -0.05 and 1.102 at +0.05 (10 ps, 0.5 fF), because the reference pin changes. A continuous model turns the step into about ±5 % error, and the lead-flip fault is caught only if the seed puts a test point near σ = 0 at a grid end.
     - high
     - Ordered MIS arcs, each fitted with σ ≥ 0, and directed test points at σ = 0.05 and 0.25 at the four slew and load corners.
     - The MIS bench measures by arrival skew, and each of its records names L, which tells the two halves apart. The directed points at g = 0.05 and 0.25 on each side, at the four slew and load corners, are in every test file, tests/test_mis.py ``test_directed_points_of_every_side_state``. ``fit`` models each half apart, and Results, section MIS models, gives each half's held-out error with the directed points among its test points.
   * - The kit's 7 by 7 grid misses the bound between points. inv_1 cell_fall at 0.988 ns and 2.18 fF is 56.0 ps in ngspice and 50.2 ps interpolated, 2.06 times the 2.8 ps bound. Fall delay is not monotonic in slew (63.7 ps at 0.651 ns, 34.5 ps at 1.5 ns). The budget counted 49 points per table.
     - high
     - A 13 by 13 grid of the kit's points and their geometric midpoints, refined where signoff still misses, with the budgets recounted at 169 points per pin state.
     - signoff's arcs check between grid points in the CI run, ``signoff run signoff/ci.toml``.
   * - The test fifth of the MIS points cannot carry the early and late entries. They sit at extremes of r̂, at grid corners and end temperatures, where 80 test points put about 0.8 (0.05 within 10 °C of -40 °C). A base error of 5 % and an r̂ error of 5 % stack to 10.25 %.
     - high
     - A written-factors check compares each early and late entry with a direct MIS run at its own σ and side state, at the four grid corners and the centre of every timing group, at every library temperature.
     - ``jetty-effort factors`` at the four corners and the centre, run by ``make library`` at every library temperature and by CI at the centre and the slow-heavy corner at 27 °C (Results, section Written factors). The release run at every temperature has not been made and stands in signoff/pending as ``jetty-effort:release:run``.
   * - A user's ``measure`` command names the six cells of the statement of work. Without inv_1 and buf_1 in the libraries, Yosys stops with "ABC failed" and signoff's cell list names absent cells.
     - medium
     - ``measure`` always adds inv_1 and buf_1 and says so, and ``write`` refuses a library without them.
     - ``jetty-effort measure`` adds inv_1 and buf_1 and prints that it did. tests/test_cells.py ``test_resolve_adds_support_cells_and_refuses_bad_names`` and tests/test_liberty.py ``test_library_without_a_support_cell_is_refused``.
   * - signoff/jetty.toml named a tt_100C_1v80 library that no command writes, and signoff fails on the missing file.
     - medium
     - ``calibrate`` and ``measure`` add 100 °C as the comparison corner, and say so, whenever the temperatures lie on both sides of it, so the statement of work's -40, 27 and 125 °C give four libraries and ``write`` writes all four. A measure of 27 °C alone, as in CI, whose configuration has that corner only, does not add it.
     - ``signoff run signoff/jetty.toml`` on the build of ``make library``, in Results, section Kit median and the extraction choice. tests/test_effort.py ``test_the_comparison_corner_is_added_where_the_temperatures_span_it`` and tests/test_measurements.py ``test_measure_adds_the_comparison_corner_and_writes_the_effort_table``. The difference from the plan's "always" is pending as ``jetty-effort:library:comparison-corner``.
   * - A cell left out of early and late. With -min early and -max late alone, OpenSTA makes a black box and finds no paths, so min ≤ max on every arc passes over nothing. With base read too, the SDF claims base delays as MIS bounds.
     - medium
     - The comparator is mapped only with cells present in all three libraries. A black box or a "not found" message fails, and the order check counts at least one arc per instance.
     - Pending as ``jetty-effort:comparator:reading`` and ``jetty-effort:comparator:order``.
   * - The cache key held the model path, not its contents. Changed fet parameters or a changed .spiceinit would still hit.
     - medium
     - The key hashes the deck, the .spiceinit, ngspice's version line and every file read through ``.lib`` and ``.include``.
     - tests/test_sessions.py ``test_cache_follows_every_file_the_deck_reads``, which changes one model file in a copied kit.
   * - Model selection by worst relative error breaks where d_MIS crosses zero. nor4_1 (A, B) at 1.5 ns and 0.5 fF gives -6.2 ps at 27 °C and +25.8 ps at -40 °C.
     - medium
     - Cross-validation scores the gate's own measure, the error over max(5 %, 2 ps).
     - tests/test_fit.py ``test_errors_are_shares_of_the_larger_of_5_percent_and_2_ps``, with negative delays, and ``test_select_takes_the_family_that_scores_lower``.
   * - A cost of 0.3 s a point held only for inv_1. nand2_8 at 1.5 ns and 0.934 pF took 2.8 s with a 1 ps step, and loading the models took up to 8.9 s, so the NLDM part of CI alone reached about 21 min on two cores.
     - medium
     - The maximum step is the full ramp over 100, held between 0.2 ps and 5 ps. On nand2_8 at 1.5 ns this gave 0.2 s a point with delays equal within 0.01 ps. A test holds it against a step four times finer.
     - tests/test_sessions.py ``test_ramp_scaled_step_against_a_step_four_times_finer``. The cost of a point for each cell is in Results, section Cost of a point.
   * - The lead-flip fault may go uncaught. With both inputs rising, the flip moves a22oi_4's prediction by 1.4 ps at most against a bound of 3.8 ps. With both falling, it moves it by 5.7 to 9.8 ps against bounds of 4.9 to 6.0 ps. A patch in the shared feature function flips training and prediction together and is never caught.
     - medium
     - The fault is planted on the prediction side only, and is caught on a22oi_4 (A1, A2) both falling, at the directed points.
     - The [[fault]] entry lead_flip in signoff/ci.toml with tests/faults/lead_flip.patch. Results, section Lead-flip fault, gives the margin, and signoff/pending lists the clean copy's own miss.
   * - The temperature guard used the sampled range, which a hypercube never stretches to -40 °C or 125 °C, so the library's own end temperatures would be refused.
     - medium
     - The guard uses the declared sample space.
     - tests/test_fit.py ``test_guard_accepts_the_ends_of_the_temperature_range`` and ``test_guard_refuses_a_temperature_outside_the_range``. The kelvin fault is pending as ``jetty-effort:fault:kelvin``.
   * - Only pairs whose inputs switch the same way were MIS arcs, so the positive-unate S groups of mux2i_1 had no partner and early, base and late were equal there. With A1 = 0, S = 1 and A0 = 0, A0 rising while S falls makes Y fall only when both have switched. A0 falling 0.8 slews ahead of S rising stalls Y by 73 ps.
     - high
     - Each input of a pair has its own edge, and the either/both test decides which pairs are MIS arcs. Unate cells gain nothing, and mux2i_1 gains S with A0 and with A1 on opposite edges, for 52 pairs with edges and 64 arcs with side states.
     - ``.venv/bin/python scripts/review_probes.py``, case 1 in Results, section Cases of the second review. tests/test_mis.py ``test_catalogue_has_52_pairs_and_64_arcs_and_four_opposite_edge_pairs`` and ``test_hand_worked_arcs_and_held_levels``. ``jetty-effort measure`` samples the four opposite-edge pairs with the others. Results, section MIS models, gives the held-out error of their halves.
   * - The written-factors check simulated each entry at the skew that its own model chose. A model that gives 1.10 and 1.08 where the cell gives 1.10 and 1.25 passes with a 12 % miss, and so does a model with a partner arc or a side state missing.
     - high
     - The check sweeps arrival skew itself over every arc and side state of the group, and holds early to the least and late to the greatest simulated value.
     - ``.venv/bin/python scripts/review_probes.py``, case 2. ``jetty-effort factors`` sweeps arrival skew itself, and tests/test_factors.py ``test_candidates_follow_the_later_and_earlier_input`` and ``test_late_takes_the_greatest_and_early_the_least_in_either_order`` hold its choices.
   * - The ratio d_MIS / d_SIS is singular where d_SIS crosses zero. With nand2_8 A and B rising at 1.5 ns, A's delay crosses 0 at 2.9 fF and 10 ps at 4.6 fF. There the ratio is 14.1 and falls by 7 per fF, while d_MIS - d_SIS stays near 129 ps.
     - high
     - The difference is a second target, and the ratio is a candidate only where every training point has d_SIS ≥ 10 ps. Cross-validation chooses between them.
     - ``.venv/bin/python scripts/review_probes.py``, case 3. ``fit`` chooses between the ratio, the difference and the scaled difference, and drops the ratio where a training point has d_SIS below 10 ps, tests/test_fit.py ``test_ratio_target_needs_every_single_input_delay_at_10_ps``. The nand2_8 halves' targets are in Results, section MIS models.
   * - Early and late kept the base transitions. a22oi_4 A1 and A2 falling together cut the output transition by 24 to 36 %, as much as they cut the delay.
     - high
     - A transition model stands beside each delay model. Early takes the least transition and late the greatest, and the order and written-factors checks compare transitions too.
     - ``.venv/bin/python scripts/review_probes.py``, case 4. tests/test_bounds.py ``test_entries_of_nand2_8_against_a_hand_calculation`` holds the written transitions, tests/test_order.py the library order check, and ``jetty-effort factors`` checks transitions beside delays.
   * - Early took only the fastest static side state. In a22oi_4 with A2 = 1 and A1 rising at 0.1 ns and 10 fF, the single-input delays are 82.9, 75.2 and 75.6 ps in the states B1 B2 = 00, 01 and 10, while B1 rising with A1 in state 01 gives 43.2 ps.
     - high
     - Every side state is taken with its own arcs. Early is the least and late the greatest over them.
     - ``.venv/bin/python scripts/review_probes.py``, case 5. At this point the fastest static state also holds the fastest MIS delay, so the failure does not show there. tests/cases/mis_measured.toml holds the point as measured by the single-input and MIS benches, 82.86, 75.17, 75.62 and 43.22 ps. ``write`` takes every side state's arcs into the early entry and holds the point as measured case row 20 (tests/test_held.py), and ``jetty-effort factors`` sweeps every side state of the group. a22oi_4 misses its held-out bound and stays out of the written libraries, so the case stands in signoff/pending as ``jetty-effort:library:early-late-cases``.
   * - Sampling, writer and check used different skews. At 0.01 ns an input skew of ±2 slews spans ±20 ps, while S of mux2i_1 arrives 69 ps after A0, so half of the arc had no training point and the check never reached the skew where the arrivals meet.
     - high
     - Sampling, writing and checking all use arrival skew, placed from the point's own single-input runs. A model refuses g outside [0, 2].
     - The MIS bench places each point by arrival skew from its own single-input runs and fails a point whose skew was not placed, tests/test_mis.py ``test_row_placement_limit``. The directed points of mux2i_1 (A0, S) at 0.01 ns are in its test file. The model refuses g outside [0, 2], tests/test_fit.py ``test_guard_refuses_g_outside_0_to_2``.
   * - Excess measured from an input's crossing instead of its arrival put an 'either' stall into the late library. mux2i_1 A0 to Y rising would gain 73 ps (+68 %) on every path, though the later arrival (S, 250 ps) already covers the real 180 ps.
     - high
     - Late excess is measured from the later arrival and early excess from the earlier. Only a positive late excess and a negative early excess are written.
     - The MIS bench measures both excesses from the arrivals, tests/test_mis.py ``test_row_excess_is_measured_from_the_arrivals``. tests/cases/mis_measured.toml holds this point as measured, 180.26 ps after A0's crossing with S arriving at 250.40 ps, for the late library's test. ``write`` holds it as measured case row 22, tests/test_held.py. mux2i_1 stays out of the written libraries, so the case stands in signoff/pending as ``jetty-effort:library:early-late-cases``.
   * - The budgets were 2 to 29 times low. The NLDM part of CI took 21 min on two cores, not 11. A full MIS run needs 62,400 transients, and the written factors need 28,000 transients rather than 1,000.
     - high
     - The budgets rest on measured costs. A step and window rule halves the NLDM cost, and the fault copies reuse the cache.
     - The NLDM costs in Results, section Cost of the NLDM tables, and the CI time in Results, section Times. The cost of an MIS point and the times of the CI sample and of the full MIS measurement are in Results, section Multiple-input switching. The written-factors check's time in CI is in Results, section Written factors, and its time at every temperature is pending with ``jetty-effort:release:run``.
   * - CI's 100 MIS points for a22oi_4 (A1, A2) left about 13 training points for each ordered arc and side state, against 15 coefficients in the smallest model, so the gate could fail on every run.
     - high
     - Side states share one model per half through a one-hot feature, and CI's count per pair comes from a measured learning curve.
     - Results, section Learning curve, with the run that set CI's count.
   * - CI fitted 8 of the 52 pairs but wrote early and late libraries for all eight cells, so nand2_8's late entries stayed at base although MIS adds 128 to 148 ps.
     - medium
     - ``write`` fails on any MIS arc of the catalogue that has no model, and CI writes early and late only for cells whose every arc it sampled.
     - tests/test_bounds.py ``test_write_fails_naming_the_arc_whose_model_is_missing``. CI's early and late libraries hold inv_1, buf_1 and nand2_8, whose every arc CI samples.
   * - The first build's settle window of 0.5 ns was too short. When the second edge of a22oi_4 A1 began, the supply current was still -0.89 µA against a leakage of -1.8 nA, and delay_rise came out 0.95 ps (1.6 %) short, 3.25 times the step test's bound. The energy's leakage subtraction used the same current. The point costs had been taken on one-load decks with a 6.5 ns window.
     - high
     - Each edge of a point runs its own transient from the DC state before it, so no edge depends on how long the one before it settled. The settle window is 1 ns + 8 ns x load / largest load, a point fails unless its output has settled, and the maximum step is max(ramp / 100, output edge / 50) held between 0.2 ps and 5 ps, with the output edge taken from the point with the next smaller load. The energy subtracts the DC leakage instead of the end current. The rule that the supply current ends within ten times the leakage is not met, because internal nodes settle through devices in subthreshold with a 1/t current. The step test runs at grid corners and centres of three cells, and costs are taken on real decks.
     - tests/test_sessions.py ``test_step_and_window_against_finer_and_longer`` at fifteen points, the four grid corners and the centre of inv_1, a22oi_4 and nand2_8. tests/test_sessions.py ``test_old_rule_misses_at_the_a22oi_4_point``, which applies the first build's rule as a patch to a copy. tests/test_checks.py ``test_unsettled_point_fails``. ``.venv/bin/python scripts/settle_probe.py`` for the 1/t current. The costs are in Results, section Cost of the NLDM tables. The supply-current rule is pending as ``jetty-effort:nldm:supply-settle``.
   * - A base library with only the slowest side state of each pin mistimes paths through gates whose side inputs the design sets. Four paths of six and seven stages with tied side inputs, timed in OpenSTA and simulated whole in ngspice at 27 °C, came out 9.9 % slow at worst and 3.0 % at the median, against a bound of 10 %. a22oi_4 A1 gave 142.4 ps where the path's own state gives 105.3 ps.
     - high
     - A default group with the slowest state stands beside one conditional group per side state, each with ``when`` and ``sdf_cond``. With them the worst path was 3.4 % off and the median 0.6 %, and the kit median was 8.8 % at 27 °C and at 100 °C.
     - The conditional groups are pending as ``jetty-effort:library:conditional-groups`` and the timed-path check as ``jetty-effort:comparator:timed-paths``. The kit median is signoff's figure in ``signoff run signoff/ci.toml``, given in Results, section Kit median and the extraction choice.
   * - A library of inv_1, buf_1 and nand3_2, the cells that ``make library`` characterises, cannot be mapped. ``abc -liberty`` stops with status 6, because abc's genlib reader "cannot detect the AND2, NAND2, OR2, and NOR2 gate". The support cells inv_1 and buf_1 were not enough.
     - medium
     - ``measure`` adds nand2_8 when the named cells hold no two-input NAND or NOR, and ``write`` maps a small design with every base library and refuses one that fails.
     - tests/test_cells.py ``test_resolve_adds_nand2_8_without_a_two_input_nand_or_nor`` and tests/test_synth.py ``test_library_without_two_input_nand_or_nor_is_refused``.
   * - The planned fit misses its own held-out bound. On three arcs of 400 points each, 2 of 6 halves met the bound of the larger of 5 % and 2 ps, and the others reached 2.0 to 4.2 times it, with medians of 0.04 to 0.4 of it. The worst points lie where the arrivals nearly meet with a slow input and a small load, and on the 'either' arc at large load.
     - high
     - Skew is drawn denser near zero, a normalised target and a skew feature are candidates, and refinement points are added near the worst cross-validation residuals, limited by count. A half that still misses leaves its cell out of early and late, listed with its error.
     - Results, sections MIS models and Learning curve. The first build's fit still missed on 85 of 104 halves, and the third round's rows 30 to 40 give the fix. signoff/pending lists each cell that still misses with its error.
   * - The fanout bench ran the falling edge 2 ns after the rising one in the same transient, so the second edge began before the internal nodes of a stack had settled. nor4_1 A's rising output at h = 1 was 244.8 ps after a 1 ns window, 250.2 ps after 2 ns and 267.6 ps from DC, so g and p of rising edges through a stack came out low.
     - high
     - Each edge has a bench of its own with its own source and starts from its DC state. All the benches of a deck share the supply and the model load. The maximum step is 2 ps, within 0.08 ps of 0.5 ps on nor4_1, a22oi_4 and inv_1.
     - tests/test_effort.py ``test_edges_do_not_depend_on_the_window_or_a_finer_step`` on nor4_1 A at h = 1 and h = 8.
   * - ``signoff extract -D parasitics=rc`` on a configuration whose ``[library]`` named four of the eight cells extracted the other four with ``c``, the default. nor4_1, a22oi_4, o211ai_1 and mux2i_1 came out without a resistor, so a comparison of the extractions on them would have compared ``c`` with itself.
     - medium
     - Every configuration names all eight cells. The drivers inv_2, inv_4 and inv_8, which only the fanout bench uses, stay outside them and are always extracted with ``c``.
     - tests/test_reports.py ``test_signoff_configurations_list_every_cell``.

   * - A 'both' arc does not forget its earlier input. With nand3_2 A and B rising at 0.05 ns and 5 fF, and B switching 1 ns after A, long after the output has settled from A's edge, the output follows B's arrival 1.83 ps early, and 20 ns after A still 1.08 ps early, against a bound of 0.5 ps. With A switching last it follows A's arrival within 0.01 ps. The single-input run of B starts from the DC state with A already high. Why the MIS transient still differs from it after 20 ns was not looked into.
     - medium
     - No fix. The single-input reference from DC stays as the statement of work defines it, so a 'both' arc's excess at large skew keeps this offset, and the fit learns it with the rest.
     - tests/test_mis_simulations.py ``test_far_apart_inputs_follow_the_reference_arrival``, where this order is a listed miss. Pending as ``jetty-effort:mis:far-apart``.
   * - The hypercube leaves the corners of slew and load nearly empty, so the polynomials extrapolated there. On the full measurement fitted without refinement, the worst test point of most halves was a directed point at 1.5 ns and the first load or at 0.01 ns and the last load, and one nand2_8 half predicted -67 ps for a simulated 26 ps at a = 1.95.
     - high
     - Edge points at the four slew and load corners at -40 °C and 125 °C join the training file, 64 for each pair, and every feature is clipped to the training range before a model predicts, in cross-validation and in use.
     - tests/test_mis.py ``test_edge_points_hold_every_corner_at_both_end_temperatures``. Results, section Method probes of the fit, gives the worst errors before and after on 12 halves.

Third round: the MIS models
---------------------------

The third round measured the first build of the fit on the full measurement, on CI's sample, on CI's four pairs at 400 points and on a separate set of points of three of those arcs. Its last cases came from a fresh reading of the revised plan and from a run of the revised fit on mux2i_1. Its figures are the round's own. This repository's runs of the same cases are in Results, section MIS models.

.. list-table::
   :header-rows: 1
   :widths: 36 8 28 28

   * - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - An 'either' arc's excess is exactly zero once the later input starts after the output's single-input crossing, and the fit leaked the speed-up of nearby points into that region. nand2_8 A and B falling at 1.21 ns, 11.2 fF and 115 °C, a = 1.90: both delays are 199.65 ps, and the fit predicted 98.6 ps, 10.1 times the bound.
     - high
     - The causal region. Where every training point of a half in it matches d_SIS within 0.1 ps, the delay model predicts d_SIS there and is fitted on the other points.
     - tests/test_fit.py ``test_causal_region_predicts_the_single_input_delay_at_the_review_point`` and ``test_causal_region_needs_every_training_point_in_it_within_0_1_ps``. The held-out report gives each half's region and its points.
   * - Polynomial ridge and boosting cannot follow the edge where the later input starts to act, whose place in g moves with slew, load and temperature. On the full measurement 19 of 104 halves passed, with a median worst error of 2.05 times the bound and a largest of 18.0 on mux2i_1. On the same 400-point files of CI's four pairs, 1 of 8 passed.
     - high
     - The causal margin m / n and the overlap o / n as features, and a Gaussian process on them as a third family. The named families stay candidates.
     - tests/test_fit.py ``test_select_takes_the_family_that_scores_lower`` with each family winning. The held-out report of the full measurement and its choice counts, Results, section MIS models.
   * - A B-spline ridge on the same features, tried as a family, was preferred by cross-validation on two halves and then reached 4.0 and 2,172 times the bound on single test points between training points.
     - medium
     - Not a candidate.
     - No test. The project has not run a B-spline ridge.
   * - The learning curve drew a new test file for each count, so its worst errors, 5.16, 6.62, 4.37, 16.62 and 10.12 times the bound for 50 to 400 points, mixed the count with the test points.
     - medium
     - One fixed test file for every count, that of a 400-point measurement.
     - ``scripts/learning_curve.py --tests``. Results, section Learning curve.
   * - Two rules could not be met and stood in signoff/pending: a supply current settled within ten times the leakage, where a subthreshold 1/t tail of 214 pA after 1 µs against 36 pA moves no delay, and a 100 °C corner added to every run, where CI measures 27 °C only.
     - low
     - The current rule is dropped. 100 °C is added where the asked temperatures lie on both sides of it.
     - tests/test_measurements.py ``test_measure_adds_the_comparison_corner_and_writes_the_effort_table`` and tests/test_mis_simulations.py ``test_step_and_window_rules_hold_against_a_finer_run``.
   * - CI sampled only nand2_8 and a22oi_4 (A1, A2), and writes early and late only for cells whose every arc it sampled, so no mux2i_1 group would reach an early or late library and the swapped-library fault would have nothing to be caught on.
     - high
     - CI's sample holds all eight mux2i_1 pairs, both nand2_8 pairs and a22oi_4 (A1, A2). The swapped-library check is to fail when no mux2i_1 group is written.
     - tests/test_reports.py ``test_ci_samples_the_twelve_pairs_of_its_faults``. The swapped-library check waits for the early and late libraries and is pending as ``jetty-effort:fault:early-late-swapped``.
   * - At the only count where the Gaussian process was shown to pass, 400 points and 200 refinement points a pair, four pairs need about 19 min of sampling and 36 min of fitting on two cores, against 14.7 min spare in CI. Twelve pairs cannot fit, and the full-run budget ignored the fit.
     - high
     - CI's count comes from a learning curve on a fixed test file. Where twelve pairs at that count do not fit, CI's MIS sample takes its library temperature alone. The fault copies reuse the saved models, and every fit worker runs BLAS on one thread.
     - CI's time on two cores, Results, section CI's MIS sample.
   * - One point of the separate set missed at 1.25 times the bound: nand2_8 A and B rising, B later, a = +0.1217, 640 ps, 3.9 fF, -38.5 °C, transition 69.02 ps against 73.32 ps predicted. The plan quoted the set only as support.
     - high
     - The point and the two other misses of that set are held-out cases of their half. A miss on one stays in as a listed miss with its error.
     - tests/cases/mis_held_out.toml, judged by ``fit``. tests/test_mis_simulations.py ``test_held_out_cases_simulate_again`` repeats their figures within 0.05 ps.
   * - The seed-7 test files of the four probe pairs shaped the design, since the 27 °C edge points were added after misses at their directed points, and a rule to hold the kernel where that kept the held-out results chose the procedure by the test file.
     - medium
     - The kernel is optimised in every fold, a rule fixed before any gate run. A second test file of those pairs, drawn with seed 8, is judged beside the seed-7 one. The corner entries are left to the written-factors check.
     - ``scripts/second_test.py`` and the second column of the held-out report, Results, section MIS models.
   * - The 'both' margin ramp - s grows as the ramps move apart where the later-arriving input crosses first. On mux2i_1 with A0 rising and S falling at 0.01 ns, S arrives about 69 ps after A0 for equal crossings, so that margin ran from 66 to 86 ps with no overlap, and from -52 to -72 ps where MIS is largest.
     - medium
     - m is the time from L's ramp start to E's arrival for both kinds, and the overlap ramp - abs(s) is a feature of its own.
     - tests/test_fit.py ``test_overlap_falls_as_the_ramps_move_apart_where_the_later_arrival_crosses_first`` and ``test_margin_and_overlap_at_hand_worked_points``.
   * - The revised fit on mux2i_1's eight pairs passed 11 of 16 halves, against 1 of 16 for the first build, but the 'either' halves with S later missed, the same-edge ones by 1.36 to 1.79 times the bound and the opposite-edge ones by 8.4 and 12.7, with cross-validation scores of 14 to 18. At A1 rising, S falling, A0 = 1, 1.07 ns, 1.9 fF, 89 °C and a = 0.52, the output waits at 0.15 V for about 0.2 ns while S moves the mux from one path to the other.
     - high
     - The MIS bench records the output's shoulder, its length and level. The report names every half whose cross-validation score stays above 5 with its worst points' shoulders. Such a half stays a listed miss, and its cell stays out of early and late.
     - tests/test_mis_simulations.py ``test_shoulder_of_hand_made_waveforms``. mux2i_1's table in Results, section Shoulders.
   * - A pair's refinement points were drawn with a generator seeded with the pair's place among the fitted pairs, so ``fit --pairs``, CI's sample and the learning curve each gave a pair other refinement points, and other models, than the full fit.
     - medium
     - The generator takes the CRC-32 of the cell and pair names in place of the pair's place.
     - tests/test_fit.py ``test_refinement_points_do_not_depend_on_the_other_pairs``.
   * - The learning curve at 27 °C asks for 300 points a pair, and twelve pairs at 300 points do not fit in CI's 60 minutes on two cores.
     - high
     - CI samples 150 points a pair at 27 °C. The learning curve's count stands in signoff/pending as ``jetty-effort:ci:mis-count``.
     - Results, sections Learning curve and CI's MIS sample.
   * - The full fit with the Gaussian process takes longer than 45 minutes on 8 cores. A half's two selections, three rounds of refinement residuals and refit optimise a kernel up to 152 times.
     - medium
     - The settings that were never chosen were dropped, and a half that gains no refinement point keeps its first choice. The Gaussian process is now scored by leave-one-out residuals in closed form, as the fourth round's first row says. The full fit's time with them is not measured yet and stands in signoff/pending as ``jetty-effort:fit:time``.
     - Results, section MIS models.
   * - ``fit`` with one pair's test file missing saved the new models and refinement points of every pair, then failed when it came to judge, and left report.json describing the old models. The report and the models no longer agreed, and ``fit --pending`` read the stale report.
     - high
     - Every test file is checked to exist and parse before the fit starts, and the models go to a new folder that takes the place of the old one only once the report is complete.
     - tests/test_partial_runs.py ``test_fit_refuses_a_missing_test_file_before_any_model_is_saved`` and ``test_fit_keeps_the_old_models_when_judging_fails``.
   * - ``fit --pairs nand2_8:A:B`` after a full fit wrote a report of nand2_8 alone, so the missed halves of every other pair left the report and the ``--pending`` check, which then passed with a22oi_4's miss unlisted.
     - high
     - A fit of some pairs keeps the saved models of the others and judges them again into its report, so the report and the pending check hold every pair that has models.
     - tests/test_partial_runs.py ``test_fit_of_some_pairs_keeps_the_others_in_the_report_and_the_pending_check``.
   * - The written-factors sweep stopped at a = ±1 while the writer takes g from 0 to 2. In CI's build at f2921d2, nand2_8 A's late rise transition at 0.01 ns and 0.5 fF was written 23.39 ps from the 'either' half's prediction at g = 2, and the sweep's greatest was A's single-input 16.29 ps, 3.55 times the bound.
     - high
     - The sweep adds a = ±1.5 and ±2. ngspice then gives 22.43 ps at a = -2, and the entry stands at 0.48 of the bound.
     - ``jetty-effort factors --liberty out/lib`` on that build, Results, section Written factors.
   * - An 'either' half added E's transition to L's late entry. Where L arrives after the output has crossed, the event is E's, yet the writer took its transition for L. In CI's build at f2921d2, nand2_8 A's late rise transition at the centre was written 59.37 ps from g = 1.7, where A's input crosses after the output, against 54.34 ps, A's single-input transition and the greatest of the sweep while it stopped at a = ±1, 1.85 times the bound.
     - medium
     - An 'either' half gives L's late transition only the skews at which L's input crosses before the output does, and the check counts the same runs. E's entries keep the event.
     - tests/test_bounds.py ``test_entries_of_nand2_8_against_a_hand_calculation`` and tests/test_factors.py ``test_an_either_run_whose_output_crosses_before_the_later_input_keeps_its_transition_from_it``.
   * - The fit with five kernel optimisations a Gaussian-process candidate took 596 core-minutes on the full measurement, against 45 min on 8 cores, and CI on two idle cores took 7388 s, with the tests 17.7 min, logical effort about 26, NLDM about 20, the MIS sample 25 and the fit 30.
     - high
     - The Gaussian process and ridge are scored by leave-one-out residuals in closed form, a Gaussian process from its kernel fitted on the whole training file and a ridge from its hat matrix, with one kernel optimisation and two restarts a candidate. Boosting keeps its five folds. The tests run in parallel by file, CI's fanout sweep holds only the two cells its gates need, and every deck reads the kit's tt section from a file of its own. No check or fault copy was removed.
     - tests/test_fit.py ``test_gaussian_process_left_out_equals_a_brute_force_one_with_the_kernel_held`` and ``test_ridge_left_out_equals_refits_without_each_point``, Results, section CI on two cores, and the full fit's 35.8 min on 8 cores in Results, section MIS models.
   * - The budgets left out the written-factors search and the new candidates. The search adds up to 32 runs an entry, and CI's fit and search together need more core-minutes than two cores give in 60 minutes.
     - medium
     - CI's time on two cores is measured stage by stage and decides what moves. ``.ci/run`` prints the wall time of each stage.
     - Results, section CI on two cores.
   * - An 'either' arc's transition is exactly t_SIS once the later input starts after the output's last slew threshold, and no region or feature said so. o211ai_1 A1 and B1 falling, A2 = 0, C1 = 1, 1.21 ns, 3.9 fF, 115 °C: t_MIS = t_SIS = 309.0 ps for a from 1.25 to 2.0, predicted 196.0 ps at a = 1.90. Six of o211ai_1's seven misses were transitions.
     - high
     - The transitions' causal region with its margin m_t, under the delay region's 0.1 ps rule, and m_t / n in the causal set.
     - tests/test_fit.py ``test_transition_margin_at_a_hand_worked_point``, ``test_transition_region_needs_every_training_point_in_it_within_0_1_ps``, ``test_causal_regions_are_not_used_without_a_point_in_them_or_on_a_both_arc`` and ``test_transition_region_predicts_the_single_input_transition_at_the_review_point``, and the held-out case transition_region, which tests/test_mis_simulations.py ``test_held_out_cases_simulate_again`` and ``test_fourth_round_figures_simulate_again`` simulate again.
   * - Edge points stopped at abs(a) = 1.8 while the sample runs to 2. nand2_8 A and B falling, A later, 0.257 ns, 400.7 fF, 7.8 °C: t_MIS 465.7 ps at a = -1.99 and 467.0 ps at -2.0, predicted 508.2 ps, 1.83 times the bound.
     - medium
     - Edge points at a = ±2 as well.
     - tests/test_mis.py ``test_edge_points_hold_every_corner_at_both_end_temperatures`` and ``test_edge_points_of_a_sample_at_27_c_alone_are_drawn_once``, and the held-out case edge_end.
   * - A step in mux2i_1's output shows case 40's cause. A1 rising, S falling, A0 = 1, 1.37 ns, 1.1 fF, 109 °C: the delay rises to 338.3 ps at a = 0.25 with a shoulder at 0.65 of the supply, and drops to 221.2 ps at 0.275 and 164.3 ps at 0.30. The transition jumps at each slew threshold. The full fit predicted 406.1 ps at a = 0.415 against 112.7 ps.
     - high
     - A waveform model of smooth quantities, as a candidate for halves with shoulders, whose delay and transition are the threshold crossings of the waveform it describes.
     - The held-out cases shoulder_peak, shoulder_drop and shoulder_low, at a = 0.25, 0.275 and 0.415, which tests/test_mis_simulations.py ``test_held_out_cases_simulate_again`` simulates again, and mux2i_1's table in Results, section Waveform model.
   * - The writer's skew grid of 41 points steps 0.05 in g, wider than the step of the case above, so a late entry can sit below the sawtooth's peak.
     - medium
     - A grid of 401 points.
     - tests/test_bounds.py ``test_the_late_entry_reaches_a_sawtooth_peak_between_the_points_of_the_grid``, on this case's measured delay with its peak moved between the grid's points, where the 41-point grid reads 22.4 ps short.
   * - A mutation that takes the greatest predicted transition over skew for an early entry instead of the least passed the fast tests, because the stand-in model's transition does not change with skew.
     - medium
     - The stand-in's transition varies with skew, and a test holds the early transition to its least.
     - tests/test_bounds.py ``test_entries_of_nand2_8_against_a_hand_calculation``. With the mutation made by hand in a working copy and not kept, the test fails.
   * - The writer had no value for m_t. It starts no simulation, and the base tables held only the 50 % delay and the transition. Half the transition as the time to the last threshold is 16 % of t_SIS short on a single-pole edge, 49 ps on o211ai_1's 309 ps.
     - high
     - The single-input transients record the output's crossing of every tenth of the supply beside the tables, and the one feature function reads them.
     - tests/test_fit_simulations.py ``test_writer_causal_features_equal_the_mis_bench_at_one_grid_point``, tests/test_bounds.py ``test_time_to_the_last_threshold_of_a_single_pole_edge``, and the crossings' checks in tests/test_measurements.py.
   * - The written-factors sweep can fail a correct entry and pass a wrong one. On the step's arc its fixed skews read about 320 ps at a = 0.25, while the transition peaks near a = 0.37 at about 540 ps. Eight runs spaced 0.044 apart miss the peak by up to 74 ps against a bound of 27 ps, a shoulder on another arc is never searched, and the sweep stopped at abs(a) = 1 while the writer takes extremes up to 2.
     - high
     - Skews to ±2, bisection to 0.005 in every interval whose ends differ by more than the bound or bracket an interior extreme, and runs at the writer's own extreme of each half and its neighbours.
     - tests/test_factors.py ``test_bisection_finds_a_peak_between_the_fixed_skews``, ``test_a_search_that_hits_its_limit_fails_every_entry_it_feeds``, ``test_the_writers_extremes_are_asked_with_their_neighbours_in_the_first_batch`` and the tests of ``midpoints``, and tests/test_bounds.py ``test_extreme_skews_are_the_writers_own_with_their_neighbours``.
   * - The shoulder model as first written had no target where there is no shoulder, so it could not be fitted on a whole half, and fitted on shoulder points alone it would predict stalls where there are none.
     - high
     - Quantities defined at every point: the times at which the old path stops driving and the new path starts, from the cell's internal select node, and the level from E's single-input crossings at the stop time, held at the rails.
     - tests/test_waveform.py ``test_candidate_meets_the_bound_at_training_points_with_and_without_a_shoulder``, ``test_a_half_without_shoulders_never_takes_the_waveform_model`` and ``test_model_file_without_a_quantity_fails_with_its_name``, and tests/test_mis_simulations.py ``test_changeover_of_hand_made_waveforms``.
   * - The seed-8 test file was called unseen, but its miss at a = -1.99 led to the edge points at ±2.
     - medium
     - Seed 8 is a design file, and a seed-9 file is read once after the models are fixed and reported as it falls.
     - ``scripts/second_test.py --part third --seed 9`` and Results, section MIS models.
   * - In CI's sample at 27 °C alone the edge points of -40 °C, 27 °C and 125 °C coincide, and a leave-one-out score of a point with a twin is close to zero, at the corners where the earlier misses were. The sampler already took the edge temperatures as a set, but no test held that for a sample at one temperature.
     - low
     - The rule is written in Method, and a test holds it.
     - tests/test_mis.py ``test_edge_points_of_a_sample_at_27_c_alone_are_drawn_once`` and tests/test_fit.py ``test_a_duplicated_training_point_scores_near_zero``.
   * - The MIS output leaves E's single-input output before the select node moves, because S's ramp weakens the old path from its start. At case 43's point with a = 0.415, where no shoulder shows, the output's 90 % crossing lies 12.3 ps after E's. A level read from E's output at a fitted stop time would put the sawtooth's step at the wrong skew.
     - medium
     - The levels are the MIS output's own at the select node's 10 % and 50 % crossings, carried as the times at which E's output reaches them, and a crossing before the stop is E's own plus a fitted delay.
     - tests/test_mis_simulations.py ``test_changeover_of_hand_made_waveforms`` and tests/test_waveform.py ``test_targets_give_back_the_crossings_at_every_segment``.
   * - In CI's sample the waveform model of A1 rising with S falling, S later, scored 12.53 times the bound in cross-validation at a = 1.7 to 1.9, 1.5 ns and 0.5 fF. S starts there after the output has crossed every threshold and no shoulder shows, but the old-path model put the crossings about 25 ps from the single-input ones, which a causal region takes exactly.
     - medium
     - Each threshold has a causal region of its own, used under the rule of the causal region, and the paths are fitted outside it.
     - tests/test_waveform.py ``test_threshold_regions_hold_only_within_the_tolerance`` and ``test_a_threshold_in_its_region_is_crossed_at_the_single_input_crossing``, and Results, section Waveform model.
   * - Where a shoulder's level lies near a threshold, a level predicted a few hundredths of the supply to the wrong side moves the crossing by the shoulder's length. In the full fit of commit 72516e6, A1 rising with S falling at a = +1.053, 0.196 ns, 0.763 fF and -31.3 °C crosses 50 % at 72.2 ps and then waits 119 ps on a shoulder at 0.45 of the supply, while the model places the shoulder above the 50 % point and gives 224.9 ps.
     - high
     - No fix. A shoulder crossing fitted as its departure from the straight share between the levels, with the share less each level as features, lost halves in both samples and was dropped. The misses stay in signoff/pending as jetty-effort:fit:mux2i_1.
     - Results, section Waveform model.
   * - The stall rule of the measured cases read A0's default group, whose late entry also carries the slowdown of A0 and S falling with A1 = 1. Libraries written from CI's sample with mux2i_1 raised that entry to 146.23 ps against a limit of 143.30 ps, while A0's own group with A1 = 0 held its base of 107.29 ps.
     - medium
     - The rule reads the group of E's side state in the case's arc, or the default group where E has no group of its own.
     - tests/test_held.py ``test_the_stall_is_held_in_its_own_side_state``, and Results, section Measured stall case.
   * - Side inputs held high take gate charge from the integrated supply, so one rise_power or fall_power entry of nand3_2 is not that edge's energy.
     - low
     - Method says only their sum is the cell's energy.
     - Method, section Measurements.

Nothing was eased to close a finding. The risk that the kit's median is missed, with rising outputs through the hvt PMOS up to 30 % slower than the kit's tables, was known before the review. It stays a measured risk and not a fault, and Results, section Kit median and the extraction choice, gives its figures.
