Results
=======

Every figure here comes from the project's own ngspice runs on the netlists that ``signoff extract`` wrote with ``parasitics = "c"``, at the tt corner and 1.8 V, on a machine with 8 cores. Each table names the run that made it.

Calibration
-----------

Run: ``make library``, whose first step is ``jetty-effort calibrate --temps -40,27,125``. The fanout bench of inv_1 was run with 1 to 6 copies. tau is the slope of the mean delay d against h, and p_inv is its intercept over tau. The unseen column is the worst of the points h = 2.5, 4.5, 7 and 8 over d, d_rise and d_fall, as a share of the bound max(5 %, 2 ps), so 1 is the limit. The one-point column is the plain deck at n = 3 held to each edge's line within 5 %.

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - tau (ps)
     - p_inv
     - slope of d_rise (ps)
     - slope of d_fall (ps)
     - worst residual (ps)
     - unseen worst
     - one-point deck
   * - -40
     - 12.305
     - 2.174
     - 18.288
     - 6.323
     - 0.682
     - 0.629
     - pass
   * - 27
     - 12.043
     - 2.185
     - 17.002
     - 7.083
     - 0.721
     - 0.641
     - pass
   * - 125
     - 11.992
     - 2.175
     - 15.631
     - 8.353
     - 0.744
     - 0.628
     - pass

The rising output of inv_1 gets faster as the temperature rises, while the falling output gets slower. Their mean moves by less than 3 % over the range.

Kit median and the extraction choice
------------------------------------

The first build's bench made the comparison of the two extractions. Runs at commit e64eb57: ``signoff run signoff/ci.toml`` on the library that ``make library`` wrote (c), and the same chain with ``signoff extract -D parasitics=rc --to build/rc/extracted``, ``jetty-effort measure`` and ``write`` with ``--netlists build/rc/extracted --build build/rc``, then ``signoff run signoff/ci.toml -D parasitics=rc -D lib=build/rc/lib`` (rc). The median is signoff's figure over all 3380 delay and slew entries of inv_1, buf_1 and nand3_2 at 27 °C against the kit's tt_025C_1v80 tables. The per-cell and per-table medians were computed from signoff's models/reference.tt_027C_1v80.csv of each run.

