Design review
=============

The design review was held on the plan before any design work. Each row below is a failing case that it found, with its severity, the fix that the plan took and what covers the fix in this repository. A part that is not built yet names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - A ring oscillator as the second simulation of tau and p_inv. inv_1's lines predict 1276 ps where an 11-stage ring runs at 1825 ps, and the period hides a swap of edges.
     - high
     - A plain one-point fanout deck at n = 3, each edge held to its own line within 5 %.
     - The one-point deck in ``jetty-effort calibrate``. tests/test_checks.py ``test_one_point_check_limits`` and ``test_one_point_check_catches_swapped_edges``.
   * - mux2i_1 S with two ``when`` groups and no sdf_cond. OpenSTA writes two IOPATH S Y lines without COND and read_sdf applies 0.077 ns to the arc whose table gives 0.108 ns.
     - high
     - sdf_cond beside every ``when``, a merge by instance, COND and IOPATH, and conditional specify paths.
     - The writer puts sdf_cond beside every ``when`` (tests/test_liberty.py ``test_written_library_reads_back``). The SDF round trip is pending as ``jetty-effort:sdf`` and ``jetty-effort:specify``.
   * - The early library built on the slowest side state. o211ai_1 C1 fall at 6.09 fF gives 106.3 ps with A1 A2 = 10 and 86.9 ps with 11, so early would sit 21 % above the cell alone.
     - high
     - Every side state's table is kept. Early is the fastest state times min(1, r̂), late the slowest state times max(1, r̂).
     - ``measure`` keeps every side state's tables in build/measure. Early and late libraries are pending as ``jetty-effort:library:early``, ``jetty-effort:library:late`` and ``jetty-effort:check:written-factors``.
   * - A negative single-input delay. nand2_8 A fall at 1.5 ns and 0.5 fF gives d_SIS = -53.2 ps and d_MIS = +71.0 ps, so r = -1.34.
     - high
     - Points with d_SIS below 10 ps stay out of the ratio fit, and such entries take early and late from a direct sweep of 21 σ values.
     - Pending as ``jetty-effort:mis``, ``jetty-effort:fit`` and ``jetty-effort:check:library-order``.
   * - A ratio step at σ = 0. a22oi_4 (A1, A2) both rising gives r = 1.212 at σ = -0.05 and 1.102 at +0.05, because the reference pin changes.
     - high
     - Ordered MIS arcs, each fitted with σ ≥ 0, and directed test points at σ = 0.05 and 0.25.
     - Pending as ``jetty-effort:mis`` and ``jetty-effort:fit``.
   * - The kit's 7 by 7 grid misses the bound between points. inv_1 cell_fall at 0.988 ns and 2.18 fF is 56.0 ps in ngspice and 50.2 ps interpolated.
     - high
     - A 13 by 13 grid of the kit's points and their geometric midpoints, refined where signoff still misses.
     - signoff's arcs check between points in the CI run (``signoff run signoff/ci.toml``). The cost of a point is in the results.
   * - The held-out fifth cannot carry the early and late entries, which sit at the extremes of r̂ where about 0.8 test points fall.
     - high
     - A written-factors check against direct MIS runs at four grid corners and the centre of every timing group, at every library temperature.
     - Pending as ``jetty-effort:check:written-factors``.
   * - A user's cell list without inv_1 and buf_1. Yosys stops with "ABC failed" and signoff names absent cells.
     - medium
     - ``measure`` adds inv_1 and buf_1 and says so, and ``write`` refuses a library without them.
     - tests/test_cells.py ``test_resolve_adds_support_cells_and_refuses_bad_names`` and tests/test_liberty.py ``test_library_without_a_support_cell_is_refused``.
   * - signoff/jetty.toml named a tt_100C_1v80 library that no command writes.
     - medium
     - ``measure`` and ``write`` add 100 °C as a comparison corner and say so.
     - Pending as ``jetty-effort:library:100C`` and ``jetty-effort:signoff:jetty``.
   * - A cell left out of early and late makes OpenSTA build a black box, so "min ≤ max on every arc" passes over nothing.
     - medium
     - Map the comparator only with cells in all three libraries, fail on a black box or "not found", and count at least one arc per instance.
     - Pending as ``jetty-effort:comparator:order`` and ``jetty-effort:comparator:reading``.
   * - The cache key held the model path, not its contents.
     - medium
     - Hash the deck, the .spiceinit, ngspice's version and every file read through ``.lib`` and ``.include``.
     - tests/test_sessions.py ``test_cache_follows_every_file_the_deck_reads``.
   * - Model selection by worst relative error breaks where d_MIS crosses zero (nor4_1 (A, B) at 1.5 ns and 0.5 fF).
     - medium
     - Cross-validation scores error over max(5 %, 2 ps).
     - Pending as ``jetty-effort:fit``.
   * - 0.3 s a point held only for inv_1. nand2_8 at 1.5 ns and 0.934 pF took 2.8 s with a 1 ps step.
     - medium
     - The maximum step is the full ramp over 100, held between 0.2 ps and 5 ps, and is tested against a step four times finer.
     - tests/test_sessions.py ``test_ramp_scaled_step_against_a_step_four_times_finer``. The cost of a point on four cells is in the results.
   * - The lead-flip fault moves a22oi_4's prediction by 1.4 ps at most with both inputs rising, and a flip in the shared feature function is never caught.
     - medium
     - The fault is planted on the prediction side only and caught at the directed points with both inputs falling.
     - Pending as ``jetty-effort:fault:lead-flip``.
   * - The temperature guard used the sampled range, so the library's own end temperatures would be refused.
     - medium
     - The guard uses the declared sample space of -40 °C to 125 °C.
     - The command line refuses temperatures outside the declared range (tests/test_cli_input.py). The model's guard is pending as ``jetty-effort:fault:kelvin`` and ``jetty-effort:fit``.

The kit median risk, rising outputs through the hvt PMOS up to 30 % slower than the kit's tables, was known before the review. It stays a measured risk, and the results give its figures.
