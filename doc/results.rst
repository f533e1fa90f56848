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

Runs: ``signoff run signoff/ci.toml`` on the library that ``make library`` wrote (c), and the same chain with ``signoff extract -D parasitics=rc --to build/rc/extracted``, ``jetty-effort measure`` and ``write`` with ``--netlists build/rc/extracted --build build/rc``, then ``signoff run signoff/ci.toml -D parasitics=rc -D lib=build/rc/lib`` (rc). The median is signoff's figure over all 3380 delay and slew entries of inv_1, buf_1 and nand3_2 at 27 °C against the kit's tt_025C_1v80 tables. The per-cell and per-table medians were computed from signoff's models/reference.tt_027C_1v80.csv of each run.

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

Cost of a point
---------------

Run: ``.venv/bin/python scripts/point_cost.py`` at 27 °C on an idle machine. Each cell's first pin is simulated in its first side state at the fastest corner (first slew, first load) and the slowest corner (last slew, last load) of its 13 by 13 grid. The cost of a point is the difference between a deck of 11 points and a deck of one, over 10. The model load time is the one-point deck's time less one point.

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
     - 3.08
     - 0.783
   * - inv_1
     - slowest
     - 1.5
     - 0.1813
     - 3.12
     - 0.062
   * - nand3_2
     - fastest
     - 0.01
     - 0.0005
     - 2.96
     - 3.251
   * - nand3_2
     - slowest
     - 1.5
     - 0.2600
     - 4.56
     - 0.110
   * - a22oi_4
     - fastest
     - 0.01
     - 0.0005
     - 3.21
     - 8.669
   * - a22oi_4
     - slowest
     - 1.5
     - 0.2939
     - 3.71
     - 0.489
   * - nand2_8
     - fastest
     - 0.01
     - 0.0005
     - 3.97
     - 7.504
   * - nand2_8
     - slowest
     - 1.5
     - 0.9338
     - 3.65
     - 0.496

Loading the models takes 3.0 to 4.6 s. The fastest corner is the dearest, because its 0.2 ps step runs through the whole settling window. a22oi_4 and nand2_8 cost about ten times inv_1 there, which the budgets for the full library must take into account.

Times
-----

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - ``signoff run signoff/ci.toml``, 8 cores
     - 4.3 s
   * - ``make library`` from an empty cache, 8 cores
     - 60 s
   * - ``.ci/run`` in a fresh clone with an empty HOME, on 2 cores (``taskset -c 0,1``)
     - 186 s, of which ``make check`` with two tests took 7 s