.. list-table::
   :header-rows: 1

   * - Median error against the kit (%)
     - c
     - rc
   * - all entries (signoff's gate, at most 10)
     - 5.79
     - 15.89
   * - inv_1
     - 9.30
     - 11.58
   * - buf_1
     - 10.15
     - 16.99
   * - nand3_2
     - 5.08
     - 15.92
   * - cell_rise
     - 10.71
     - 16.53
   * - cell_fall
     - 3.67
     - 14.29
   * - rise_transition
     - 10.47
     - 21.06
   * - fall_transition
     - 3.71
     - 13.30

The project characterises the ``c`` extraction. The ``rc`` extraction misses the 10 % gate, and with ``c`` the library passes it. Rising outputs, which go through the hvt PMOS, carry most of the difference from the kit's tables. buf_1 alone has a median above 10 %. The gate is the median of the whole corner, so buf_1 stays in the library, and its figure is a measured risk for the cells that follow.

With the bench of Method, section Single-input bench, and nand2_8 added by ``measure``, CI's library holds inv_1, buf_1, nand3_2 and nand2_8. Run: ``make library`` and then ``signoff run signoff/ci.toml``, which ended in SIGNOFF PASS. signoff's median over all 4732 delay and slew entries is 7.11 %, and the other medians were computed from its models/reference.tt_027C_1v80.csv. The ``rc`` extraction was not run again on this bench.

.. list-table::
   :header-rows: 1

   * - Median error against the kit, ``c`` (%)
     - Entries
     - Median
   * - all entries (signoff's gate, at most 10)
     - 4732
     - 7.11
   * - inv_1
     - 676
     - 9.30
   * - buf_1
     - 676
     - 10.14
   * - nand3_2
     - 2028
     - 5.08
   * - nand2_8
     - 1352
     - 13.51
   * - cell_rise
     - 1183
     - 10.65
   * - cell_fall
     - 1183
     - 4.62
   * - rise_transition
     - 1183
     - 10.92
   * - fall_transition
     - 1183
     - 4.95

nand2_8 has the largest median of the four, 13.51 %, as the spot runs made while planning foresaw (13 %). The corner's median passes the gate, so nand2_8 stays in the library as a measured risk like buf_1.

Cost of the NLDM tables
-----------------------

Run: ``jetty-effort measure --cells nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8 --temps 27 --jobs 8`` from an empty cache on an idle machine with 8 cores, which measures all eight cells (inv_1 and buf_1 are added) in 45 decks, 37 of them single-input decks of 169 points. The first row is the first build's bench at commit e64eb57, with both edges of a point chained in one transient, a settle window of 0.5 ns + 6 ns x load / largest load and a maximum step of the full ramp over 100. The second is the bench of Method, section Single-input bench. Core time is the command's user and system time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Core time (min)
     - Wall time on 8 cores (min)
   * - first build
     - 43.3
     - 6.4
   * - each edge from DC, settle window and step of Method
     - 27.6
     - 4.2

The same run gives the largest ratio of the supply current at a window's end to the DC leakage of the state that the edge leaves. It lies between 7.05e3 (nand2_8) and 5.66e4 (mux2i_1) over the eight cells, so the rule that it stays within ten times the leakage is not met. signoff/pending holds it.

Run: ``.venv/bin/python scripts/point_cost.py`` at 27 °C, one ngspice run at a time on an idle machine. It first times the whole 13 by 13 deck of each cell's first pin in its first side state. The model load is the time of a deck that holds only the cheapest point, at the largest slew and the smallest load, so it includes that point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Side state
     - Points
     - Model load (s)
     - Whole deck (s)
     - Per point, less the model load (s)
   * - inv_1
     - A
     - none
     - 169
     - 4.72
     - 14.8
     - 0.060
   * - buf_1
     - A
     - none
     - 169
     - 3.92
     - 17.2
     - 0.079
   * - nand3_2
     - A
     - B=1,C=1
     - 169
     - 3.90
     - 27.5
     - 0.139
   * - nor4_1
     - A
     - B=0,C=0,D=0
     - 169
     - 3.52
     - 26.7
     - 0.137
   * - a22oi_4
     - A1
     - A2=1,B1=0,B2=0
     - 169
     - 4.21
     - 57.6
     - 0.316
   * - o211ai_1
     - A1
     - A2=0,B1=1,C1=1
     - 169
     - 4.62
     - 23.1
     - 0.109
   * - mux2i_1
     - A0
     - A1=0,S=0
     - 169
     - 3.82
     - 26.3
     - 0.133
   * - nand2_8
     - A
     - B=1
     - 169
     - 4.50
     - 68.1
     - 0.376

It then times single points at the grid's fastest corner (first slew, first load) and slowest corner (last slew, last load) of inv_1, nand3_2, a22oi_4 and nand2_8, each with the settle window that the whole grid gives it. The cost of a point is the difference between a deck of 11 copies and a deck of one, over 10, and the model load is the one-point deck's time less one point. At both corners a point takes its step from its ramp alone, as it does in the whole deck.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Slew (ns)
     - Load (pF)
     - Model load (s)
     - One point (s)
   * - inv_1
     - fastest
     - 0.01
     - 0.0005
     - 3.51
     - 0.159
   * - inv_1
     - slowest
     - 1.5
     - 0.181284
     - 3.96
     - 0.150
   * - nand3_2
     - fastest
     - 0.01
     - 0.0005
     - 4.85
     - 0.500
   * - nand3_2
     - slowest
     - 1.5
     - 0.26002
     - 3.89
     - 0.270
   * - a22oi_4
     - fastest
     - 0.01
     - 0.0005
     - 4.00
     - 1.605
   * - a22oi_4
     - slowest
     - 1.5
     - 0.293894
     - 4.85
     - 0.636
   * - nand2_8
     - fastest
     - 0.01
     - 0.0005
     - 3.69
     - 1.934
   * - nand2_8
     - slowest
     - 1.5
     - 0.933848
     - 3.57
     - 0.738

A whole deck costs 0.06 s a point on inv_1 and 0.32 s to 0.38 s on a22oi_4 and nand2_8, the two largest cells, and loading the models takes 3.5 to 4.9 s a deck. The fastest corner is now the dearer of the two, because its 0.2 ps step runs through a settle window of at least 1 ns.

Times
-----

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - ``signoff run signoff/ci.toml`` on CI's library of four cells, 8 cores
     - 5.1 s
   * - ``make library`` from an empty cache, extraction included, 8 cores
     - 116 s
   * - ``.ci/run`` in a fresh clone with an empty HOME, on 2 cores (``taskset -c 0,1``)
     - 476 s, of which ``make check`` with 173 tests took 270 s

Cases of the second review
--------------------------

Run: ``.venv/bin/python scripts/review_probes.py`` at 27 °C, which took 75 s with two ngspice runs at once from an empty cache. Its bench drives every input of one cell from a straight ramp of its own, with the full swing lasting slew / 0.6 as in the NLDM bench, and loads the output with a capacitor. For each arc and point it first runs the single-input transient of each input, with the other input held at its initial value for an 'either' arc and at its final value for a 'both' arc. It then runs the pair, placed by arrival skew a from those single-input delays or by input skew σ. Delays run from input 50 % to output 50 % and transitions from 20 % to 80 %, and each transient must end with its output within 2 % of the rail. A case holds when the error it describes exceeds the specification's bound, the larger of 5 % and 2 ps, at the probed points. ``--finer 4`` divides the maximum step by four. It moved no delay or transition by more than 0.2 ps and changed no verdict.

The five cases are the first five findings of the second round in Design review. The parts they touch are not built, so no library entry was checked here.

Opposite edges on mux2i_1
~~~~~~~~~~~~~~~~~~~~~~~~~

mux2i_1 with A1 = 0, at 0.1 ns and 10 fF, swept over a from -2 to 2. Each arc's extreme excess lies at a = 0, where both inputs arrive together, so it applies to the late or early entry of either pin.

.. list-table::
   :header-rows: 1

   * - Arc
     - Kind
     - A0 alone (ps)
     - S alone (ps)
     - Extreme excess (ps)
     - Entry of A0 (ps)
     - Entry of S (ps)
     - Bound on the larger entry (ps)
   * - A0 rising, S falling
     - both
     - 115.3
     - 184.3
     - late +11.2
     - 126.4
     - 195.5
     - 9.8
   * - A0 falling, S rising
     - either
     - 231.2
     - 293.4
     - early -38.3
     - 193.0
     - 255.1
     - 12.8

Both excesses exceed the bound, so the positive-unate S groups and both output edges of A0 need these arcs. The case holds.

Skew of the worst late delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three 'both' arcs at 0.1 ns and 10 fF, swept over a from -2 to 2 and run once more at σ = 0. A group's late delay is its pin's single-input delay plus the late excess, over the half of the sweep where that pin arrives last. The group shown is the one whose half holds σ = 0.

.. list-table::
   :header-rows: 1

   * - Arc
     - Group
     - Least (ps)
     - Greatest (ps)
     - σ of the greatest
     - At σ = 0 (ps)
     - Short of the greatest (ps)
     - Bound (ps)
   * - a22oi_4 A1 and A2 rising, B1 B2 = 00
     - A2
     - 81.4
     - 96.2
     - -0.02
     - 95.3
     - 0.9
     - 4.8
   * - nand2_8 A and B rising
     - B
     - 48.6
     - 65.7
     - -0.05
     - 62.9
     - 2.8
     - 3.3
   * - mux2i_1 A0 rising, S falling, A1 = 0
     - S
     - 180.0
     - 195.5
     - -0.69
     - 180.0
     - 15.5
     - 9.8

Late delay against skew is not flat, and on every arc its greatest sampled value lies at a = 0. On a22oi_4 and nand2_8 that is close to σ = 0, and a check at σ = 0 stays inside the bound. On mux2i_1, S's single-input delay is 69 ps longer than A0's, so the arrivals meet at σ = -0.69, and a check at σ = 0 reads 15.5 ps less than the cell's worst. The case holds on mux2i_1.

Ratio and difference near zero delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

nand2_8 with A and B rising together (σ = 0) at 1.5 ns, over loads of 0.5 to 8 fF in steps of 0.25 fF. d_SIS is A's own single-input delay, and slopes come from straight lines through the four loads around the 10 ps point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - load at which d_SIS crosses 0 ps
     - 2.85 fF
   * - load at which d_SIS crosses 10 ps
     - 4.62 fF
   * - d_MIS there
     - 139.5 ps
   * - ratio d_MIS / d_SIS there
     - 13.95
   * - slope of the ratio
     - -7.10 per fF, -1.29 per ps of d_SIS
   * - difference d_MIS - d_SIS there
     - 129.5 ps
   * - slope of the difference
     - +0.47 ps per fF
   * - bound there
     - 7.0 ps, a ratio error of 0.70
   * - load over which the ratio moves by 0.70
     - 0.098 fF
   * - load over which the difference moves by the bound
     - 14.9 fF

The grid loads either side of 4.62 fF are 3.29 and 6.16 fF. Between the sweep's nearest loads, 3.25 and 6.25 fF, the ratio falls from 56.8 to 7.9 while the difference rises from 128.8 to 130.2 ps. The ratio thus leaves its allowance within about a thirtieth of one grid interval, while the difference stays inside the bound across the whole interval. B's own delay stays positive over the sweep, 8.0 ps at 0.5 fF. The case holds.

Transitions of a22oi_4 A1 and A2 falling together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

a22oi_4 with B1 B2 = 00 and A1 and A2 falling together (σ = 0), at the four corners and the centre of the kit's grid. Each cut is taken against the lesser of the two single-input figures.

.. list-table::
   :header-rows: 1

   * - Slew (ns)
     - Load (fF)
     - Delay A1 alone (ps)
     - Delay A2 alone (ps)
     - Delay together (ps)
     - Transition A1 alone (ps)
     - Transition A2 alone (ps)
     - Transition together (ps)
     - Delay cut (%)
     - Transition cut (%)
   * - 0.01
     - 0.5
     - 65.3
     - 82.9
     - 46.5
     - 44.6
     - 58.4
     - 26.4
     - 28.7
     - 41.0
   * - 0.01
     - 293.9
     - 934.1
     - 950.6
     - 603.0
     - 1209.0
     - 1224.2
     - 786.8
     - 35.4
     - 34.9
   * - 1.5
     - 0.5
     - 387.0
     - 459.8
     - 283.6
     - 199.8
     - 209.0
     - 155.3
     - 26.7
     - 22.2
   * - 1.5
     - 293.9
     - 1566.6
     - 1585.9
     - 1172.6
     - 1230.7
     - 1244.3
     - 849.7
     - 25.2
     - 31.0
   * - 0.1225
     - 12.12
     - 149.2
     - 167.8
     - 116.1
     - 91.3
     - 105.1
     - 58.8
     - 22.2
     - 35.5

The output transition falls by 22 to 41 %, about as much as the delay, and far past the bound at every point. The case holds.

Side states of a22oi_4 A1 rising
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

a22oi_4 with A2 = 1 and A1 rising at 0.1 ns and 10 fF, alone in each sensitising state and together with its speed-up partner (σ = 0) where the state has one.

.. list-table::
   :header-rows: 1

   * - B1 B2
     - A1 alone (ps)
     - Partner
     - Partner alone (ps)
     - A1 with its partner (ps)
   * - 00
     - 82.9
     - none
     -
     -
   * - 01
     - 75.2
     - B1
     - 62.4
     - 43.2
   * - 10
     - 75.6
     - B2
     - 65.2
     - 46.3

The fastest static state, 01, also gives the fastest MIS delay, so taking that state alone with its own arcs gives 43.2 ps, the least over every state. The state without a partner, 00, is the slowest. The case does not hold at this point.
