Results
=======

Every figure here comes from the project's own ngspice runs on the netlists that ``signoff extract`` wrote with ``parasitics = "c"``, at the tt corner and 1.8 V, on a machine with 8 cores. The ``rc`` columns of Kit median and the extraction choice are the only exception. Each table names the run that made it.

Calibration
-----------

Run: ``jetty-effort calibrate --temps -40,27,125 --jobs 6``, the first step of ``make library``, which adds 100 °C. The fanout bench of inv_1 was run with 1 to 6 copies, each edge from its own DC state. tau is the slope of the mean delay d against h, and p_inv is its intercept over tau. The unseen column is the worst of the points h = 2.5, 4.5, 7 and 8 over d, d_rise and d_fall, as a share of the bound max(5 %, 2 ps), so 1 is the limit. The one-point column is the plain deck at n = 3 held to each edge's line within 5 %.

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
     - 18.286
     - 6.324
     - 0.683
     - 0.628
     - pass
   * - 27
     - 12.043
     - 2.185
     - 17.002
     - 7.085
     - 0.724
     - 0.642
     - pass
   * - 100
     - 11.971
     - 2.182
     - 15.925
     - 8.017
     - 0.742
     - 0.634
     - pass
   * - 125
     - 11.994
     - 2.175
     - 15.634
     - 8.354
     - 0.742
     - 0.628
     - pass

The rising output of inv_1 gets faster as the temperature rises, while the falling output gets slower. Their mean moves by less than 3 % over the range. The first build's bench, which chained the falling edge 2 ns after the rising one, gave the same tau and p_inv to the third decimal, because inv_1 has no internal node.

Logical effort of every pin
---------------------------

Run: ``jetty-effort measure --cells nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8 --temps -40,27,125 --jobs 5``, which adds 100 °C and runs the fanout bench on all 36 pin states of the seven cells besides inv_1 at the four temperatures. Every pin state met the unseen-h check and the one-point deck at every temperature, so every pin stands in the table. ``make library`` in a fresh clone, in Times, gave the same tables from an empty cache. The unseen column is the worst share of the bound over the pin's side states at 27 °C, and the largest at any temperature was 0.66 (nand2_8 A). inv_1's row is the calibration's.

g and p at 27 °C, tau 12.043 ps, each pin in its slowest side state:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Slowest side state
     - g
     - p
     - g rise
     - p rise
     - g fall
     - p fall
     - Unseen worst
     - Side states
   * - inv_1
     - A
     - none
     - 1.000
     - 2.185
     - 1.412
     - 2.321
     - 0.588
     - 2.050
     - 0.64
     - 1
   * - buf_1
     - A
     - none
     - 1.124
     - 5.704
     - 1.572
     - 5.182
     - 0.675
     - 6.227
     - 0.40
     - 1
   * - nand3_2
     - A
     - B=1, C=1
     - 1.278
     - 2.952
     - 1.348
     - 2.877
     - 1.209
     - 3.027
     - 0.56
     - 1
   * - nand3_2
     - B
     - A=1, C=1
     - 1.317
     - 3.898
     - 1.387
     - 3.869
     - 1.247
     - 3.927
     - 0.47
     - 1
   * - nand3_2
     - C
     - A=1, B=1
     - 1.335
     - 4.307
     - 1.434
     - 4.382
     - 1.236
     - 4.231
     - 0.41
     - 1
   * - nor4_1
     - A
     - B=0, C=0, D=0
     - 3.491
     - 9.358
     - 6.344
     - 15.778
     - 0.638
     - 2.937
     - 0.42
     - 1
   * - nor4_1
     - B
     - A=0, C=0, D=0
     - 3.704
     - 8.845
     - 6.756
     - 14.565
     - 0.652
     - 3.124
     - 0.42
     - 1
   * - nor4_1
     - C
     - A=0, B=0, D=0
     - 3.765
     - 7.448
     - 6.910
     - 11.779
     - 0.621
     - 3.118
     - 0.46
     - 1
   * - nor4_1
     - D
     - A=0, B=0, C=0
     - 3.583
     - 4.821
     - 6.588
     - 7.024
     - 0.578
     - 2.619
     - 0.54
     - 1
   * - a22oi_4
     - A1
     - A2=1, B1=1, B2=0
     - 1.857
     - 6.180
     - 2.822
     - 8.794
     - 0.893
     - 3.566
     - 0.49
     - 3
   * - a22oi_4
     - A2
     - A1=1, B1=1, B2=0
     - 1.950
     - 7.266
     - 2.993
     - 10.579
     - 0.907
     - 3.952
     - 0.41
     - 3
   * - a22oi_4
     - B1
     - A1=1, A2=0, B2=1
     - 1.908
     - 4.397
     - 2.954
     - 6.020
     - 0.861
     - 2.775
     - 0.61
     - 3
   * - a22oi_4
     - B2
     - A1=1, A2=0, B1=1
     - 1.933
     - 5.573
     - 3.005
     - 7.948
     - 0.860
     - 3.198
     - 0.48
     - 3
   * - o211ai_1
     - A1
     - A2=0, B1=1, C1=1
     - 2.165
     - 8.480
     - 3.058
     - 10.793
     - 1.272
     - 6.167
     - 0.28
     - 1
   * - o211ai_1
     - A2
     - A1=0, B1=1, C1=1
     - 2.310
     - 7.634
     - 3.258
     - 9.805
     - 1.362
     - 5.462
     - 0.37
     - 1
   * - o211ai_1
     - B1
     - A1=1, A2=0, C1=1
     - 1.397
     - 4.960
     - 1.470
     - 4.308
     - 1.325
     - 5.612
     - 0.39
     - 3
   * - o211ai_1
     - C1
     - A1=1, A2=0, B1=1
     - 1.374
     - 4.409
     - 1.429
     - 3.687
     - 1.319
     - 5.131
     - 0.53
     - 3
   * - mux2i_1
     - A0
     - A1=1, S=0
     - 1.945
     - 4.567
     - 2.984
     - 6.340
     - 0.906
     - 2.794
     - 0.55
     - 2
   * - mux2i_1
     - A1
     - A0=1, S=1
     - 2.059
     - 4.774
     - 3.157
     - 6.624
     - 0.961
     - 2.925
     - 0.60
     - 2
   * - mux2i_1
     - S
     - A0=1, A1=0
     - 3.995
     - 9.579
     - 6.172
     - 10.743
     - 1.818
     - 8.414
     - 0.57
     - 2
   * - nand2_8
     - A
     - B=1
     - 1.123
     - 3.019
     - 1.375
     - 3.465
     - 0.871
     - 2.573
     - 0.66
     - 1
   * - nand2_8
     - B
     - A=1
     - 1.125
     - 3.716
     - 1.383
     - 4.402
     - 0.867
     - 3.030
     - 0.50
     - 1

g and p of the mean delay d in the slowest side state at each temperature. Every pin has the same slowest side state at all four.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - g at -40 °C
     - g at 27 °C
     - g at 100 °C
     - g at 125 °C
     - p at -40 °C
     - p at 27 °C
     - p at 100 °C
     - p at 125 °C
   * - inv_1
     - A
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 2.174
     - 2.185
     - 2.182
     - 2.175
   * - buf_1
     - A
     - 1.115
     - 1.124
     - 1.131
     - 1.133
     - 5.676
     - 5.704
     - 5.700
     - 5.687
   * - nand3_2
     - A
     - 1.204
     - 1.278
     - 1.365
     - 1.395
     - 2.874
     - 2.952
     - 3.014
     - 3.024
   * - nand3_2
     - B
     - 1.236
     - 1.317
     - 1.406
     - 1.435
     - 3.768
     - 3.898
     - 4.008
     - 4.027
   * - nand3_2
     - C
     - 1.245
     - 1.335
     - 1.428
     - 1.457
     - 4.187
     - 4.307
     - 4.410
     - 4.424
   * - nor4_1
     - A
     - 3.686
     - 3.491
     - 3.284
     - 3.216
     - 9.569
     - 9.358
     - 9.131
     - 9.004
   * - nor4_1
     - B
     - 3.900
     - 3.704
     - 3.493
     - 3.422
     - 9.108
     - 8.845
     - 8.569
     - 8.438
   * - nor4_1
     - C
     - 3.941
     - 3.765
     - 3.581
     - 3.517
     - 7.819
     - 7.448
     - 7.070
     - 6.928
   * - nor4_1
     - D
     - 3.732
     - 3.583
     - 3.432
     - 3.381
     - 5.286
     - 4.821
     - 4.381
     - 4.244
   * - a22oi_4
     - A1
     - 1.877
     - 1.857
     - 1.834
     - 1.826
     - 6.161
     - 6.180
     - 6.194
     - 6.172
   * - a22oi_4
     - A2
     - 1.957
     - 1.950
     - 1.931
     - 1.921
     - 7.291
     - 7.266
     - 7.230
     - 7.188
   * - a22oi_4
     - B1
     - 1.920
     - 1.908
     - 1.886
     - 1.876
     - 4.548
     - 4.397
     - 4.262
     - 4.218
   * - a22oi_4
     - B2
     - 1.930
     - 1.933
     - 1.923
     - 1.915
     - 5.780
     - 5.573
     - 5.366
     - 5.291
   * - o211ai_1
     - A1
     - 2.132
     - 2.165
     - 2.195
     - 2.202
     - 8.386
     - 8.480
     - 8.557
     - 8.551
   * - o211ai_1
     - A2
     - 2.281
     - 2.310
     - 2.325
     - 2.325
     - 7.680
     - 7.634
     - 7.584
     - 7.549
   * - o211ai_1
     - B1
     - 1.313
     - 1.397
     - 1.488
     - 1.517
     - 4.645
     - 4.960
     - 5.271
     - 5.355
   * - o211ai_1
     - C1
     - 1.297
     - 1.374
     - 1.463
     - 1.494
     - 4.119
     - 4.409
     - 4.689
     - 4.767
   * - mux2i_1
     - A0
     - 1.970
     - 1.945
     - 1.916
     - 1.904
     - 4.718
     - 4.567
     - 4.426
     - 4.380
   * - mux2i_1
     - A1
     - 2.085
     - 2.059
     - 2.027
     - 2.015
     - 4.933
     - 4.774
     - 4.625
     - 4.574
   * - mux2i_1
     - S
     - 4.037
     - 3.995
     - 3.934
     - 3.916
     - 9.523
     - 9.579
     - 9.604
     - 9.570
   * - nand2_8
     - A
     - 1.079
     - 1.123
     - 1.170
     - 1.187
     - 3.033
     - 3.019
     - 2.979
     - 2.959
   * - nand2_8
     - B
     - 1.073
     - 1.125
     - 1.176
     - 1.192
     - 3.749
     - 3.716
     - 3.652
     - 3.618

Every side state of the pins that have more than one, at 27 °C, slowest first. The slowest is chosen by d at h = 4, so a state with the larger g can rank second, as S of mux2i_1 does.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Side state
     - g
     - p
     - d at h = 4 (ps)
   * - a22oi_4
     - A1
     - A2=1, B1=1, B2=0 (slowest)
     - 1.857
     - 6.180
     - 163.8
   * - a22oi_4
     - A1
     - A2=1, B1=0, B2=1
     - 1.851
     - 5.122
     - 150.8
   * - a22oi_4
     - A1
     - A2=1, B1=0, B2=0
     - 1.527
     - 5.222
     - 136.5
   * - a22oi_4
     - A2
     - A1=1, B1=1, B2=0 (slowest)
     - 1.950
     - 7.266
     - 181.4
   * - a22oi_4
     - A2
     - A1=1, B1=0, B2=1
     - 1.945
     - 6.209
     - 168.4
   * - a22oi_4
     - A2
     - A1=1, B1=0, B2=0
     - 1.598
     - 6.095
     - 150.2
   * - a22oi_4
     - B1
     - A1=1, A2=0, B2=1 (slowest)
     - 1.908
     - 4.397
     - 144.6
   * - a22oi_4
     - B1
     - A1=0, A2=1, B2=1
     - 1.904
     - 3.307
     - 131.2
   * - a22oi_4
     - B1
     - A1=0, A2=0, B2=1
     - 1.489
     - 3.113
     - 109.0
   * - a22oi_4
     - B2
     - A1=1, A2=0, B1=1 (slowest)
     - 1.933
     - 5.573
     - 159.9
   * - a22oi_4
     - B2
     - A1=0, A2=1, B1=1
     - 1.925
     - 4.512
     - 146.7
   * - a22oi_4
     - B2
     - A1=0, A2=0, B1=1
     - 1.503
     - 4.033
     - 120.7
   * - o211ai_1
     - B1
     - A1=1, A2=0, C1=1 (slowest)
     - 1.397
     - 4.960
     - 127.0
   * - o211ai_1
     - B1
     - A1=0, A2=1, C1=1
     - 1.388
     - 4.424
     - 120.1
   * - o211ai_1
     - B1
     - A1=1, A2=1, C1=1
     - 1.295
     - 4.169
     - 112.5
   * - o211ai_1
     - C1
     - A1=1, A2=0, B1=1 (slowest)
     - 1.374
     - 4.409
     - 119.3
   * - o211ai_1
     - C1
     - A1=0, A2=1, B1=1
     - 1.366
     - 3.869
     - 112.4
   * - o211ai_1
     - C1
     - A1=1, A2=1, B1=1
     - 1.272
     - 3.715
     - 106.0
   * - mux2i_1
     - A0
     - A1=1, S=0 (slowest)
     - 1.945
     - 4.567
     - 148.4
   * - mux2i_1
     - A0
     - A1=0, S=0
     - 1.927
     - 3.730
     - 137.6
   * - mux2i_1
     - A1
     - A0=1, S=1 (slowest)
     - 2.059
     - 4.774
     - 156.3
   * - mux2i_1
     - A1
     - A0=0, S=1
     - 2.046
     - 4.055
     - 147.3
   * - mux2i_1
     - S
     - A0=1, A1=0 (slowest)
     - 3.995
     - 9.579
     - 307.3
   * - mux2i_1
     - S
     - A0=0, A1=1
     - 4.111
     - 6.210
     - 272.2

Ordering against the lab report
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: the same ``measure``. In the Logical effort lab report, g of NAND2 lies below g of NOR2. The comparison takes g of d in each pin's slowest side state, and it holds when the highest g of any pin of nand3_2 and nand2_8 lies below the lowest g of any pin of nor4_1.

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - Highest NAND g
     - Lowest NOR g
     - Order
   * - -40
     - 1.245 (nand3_2 C)
     - 3.686 (nor4_1 A)
     - holds
   * - 27
     - 1.335 (nand3_2 C)
     - 3.491 (nor4_1 A)
     - holds
   * - 100
     - 1.428 (nand3_2 C)
     - 3.284 (nor4_1 A)
     - holds
   * - 125
     - 1.457 (nand3_2 C)
     - 3.216 (nor4_1 A)
     - holds

Our order agrees with the report's at every temperature. The NAND's g rises with temperature and the NOR's falls, as inv_1's falling edge slows and its rising edge speeds up, but the NOR's g stays more than twice the NAND's.

Kit median and the extraction choice
------------------------------------

Runs: for ``c``, the libraries of Logical effort of every pin, written by ``jetty-effort write --liberty out/lib --sample build/sample``, and ``signoff run signoff/extraction.toml``, which ended in SIGNOFF PASS. For ``rc``, ``signoff extract -D parasitics=rc --to build/rc/extracted signoff/ci.toml`` with all eight cells in its ``[library]``, then ``jetty-effort calibrate --temps 27,100`` and ``jetty-effort measure --cells nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8 --temps 27,100``, each with ``--netlists build/rc/extracted --build build/rc``, then ``jetty-effort write --liberty build/rc/lib --build build/rc`` and ``signoff run signoff/extraction.toml -D parasitics=rc -D lib=build/rc/lib``, which failed its reference check at both corners. The first row is signoff's figure over every delay and slew entry against the kit's tt_025C_1v80 tables at 27 °C and tt_100C_1v80 at 100 °C. The other rows were computed from signoff's models/reference.CORNER.csv with ``.venv/bin/python scripts/kit_median.py``, which gives signoff's first row again.

.. list-table::
   :header-rows: 1

   * - Median error against the kit (%)
     - Entries at 27 °C
     - c at 27 °C
     - rc at 27 °C
     - Entries at 100 °C
     - c at 100 °C
     - rc at 100 °C
   * - all entries (signoff's gate, at most 10)
     - 15548
     - 7.76
     - 12.86
     - 15392
     - 7.26
     - 11.59
   * - inv_1
     - 676
     - 9.30
     - 11.58
     - 676
     - 9.26
     - 11.87
   * - buf_1
     - 676
     - 10.14
     - 16.99
     - 676
     - 7.21
     - 13.16
   * - nand3_2
     - 2028
     - 5.08
     - 15.91
     - 1872
     - 4.45
     - 13.84
   * - nor4_1
     - 2704
     - 7.73
     - 13.16
     - 2704
     - 7.41
     - 12.45
   * - a22oi_4
     - 2704
     - 10.80
     - 6.55
     - 2704
     - 10.58
     - 5.88
   * - o211ai_1
     - 2704
     - 8.37
     - 15.21
     - 2704
     - 7.57
     - 14.23
   * - mux2i_1
     - 2704
     - 5.95
     - 14.39
     - 2704
     - 5.74
     - 12.62
   * - nand2_8
     - 1352
     - 13.51
     - 4.43
     - 1352
     - 13.52
     - 5.01
   * - cell_rise
     - 3887
     - 9.61
     - 11.03
     - 3848
     - 9.78
     - 10.98
   * - cell_fall
     - 3887
     - 5.08
     - 12.18
     - 3848
     - 5.05
     - 10.74
   * - rise_transition
     - 3887
     - 12.66
     - 14.43
     - 3848
     - 11.11
     - 13.18
   * - fall_transition
     - 3887
     - 5.12
     - 14.10
     - 3848
     - 5.03
     - 12.02

The project characterises the ``c`` extraction. With ``c`` the corner's median is 7.76 % at 27 °C and 7.26 % at 100 °C, inside the 10 % gate, and with ``rc`` it is 12.86 % and 11.59 %, outside it. ``rc`` brings a22oi_4 and nand2_8, the two largest cells, closer to the kit, and every other cell further from it. The extraction is one setting for the whole library, as the plan has it, so ``c`` stands.

With ``c``, a22oi_4 (10.80 %), buf_1 (10.14 %) and nand2_8 (13.51 %) lie above 10 % at 27 °C on their own, and rising outputs, delays and transitions both, carry most of the difference from the kit's tables. The gate is the median of the whole corner, so these cells stay in the library, and their figures are a measured risk. signoff's arcs check, which holds every cell to fresh ngspice runs within 5 % or 2 ps, passed on all 969 items of signoff/jetty.toml.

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

Cost of the fanout sweep
------------------------

Run: the ``measure`` of Logical effort of every pin, with five ngspice runs at once while three more of another measure ran on the same machine. It ran in two parts, because the first stopped on a deck template changed under it after its sweep decks had finished, and the second took those from the cache. Core time is user and system time.

.. list-table::
   :header-rows: 1

   * - Part
     - Decks
     - Core time (min)
     - Wall time (min)
   * - ``calibrate`` at four temperatures, then the sweep decks (h = 1 to 8) of the 36 pin states, each looping over the four temperatures
     - 6 and 36
     - 66.0
     - 13.4
   * - the unseen-point decks (h = 2.5 and 4.5) of the 36 pin states, and a one-point deck for each pin state and temperature
     - 36 and 144
     - 21.5
     - 4.5

The sweep of every pin thus costs about 21 core-minutes at one temperature, against 27.6 for the NLDM tables of the eight cells. Its cost follows the cell's size. Run one at a time at 27 °C, the sweep deck of buf_1 A took 8.0 s and that of nand2_8 A 51.4 s.

Times
-----

The first three rows ran at the same time at commit 7d274e2, each in a fresh clone, with the cores split between them. A third measure ran at the lowest priority beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - ``make library JOBS=6`` under ``taskset -c 2-7``, from an empty cache with extraction and the Python install, giving the four libraries of all eight cells
     - 56.3 min, 194 core-minutes
   * - ``signoff run signoff/jetty.toml`` on those libraries, under ``taskset -c 2-7``, which ended in SIGNOFF PASS
     - 12.9 s
   * - ``.ci/run`` with an empty HOME on 2 cores (``taskset -c 0,1``), which ended in SIGNOFF PASS
     - 3214 s, of which ``make check`` with 245 tests took 366 s
   * - ``.ci/run`` at commit 22e8b5b in a fresh clone with an empty HOME on 2 cores (``taskset -c 0,1``) of an otherwise idle machine, which ended in SIGNOFF PASS
     - 1739 s, of which ``make check`` with 250 tests took 268 s
   * - ``.ci/run`` at commit 5337a9f in a fresh clone with an empty HOME on 2 cores (``taskset -c 0,1``) of an otherwise idle machine, with the MIS sample of Multiple-input switching, which ended in SIGNOFF PASS
     - 2785 s, of which ``make check`` with 370 tests took 388 s and the MIS sample 14.2 min
   * - ``.ci/run`` at commit 4c7f710 in a fresh clone with an empty HOME on 2 cores (``taskset -c 0,1``) of an otherwise idle machine, with the MIS sample of nand2_8 and a22oi_4 (A1, A2) and its fit, which ended in SIGNOFF OPEN with the lead-flip fault's row open
     - 2718 s, of which ``make check`` with 431 tests took 400 s, the MIS sample 7.0 min and ``fit`` 8.9 min

CI's library of all eight cells at 27 °C with its MIS sample thus fit within the 60 minutes at commit 5337a9f, by 13.6 minutes on an idle machine. The fit then shrank CI's sample to four pairs, as Learning curve says, and CI ends 14.7 minutes within the limit.

Multiple-input switching
------------------------

Run: ``jetty-effort measure --cells nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8 --temps -40,27,125 --samples 400 --seed 7 --jobs 6`` at commit eaabba8, whose single-input parts came from the cache of the runs in Logical effort of every pin. It sampled all 52 pairs with edges of the eight cells, 400 hypercube points each and 16 directed points for every arc and side state, 21,824 points in 890 decks. Every point started and ended at its rails and had its skew placed within 0.05 ps. The table is printed by ``.venv/bin/python scripts/mis_summary.py`` from the run's build/measure/mis/summary.json.

Each half of the sample, by the sign of a, gave a fifth of its points to the test file, 80 of the 400, and the test file also holds the directed points. The late excess is the largest over the pair's points, and the early excess the most negative. Each share is the excess over the single-input delay of its reference input at that point, L's for the late excess and E's for the early one. "beyond" marks the four pairs on opposite edges.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - Kind
     - Side states
     - Training
     - Test
     - Late excess (ps)
     - Share
     - Early excess (ps)
     - Share
   * - nand3_2
     - A rise B rise
     - both
     - 1
     - 320
     - 96
     - +133.7
     - +0.24
     - +4.4
     - +0.16
   * - nand3_2
     - A fall B fall
     - either
     - 1
     - 320
     - 96
     - -12.8
     - -0.46
     - -489.7
     - -0.49
   * - nand3_2
     - A rise C rise
     - both
     - 1
     - 320
     - 96
     - +137.9
     - +0.25
     - +2.3
     - +0.08
   * - nand3_2
     - A fall C fall
     - either
     - 1
     - 320
     - 96
     - -15.7
     - -0.56
     - -495.7
     - -0.50
   * - nand3_2
     - B rise C rise
     - both
     - 1
     - 320
     - 96
     - +139.2
     - +0.25
     - +5.8
     - +0.14
   * - nand3_2
     - B fall C fall
     - either
     - 1
     - 320
     - 96
     - -17.6
     - -0.43
     - -494.7
     - -0.50
   * - nor4_1
     - A rise B rise
     - either
     - 1
     - 320
     - 96
     - -8.3
     - -0.36
     - -161.2
     - -0.32
   * - nor4_1
     - A fall B fall
     - both
     - 1
     - 320
     - 96
     - +132.6
     - +0.13
     - +6.0
     - +0.03
   * - nor4_1
     - A rise C rise
     - either
     - 1
     - 320
     - 96
     - -8.0
     - -0.33
     - -163.7
     - -0.32
   * - nor4_1
     - A fall C fall
     - both
     - 1
     - 320
     - 96
     - +113.4
     - +0.09
     - +1.7
     - +0.01
   * - nor4_1
     - A rise D rise
     - either
     - 1
     - 320
     - 96
     - -7.5
     - -0.41
     - -167.5
     - -0.32
   * - nor4_1
     - A fall D fall
     - both
     - 1
     - 320
     - 96
     - +103.6
     - +0.08
     - +1.2
     - +0.01
   * - nor4_1
     - B rise C rise
     - either
     - 1
     - 320
     - 96
     - -8.2
     - -0.32
     - -158.5
     - -0.31
   * - nor4_1
     - B fall C fall
     - both
     - 1
     - 320
     - 96
     - +127.7
     - +0.12
     - +6.7
     - +0.04
   * - nor4_1
     - B rise D rise
     - either
     - 1
     - 320
     - 96
     - -7.9
     - -0.43
     - -162.2
     - -0.32
   * - nor4_1
     - B fall D fall
     - both
     - 1
     - 320
     - 96
     - +108.4
     - +0.08
     - +3.6
     - +0.03
   * - nor4_1
     - C rise D rise
     - either
     - 1
     - 320
     - 96
     - -7.6
     - -0.37
     - -155.6
     - -0.31
   * - nor4_1
     - C fall D fall
     - both
     - 1
     - 320
     - 96
     - +119.2
     - +0.11
     - +10.9
     - +0.10
   * - a22oi_4
     - A1 rise A2 rise
     - both
     - 3
     - 320
     - 128
     - +136.0
     - +0.37
     - +4.4
     - +0.10
   * - a22oi_4
     - A1 fall A2 fall
     - either
     - 3
     - 320
     - 128
     - -23.5
     - -0.25
     - -388.5
     - -0.22
   * - a22oi_4
     - A1 rise B1 rise
     - either
     - 1
     - 320
     - 96
     - -10.2
     - -0.46
     - -285.0
     - -0.31
   * - a22oi_4
     - A1 fall B1 fall
     - both
     - 1
     - 320
     - 96
     - +126.8
     - +0.15
     - +1.4
     - +0.03
   * - a22oi_4
     - A1 rise B2 rise
     - either
     - 1
     - 320
     - 96
     - -10.6
     - -0.34
     - -269.3
     - -0.32
   * - a22oi_4
     - A1 fall B2 fall
     - both
     - 1
     - 320
     - 96
     - +126.5
     - +0.15
     - +1.4
     - +0.02
   * - a22oi_4
     - A2 rise B1 rise
     - either
     - 1
     - 320
     - 96
     - -10.1
     - -0.45
     - -270.1
     - -0.32
   * - a22oi_4
     - A2 fall B1 fall
     - both
     - 1
     - 320
     - 96
     - +126.6
     - +0.15
     - +2.8
     - +0.04
   * - a22oi_4
     - A2 rise B2 rise
     - either
     - 1
     - 320
     - 96
     - -10.4
     - -0.29
     - -251.7
     - -0.29
   * - a22oi_4
     - A2 fall B2 fall
     - both
     - 1
     - 320
     - 96
     - +125.9
     - +0.14
     - +2.9
     - +0.03
   * - a22oi_4
     - B1 rise B2 rise
     - both
     - 3
     - 320
     - 128
     - +136.6
     - +0.15
     - +4.2
     - +0.21
   * - a22oi_4
     - B1 fall B2 fall
     - either
     - 3
     - 320
     - 128
     - -9.6
     - -0.14
     - -273.2
     - -0.15
   * - o211ai_1
     - A1 rise A2 rise
     - either
     - 1
     - 320
     - 96
     - -11.8
     - -0.18
     - -209.6
     - -0.22
   * - o211ai_1
     - A1 fall A2 fall
     - both
     - 1
     - 320
     - 96
     - +129.7
     - +0.13
     - +6.1
     - +0.05
   * - o211ai_1
     - A1 rise B1 rise
     - both
     - 1
     - 320
     - 96
     - +132.3
     - +0.29
     - +5.3
     - +0.06
   * - o211ai_1
     - A1 fall B1 fall
     - either
     - 1
     - 320
     - 96
     - -28.3
     - -0.58
     - -420.2
     - -0.33
   * - o211ai_1
     - A1 rise C1 rise
     - both
     - 1
     - 320
     - 96
     - +132.8
     - +0.29
     - +4.5
     - +0.05
   * - o211ai_1
     - A1 fall C1 fall
     - either
     - 1
     - 320
     - 96
     - -23.7
     - -0.59
     - -422.8
     - -0.33
   * - o211ai_1
     - A2 rise B1 rise
     - both
     - 1
     - 320
     - 96
     - +131.7
     - +0.30
     - +5.5
     - +0.12
   * - o211ai_1
     - A2 fall B1 fall
     - either
     - 1
     - 320
     - 96
     - -27.9
     - -0.58
     - -418.8
     - -0.33
   * - o211ai_1
     - A2 rise C1 rise
     - both
     - 1
     - 320
     - 96
     - +131.6
     - +0.30
     - +3.7
     - +0.09
   * - o211ai_1
     - A2 fall C1 fall
     - either
     - 1
     - 320
     - 96
     - -23.3
     - -0.59
     - -421.3
     - -0.33
   * - o211ai_1
     - B1 rise C1 rise
     - both
     - 3
     - 320
     - 128
     - +137.1
     - +0.30
     - +6.3
     - +0.16
   * - o211ai_1
     - B1 fall C1 fall
     - either
     - 3
     - 320
     - 128
     - -17.2
     - -0.43
     - -297.2
     - -0.23
   * - mux2i_1
     - A0 rise S rise
     - either
     - 1
     - 320
     - 96
     - -9.4
     - -0.42
     - -93.3
     - -1.01
   * - mux2i_1
     - A0 rise S fall (beyond)
     - both
     - 1
     - 320
     - 96
     - +145.4
     - +0.17
     - +5.1
     - +0.17
   * - mux2i_1
     - A0 fall S rise (beyond)
     - either
     - 1
     - 320
     - 96
     - -23.0
     - -0.32
     - -81.4
     - -0.07
   * - mux2i_1
     - A0 fall S fall
     - both
     - 1
     - 320
     - 96
     - +123.6
     - +0.13
     - +4.5
     - +0.06
   * - mux2i_1
     - A1 rise S rise
     - both
     - 1
     - 320
     - 96
     - +137.9
     - +0.32
     - +3.9
     - +0.07
   * - mux2i_1
     - A1 rise S fall (beyond)
     - either
     - 1
     - 320
     - 96
     - -6.4
     - -0.23
     - -32.2
     - -0.04
   * - mux2i_1
     - A1 fall S rise (beyond)
     - both
     - 1
     - 320
     - 96
     - +137.5
     - +0.14
     - +7.5
     - +0.06
   * - mux2i_1
     - A1 fall S fall
     - either
     - 1
     - 320
     - 96
     - -18.3
     - -0.19
     - -114.9
     - -0.25
   * - nand2_8
     - A rise B rise
     - both
     - 1
     - 320
     - 96
     - +135.1
     - +0.38
     - +3.3
     - +0.18
   * - nand2_8
     - A fall B fall
     - either
     - 1
     - 320
     - 96
     - -9.3
     - -0.43
     - -438.5
     - -0.50

Every 'both' pair reaches a late excess of +103.6 to +145.4 ps, and its early excess never falls below +1.2 ps, so no 'both' pair has a negative one. Every 'either' pair reaches an early excess of -32.2 to -495.7 ps, and its late excess stays negative, at -6.4 ps or below. The largest shares of the late excess, 0.37 and 0.38, belong to a22oi_4 A1 and A2 rising and nand2_8 A and B rising. mux2i_1 A0 and S rising reaches an early excess of 1.01 times E's own delay, so its output crosses before E's input does.

Cost and time
~~~~~~~~~~~~~

Run: ``.venv/bin/python scripts/point_cost.py --mis`` at 27 °C, one ngspice run at a time, on a machine that ran nothing else. It times a deck of the first 25 hypercube points (seed 7) of each cell's first pair, and a deck of the first point alone. The cost of a point is the difference over 24. A point is the coarse pass and the three transients.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - Model load and one point (s)
     - Deck of 25 points (s)
     - Per point (s)
   * - nand3_2
     - A rise B rise
     - 5.79
     - 15.9
     - 0.423
   * - a22oi_4
     - A1 rise A2 rise
     - 6.16
     - 22.5
     - 0.681
   * - nand2_8
     - A rise B rise
     - 5.14
     - 19.5
     - 0.598

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - the 400-point measurement of all eight cells above, 21,824 points with 6 ngspice runs at once while tests and short runs used the other two cores
     - 45.7 min, 220 core-minutes (the command's user and system time), 0.60 core-seconds a point
   * - CI's sample in ``.ci/run`` at commit 5337a9f on 2 cores (``taskset -c 0,1``) of an otherwise idle machine, the 18 pairs with edges of nand3_2, mux2i_1 and nand2_8 and a22oi_4 (A1, A2) at 150 points each with their directed points, 3,052 points in 128 decks
     - 14.2 min with 2 ngspice runs at once, as ``measure`` printed it

Measured cases
~~~~~~~~~~~~~~

Run: ``.venv/bin/python scripts/mis_cases.py`` at 27 °C, 33.5 s with two ngspice runs at once from an empty cache, which wrote tests/cases/mis_measured.toml. Each case is the shortest run of its point, one MIS point, or one single-input point for the static delays of a22oi_4. The design review's probes gave the figures in the last column, and tests/test_cases.py holds each measured figure to its probe within the larger of 5 % and 2 ps, ratios within 5 %.

.. list-table::
   :header-rows: 1

   * - Case
     - Measured
     - Probe
   * - mux2i_1 with A1 = 0, A0 falling 0.8 slews ahead of S rising, 0.1 ns and 2 fF, output after A0's crossing
     - 180.26 ps
     - 180 ps
   * - the same, early excess over A0's own delay of 107.17 ps
     - +73.09 ps (+68 %)
     - +73 ps (+68 %)
   * - the same, S's arrival and the late excess
     - 250.40 ps, -70.13 ps
     - 250 ps, -70 ps
   * - a22oi_4 with A2 = 1, A1 rising at 0.1 ns and 10 fF alone, B1 B2 = 00, 01 and 10
     - 82.86, 75.17 and 75.62 ps
     - 82.9, 75.2 and 75.6 ps
   * - a22oi_4 B1 rising with A1 in state 01, σ = 0
     - 43.22 ps
     - 43.2 ps
   * - nand2_8 A and B rising at 1.5 ns, σ = 0, A's single-input delay at 0.5, 1, 2, 2.9, 4.6 and 8 fF
     - -14.32, -11.17, -5.05, 0.27, 9.91 and 27.83 ps
     - 0 ps at 2.9 fF, 10 ps at 4.6 fF
   * - the same, MIS delay over A's delay at 4.6 fF, and MIS delay less A's delay from 1 to 8 fF
     - 14.07, 127.68 to 130.99 ps
     - 14.1, about 129 ps
   * - nand2_8 at 0.5 fF, A's delay and the MIS delay (review row 4)
     - -14.32 ps, 113.10 ps
     - -53.2 ps, 71.0 ps

Row 4's two figures are not reproduced and stand in tests/test_cases.py as listed misses. The single-input bench gives the same -14.31 ps at that point, as Side states at the first review's points says. The review's nand2_8 figures match A's single-input delay, though A is the earlier input at every load here. B, the later input and the reference of this 'both' arc, has a delay of 8.03 ps at 0.5 fF rising to 47.52 ps at 8 fF, and the late excess from B's arrival runs from 105.07 to 111.30 ps.

Second simulations
~~~~~~~~~~~~~~~~~~

tests/test_mis_simulations.py runs these at 27 °C unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Test
     - Point
     - Result
   * - ``test_looped_point_equals_plain_decks``
     - a22oi_4 A1 and A2 falling, B1 B2 = 01, a = -0.3, 0.2 ns, 8 fF, 90 °C, as three plain decks with the session's step and placement
     - every delay, transition and skew equal within 1e-6 once the plain value is rounded to the six digits that the session prints
   * - ``test_far_apart_inputs_follow_the_reference_arrival``
     - nand3_2 A and B rising ('both') and nor4_1 A and B rising ('either'), 0.05 ns, 5 fF, σ = ±20, so 1 ns apart
     - see the next table
   * - ``test_step_and_window_rules_hold_against_a_finer_run``
     - a22oi_4 A1 and A2 falling and nand2_8 A and B rising at the four slew and load corners and the centre, a = 0.05, against a step four times finer and a window twice as long
     - within 0.5 % or 0.2 ps at every point

.. list-table::
   :header-rows: 1

   * - Arc
     - Later input
     - Reference
     - Excess from the reference (ps)
     - Bound (ps)
   * - nand3_2 A and B rising, both
     - A
     - L = A, delay 57.31 ps
     - 0.00
     - 0.5
   * - nand3_2 A and B rising, both
     - B
     - L = B, delay 68.38 ps
     - -1.83, a listed miss
     - 0.5
   * - nor4_1 A and B rising, either
     - A
     - E = B, delay 53.95 ps
     - -0.00
     - 0.5
   * - nor4_1 A and B rising, either
     - B
     - E = A, delay 53.27 ps
     - 0.00
     - 0.5

A probe with the same bench, not kept in the repository, put B 5 ns and 20 ns after A and found -1.41 ps and -1.08 ps, so the miss shrinks slowly with the separation. The same probe on nor4_1 with A and B falling ('both', single-input delays 360.2 and 347.0 ps) found 0.01 ps with B last and -8.8 ps with A last at 1 ns, -10.1 ps at 5 ns. A run of the step test's corners and centre on mux2i_1 A0 falling with S rising, also not kept, gave 0.32 of the bound at worst.

MIS models
----------

Run: ``jetty-effort fit --refine 200 --seed 7 --jobs 5`` at commit b82bf39 on the full measurement of Multiple-input switching with its edge points, ``jetty-effort measure --cells nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8 --temps -40,27,125 --samples 400 --seed 7 --jobs 8`` at commit 0e612f8. That measure took the hypercube and directed points from the cache of the run above and simulated the 3,328 edge points. The fit took 43.6 min on 5 cores, while the learning curve below ran on the other three. The table is printed by ``.venv/bin/python scripts/fit_summary.py`` from build/fit/report.json. The errors are the worst test point's, as shares of the bound, so 1 is the limit. Training counts the hypercube's four fifths, the edge points and the refinement points of the half.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - L
     - Delay model
     - CV before
     - CV after
     - Refined
     - Training
     - Test
     - Directed
     - Delay error
     - Transition error
     - Worst point
   * - nand3_2
     - A rise B rise
     - B
     - boosting (4, 0.03, 800), difference
     - 1.95
     - 2.29
     - 110
     - 302
     - 40
     - 8
     - 1.74
     - 1.26
     - delay, hypercube, a = 0.415, 1.37 ns, 1.37 fF, 109 °C, C=1
   * - nand3_2
     - A rise B rise
     - A
     - ridge (5, 1), difference, extended
     - 4.49
     - 1.21
     - 90
     - 282
     - 40
     - 8
     - 0.75
     - 1.13
     - transition, hypercube, a = -0.00222, 0.0797 ns, 0.648 fF, 22 °C, C=1
   * - nand3_2
     - A fall B fall
     - B
     - ridge (3, 0.1), ratio, extended
     - 5.71
     - 2.10
     - 170
     - 362
     - 40
     - 8
     - 2.58
     - 3.24
     - transition, hypercube, a = 1.94, 0.0959 ns, 2.03 fF, -37 °C, C=1
   * - nand3_2
     - A fall B fall
     - A
     - ridge (3, 1), ratio, extended
     - 5.05
     - 2.78
     - 30
     - 222
     - 40
     - 8
     - 2.54
     - 2.06
     - delay, directed, a = -0.05, 0.01 ns, 260 fF, 27 °C, C=1
   * - nand3_2
     - A rise C rise
     - C
     - boosting (4, 0.03, 800), scaled
     - 4.25
     - 2.70
     - 150
     - 342
     - 40
     - 8
     - 5.39
     - 2.63
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, B=1
   * - nand3_2
     - A rise C rise
     - A
     - ridge (3, 1e-05), scaled, extended
     - 3.88
     - 1.39
     - 50
     - 242
     - 40
     - 8
     - 1.72
     - 0.96
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, B=1
   * - nand3_2
     - A fall C fall
     - C
     - ridge (3, 0.01), ratio, extended
     - 4.55
     - 2.09
     - 80
     - 272
     - 40
     - 8
     - 2.30
     - 4.01
     - transition, hypercube, a = 1.94, 0.0959 ns, 2.03 fF, -37 °C, B=1
   * - nand3_2
     - A fall C fall
     - A
     - ridge (3, 1), ratio, extended
     - 3.87
     - 1.44
     - 120
     - 312
     - 40
     - 8
     - 1.61
     - 2.22
     - transition, hypercube, a = -0.884, 0.13 ns, 99 fF, 55 °C, B=1
   * - nand3_2
     - B rise C rise
     - C
     - boosting (4, 0.03, 800), difference
     - 2.02
     - 1.81
     - 115
     - 307
     - 40
     - 8
     - 1.46
     - 1.18
     - delay, hypercube, a = 0.00492, 0.318 ns, 4.51 fF, 97 °C, A=1
   * - nand3_2
     - B rise C rise
     - B
     - ridge (3, 0.0001), scaled, extended
     - 2.66
     - 0.58
     - 85
     - 277
     - 40
     - 8
     - 0.35
     - 0.48
     - transition, hypercube, a = -0.00222, 0.0797 ns, 0.648 fF, 22 °C, A=1
   * - nand3_2
     - B fall C fall
     - C
     - ridge (3, 0.1), ratio, extended
     - 4.06
     - 1.92
     - 75
     - 267
     - 40
     - 8
     - 2.17
     - 6.49
     - transition, hypercube, a = 1.94, 0.0959 ns, 2.03 fF, -37 °C, A=1
   * - nand3_2
     - B fall C fall
     - B
     - ridge (3, 0.1), ratio, extended
     - 3.56
     - 1.39
     - 125
     - 317
     - 40
     - 8
     - 1.27
     - 1.74
     - transition, hypercube, a = -1.29, 0.0122 ns, 3.46 fF, -1 °C, A=1
   * - nor4_1
     - A rise B rise
     - B
     - ridge (4, 1), difference, extended
     - 6.34
     - 3.03
     - 60
     - 252
     - 40
     - 8
     - 8.29
     - 3.02
     - delay, hypercube, a = 1.94, 0.0959 ns, 1.31 fF, -37 °C, C=0,D=0
   * - nor4_1
     - A rise B rise
     - A
     - boosting (3, 0.1, 800), scaled
     - 5.45
     - 3.17
     - 140
     - 332
     - 40
     - 8
     - 2.27
     - 2.36
     - transition, hypercube, a = -1.68, 0.0382 ns, 25.5 fF, -31 °C, C=0,D=0
   * - nor4_1
     - A fall B fall
     - B
     - ridge (3, 0.01), scaled, extended
     - 0.49
     - 0.29
     - 130
     - 322
     - 40
     - 8
     - 0.46
     - 0.49
     - transition, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, C=0,D=0
   * - nor4_1
     - A fall B fall
     - A
     - ridge (3, 0.0001), scaled, extended
     - 0.68
     - 0.26
     - 70
     - 262
     - 40
     - 8
     - 0.27
     - 0.48
     - transition, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, C=0,D=0
   * - nor4_1
     - A rise C rise
     - C
     - ridge (5, 1), difference, extended
     - 5.09
     - 2.79
     - 65
     - 257
     - 40
     - 8
     - 2.58
     - 2.74
     - transition, hypercube, a = 1.9, 1.21 ns, 2.95 fF, 115 °C, B=0,D=0
   * - nor4_1
     - A rise C rise
     - A
     - ridge (3, 0.0001), scaled, extended
     - 6.24
     - 3.04
     - 135
     - 327
     - 40
     - 8
     - 3.76
     - 1.36
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, B=0,D=0
   * - nor4_1
     - A fall C fall
     - C
     - ridge (2, 1e-06), scaled, extended
     - 0.46
     - 0.46
     - 0
     - 192
     - 40
     - 8
     - 0.17
     - 0.33
     - transition, hypercube, a = 0.0498, 0.648 ns, 1.25 fF, 7 °C, B=0,D=0
   * - nor4_1
     - A fall C fall
     - A
     - ridge (3, 1), difference, extended
     - 1.55
     - 0.82
     - 200
     - 392
     - 40
     - 8
     - 0.89
     - 0.74
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, B=0,D=0
   * - nor4_1
     - A rise D rise
     - D
     - ridge (4, 1), ratio, extended
     - 4.71
     - 3.72
     - 60
     - 252
     - 40
     - 8
     - 1.98
     - 1.85
     - delay, hypercube, a = 0.00492, 0.318 ns, 2.26 fF, 97 °C, B=0,C=0
   * - nor4_1
     - A rise D rise
     - A
     - boosting (4, 0.03, 800), difference
     - 8.01
     - 7.83
     - 140
     - 332
     - 40
     - 8
     - 3.17
     - 4.32
     - transition, directed, a = -0.05, 0.01 ns, 36.6 fF, 27 °C, B=0,C=0
   * - nor4_1
     - A fall D fall
     - D
     - ridge (3, 10), scaled, extended
     - 0.59
     - 0.59
     - 0
     - 192
     - 40
     - 8
     - 0.29
     - 0.44
     - transition, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, B=0,C=0
   * - nor4_1
     - A fall D fall
     - A
     - boosting (3, 0.1, 800), scaled
     - 3.02
     - 2.21
     - 200
     - 392
     - 40
     - 8
     - 1.52
     - 1.29
     - delay, hypercube, a = -1.43, 0.0926 ns, 1.6 fF, 21 °C, B=0,C=0
   * - nor4_1
     - B rise C rise
     - C
     - ridge (4, 1), difference, extended
     - 5.82
     - 3.54
     - 50
     - 242
     - 40
     - 8
     - 8.16
     - 2.72
     - delay, hypercube, a = 1.94, 0.0959 ns, 1.31 fF, -37 °C, A=0,D=0
   * - nor4_1
     - B rise C rise
     - B
     - ridge (2, 0.1), scaled, extended
     - 4.85
     - 5.00
     - 150
     - 342
     - 40
     - 8
     - 2.49
     - 5.05
     - transition, directed, a = -0.05, 0.01 ns, 36.6 fF, 27 °C, A=0,D=0
   * - nor4_1
     - B fall C fall
     - C
     - ridge (3, 1), scaled, extended
     - 0.50
     - 0.34
     - 75
     - 267
     - 40
     - 8
     - 0.53
     - 0.45
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A=0,D=0
   * - nor4_1
     - B fall C fall
     - B
     - boosting (3, 0.1, 200), scaled
     - 0.73
     - 0.51
     - 125
     - 317
     - 40
     - 8
     - 0.59
     - 0.43
     - delay, hypercube, a = -0.0204, 0.46 ns, 30.9 fF, 64 °C, A=0,D=0
   * - nor4_1
     - B rise D rise
     - D
     - boosting (2, 0.2, 800), scaled
     - 5.50
     - 3.31
     - 55
     - 247
     - 40
     - 8
     - 7.38
     - 1.74
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A=0,C=0
   * - nor4_1
     - B rise D rise
     - B
     - boosting (4, 0.03, 400), scaled
     - 9.55
     - 5.32
     - 145
     - 337
     - 40
     - 8
     - 11.19
     - 3.51
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A=0,C=0
   * - nor4_1
     - B fall D fall
     - D
     - ridge (2, 1e-06), scaled, extended
     - 0.57
     - 0.57
     - 0
     - 192
     - 40
     - 8
     - 0.21
     - 0.57
     - transition, hypercube, a = 0.0247, 0.758 ns, 1.35 fF, 70 °C, A=0,C=0
   * - nor4_1
     - B fall D fall
     - B
     - boosting (4, 0.03, 800), scaled
     - 2.02
     - 1.40
     - 200
     - 392
     - 40
     - 8
     - 1.56
     - 1.16
     - delay, hypercube, a = -1.43, 0.0926 ns, 1.6 fF, 21 °C, A=0,C=0
   * - nor4_1
     - C rise D rise
     - D
     - ridge (5, 10), difference, extended
     - 6.77
     - 3.48
     - 55
     - 247
     - 40
     - 8
     - 2.36
     - 2.40
     - transition, hypercube, a = 1.8, 0.134 ns, 1.11 fF, 18 °C, A=0,B=0
   * - nor4_1
     - C rise D rise
     - C
     - ridge (3, 0.1), scaled, extended
     - 9.53
     - 5.58
     - 145
     - 337
     - 40
     - 8
     - 6.45
     - 3.31
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A=0,B=0
   * - nor4_1
     - C fall D fall
     - D
     - ridge (3, 0.1), scaled, extended
     - 0.54
     - 0.40
     - 150
     - 342
     - 40
     - 8
     - 0.37
     - 0.90
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.549 fF, -7 °C, A=0,B=0
   * - nor4_1
     - C fall D fall
     - C
     - boosting (4, 0.03, 800), scaled
     - 0.70
     - 0.76
     - 50
     - 242
     - 40
     - 8
     - 0.47
     - 1.20
     - transition, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A=0,B=0
   * - a22oi_4
     - A1 rise A2 rise
     - A2
     - boosting (4, 0.03, 200), scaled
     - 1.62
     - 1.11
     - 130
     - 322
     - 40
     - 24
     - 1.10
     - 1.35
     - transition, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, B1=0,B2=1
   * - a22oi_4
     - A1 rise A2 rise
     - A1
     - ridge (2, 0.1), scaled, extended
     - 1.97
     - 0.94
     - 70
     - 262
     - 40
     - 24
     - 1.29
     - 1.25
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, B1=0,B2=1
   * - a22oi_4
     - A1 fall A2 fall
     - A2
     - boosting (4, 0.03, 400), scaled
     - 2.63
     - 2.32
     - 85
     - 277
     - 40
     - 24
     - 3.57
     - 3.06
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, B1=0,B2=0
   * - a22oi_4
     - A1 fall A2 fall
     - A1
     - ridge (4, 10), ratio, extended
     - 3.31
     - 2.08
     - 115
     - 307
     - 40
     - 24
     - 1.88
     - 1.59
     - delay, directed, a = -0.05, 0.01 ns, 294 fF, 27 °C, B1=0,B2=0
   * - a22oi_4
     - A1 rise B1 rise
     - B1
     - ridge (4, 0.1), ratio, extended
     - 6.66
     - 5.68
     - 25
     - 217
     - 40
     - 8
     - 4.69
     - 4.77
     - transition, hypercube, a = 1.9, 1.21 ns, 6.96 fF, 115 °C, A2=1,B2=1
   * - a22oi_4
     - A1 rise B1 rise
     - A1
     - ridge (5, 10), difference, extended
     - 16.73
     - 3.66
     - 175
     - 367
     - 40
     - 8
     - 4.49
     - 2.88
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A2=1,B2=1
   * - a22oi_4
     - A1 fall B1 fall
     - B1
     - ridge (2, 1e-06), scaled, extended
     - 1.02
     - 1.02
     - 0
     - 192
     - 40
     - 8
     - 0.58
     - 0.88
     - transition, hypercube, a = 0.304, 0.121 ns, 0.897 fF, 122 °C, A2=1,B2=1
   * - a22oi_4
     - A1 fall B1 fall
     - A1
     - boosting (4, 0.03, 400), scaled
     - 2.00
     - 1.53
     - 200
     - 392
     - 40
     - 8
     - 0.99
     - 3.82
     - transition, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A2=1,B2=1
   * - a22oi_4
     - A1 rise B2 rise
     - B2
     - boosting (3, 0.1, 200), scaled
     - 11.24
     - 4.47
     - 40
     - 232
     - 40
     - 8
     - 10.57
     - 5.47
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A2=1,B1=1
   * - a22oi_4
     - A1 rise B2 rise
     - A1
     - ridge (3, 1), difference, extended
     - 13.01
     - 7.61
     - 160
     - 352
     - 40
     - 8
     - 6.38
     - 4.41
     - delay, directed, a = -0.05, 0.01 ns, 0.5 fF, 27 °C, A2=1,B1=1
   * - a22oi_4
     - A1 fall B2 fall
     - B2
     - ridge (2, 0.01), scaled, extended
     - 0.43
     - 0.58
     - 25
     - 217
     - 40
     - 8
     - 0.41
     - 0.60
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.574 fF, -7 °C, A2=1,B1=1
   * - a22oi_4
     - A1 fall B2 fall
     - A1
     - boosting (4, 0.03, 200), scaled
     - 1.24
     - 1.06
     - 175
     - 367
     - 40
     - 8
     - 0.93
     - 0.91
     - delay, hypercube, a = -0.00024, 0.31 ns, 199 fF, 125 °C, A2=1,B1=1
   * - a22oi_4
     - A2 rise B1 rise
     - B1
     - ridge (3, 0.001), ratio, extended
     - 10.08
     - 6.12
     - 20
     - 212
     - 40
     - 8
     - 1.51
     - 5.19
     - transition, hypercube, a = 1.9, 1.21 ns, 6.96 fF, 115 °C, A1=1,B2=1
   * - a22oi_4
     - A2 rise B1 rise
     - A2
     - ridge (3, 0.1), difference, extended
     - 14.42
     - 8.12
     - 180
     - 372
     - 40
     - 8
     - 5.39
     - 3.86
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A1=1,B2=1
   * - a22oi_4
     - A2 fall B1 fall
     - B1
     - ridge (3, 0.01), scaled, extended
     - 0.48
     - 0.43
     - 15
     - 207
     - 40
     - 8
     - 0.47
     - 1.36
     - transition, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A1=1,B2=1
   * - a22oi_4
     - A2 fall B1 fall
     - A2
     - boosting (3, 0.1, 800), scaled
     - 1.39
     - 1.04
     - 185
     - 377
     - 40
     - 8
     - 1.22
     - 1.53
     - transition, hypercube, a = -0.014, 0.0671 ns, 1.2 fF, 80 °C, A1=1,B2=1
   * - a22oi_4
     - A2 rise B2 rise
     - B2
     - ridge (3, 0.1), ratio, extended
     - 7.59
     - 5.97
     - 25
     - 217
     - 40
     - 8
     - 3.85
     - 5.31
     - transition, hypercube, a = 1.94, 0.0959 ns, 2.09 fF, -37 °C, A1=1,B1=1
   * - a22oi_4
     - A2 rise B2 rise
     - A2
     - ridge (3, 0.01), scaled, extended
     - 10.57
     - 5.02
     - 175
     - 367
     - 40
     - 8
     - 8.61
     - 4.51
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A1=1,B1=1
   * - a22oi_4
     - A2 fall B2 fall
     - B2
     - ridge (3, 10), scaled, extended
     - 0.54
     - 0.45
     - 20
     - 212
     - 40
     - 8
     - 0.31
     - 0.86
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.574 fF, -7 °C, A1=1,B1=1
   * - a22oi_4
     - A2 fall B2 fall
     - A2
     - ridge (3, 0.01), difference, extended
     - 1.15
     - 0.89
     - 180
     - 372
     - 40
     - 8
     - 0.81
     - 1.22
     - transition, hypercube, a = -0.00222, 0.0797 ns, 0.651 fF, 22 °C, A1=1,B1=1
   * - a22oi_4
     - B1 rise B2 rise
     - B2
     - boosting (4, 0.03, 400), scaled
     - 3.14
     - 1.87
     - 40
     - 232
     - 40
     - 24
     - 4.67
     - 1.23
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,A2=1
   * - a22oi_4
     - B1 rise B2 rise
     - B1
     - ridge (3, 10), scaled, extended
     - 7.43
     - 1.46
     - 160
     - 352
     - 40
     - 24
     - 5.37
     - 1.04
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,A2=0
   * - a22oi_4
     - B1 fall B2 fall
     - B2
     - boosting (2, 0.2, 100), scaled
     - 4.53
     - 2.52
     - 65
     - 257
     - 40
     - 24
     - 5.36
     - 1.82
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A1=0,A2=0
   * - a22oi_4
     - B1 fall B2 fall
     - B1
     - boosting (4, 0.03, 400), scaled
     - 2.27
     - 1.82
     - 135
     - 327
     - 40
     - 24
     - 2.09
     - 2.12
     - transition, hypercube, a = -0.0204, 0.46 ns, 228 fF, 64 °C, A1=0,A2=0
   * - o211ai_1
     - A1 rise A2 rise
     - A2
     - ridge (3, 0.0001), scaled, extended
     - 4.82
     - 1.61
     - 125
     - 317
     - 40
     - 8
     - 0.49
     - 1.23
     - transition, hypercube, a = 1.8, 0.134 ns, 1.26 fF, 18 °C, B1=1,C1=1
   * - o211ai_1
     - A1 rise A2 rise
     - A1
     - ridge (4, 0.1), scaled, extended
     - 4.74
     - 2.32
     - 75
     - 267
     - 40
     - 8
     - 1.76
     - 1.17
     - delay, hypercube, a = -0.582, 1.24 ns, 1.51 fF, 54 °C, B1=1,C1=1
   * - o211ai_1
     - A1 fall A2 fall
     - A2
     - ridge (3, 0.001), scaled, extended
     - 0.39
     - 0.27
     - 130
     - 322
     - 40
     - 8
     - 0.50
     - 0.47
     - delay, hypercube, a = 1.9, 1.21 ns, 3.94 fF, 115 °C, B1=1,C1=1
   * - o211ai_1
     - A1 fall A2 fall
     - A1
     - ridge (3, 0.001), scaled, extended
     - 0.98
     - 0.34
     - 70
     - 262
     - 40
     - 8
     - 0.22
     - 1.12
     - transition, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, B1=1,C1=1
   * - o211ai_1
     - A1 rise B1 rise
     - B1
     - ridge (3, 0.0001), scaled, extended
     - 1.12
     - 0.80
     - 10
     - 202
     - 40
     - 8
     - 0.51
     - 0.46
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A2=0,C1=1
   * - o211ai_1
     - A1 rise B1 rise
     - A1
     - boosting (4, 0.03, 400), scaled
     - 1.27
     - 0.77
     - 190
     - 382
     - 40
     - 8
     - 1.05
     - 0.54
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A2=0,C1=1
   * - o211ai_1
     - A1 fall B1 fall
     - B1
     - boosting (2, 0.2, 100), scaled
     - 2.25
     - 1.84
     - 70
     - 262
     - 40
     - 8
     - 1.60
     - 3.10
     - transition, directed, a = 0.05, 0.01 ns, 0.5 fF, 27 °C, A2=0,C1=1
   * - o211ai_1
     - A1 fall B1 fall
     - A1
     - ridge (3, 0.001), ratio, extended
     - 5.75
     - 1.60
     - 130
     - 322
     - 40
     - 8
     - 1.86
     - 3.41
     - transition, directed, a = -0.25, 0.01 ns, 0.5 fF, 27 °C, A2=0,C1=1
   * - o211ai_1
     - A1 rise C1 rise
     - C1
     - ridge (4, 1), scaled, extended
     - 1.18
     - 1.18
     - 0
     - 192
     - 40
     - 8
     - 0.52
     - 0.41
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A2=0,B1=1
   * - o211ai_1
     - A1 rise C1 rise
     - A1
     - ridge (5, 0.01), scaled, extended
     - 1.94
     - 1.67
     - 200
     - 392
     - 40
     - 8
     - 1.31
     - 1.52
     - transition, hypercube, a = -0.00178, 0.0607 ns, 9.41 fF, -33 °C, A2=0,B1=1
   * - o211ai_1
     - A1 fall C1 fall
     - C1
     - boosting (2, 0.2, 800), scaled
     - 1.56
     - 1.56
     - 0
     - 192
     - 40
     - 8
     - 1.27
     - 7.01
     - transition, hypercube, a = 1.9, 1.21 ns, 3.94 fF, 115 °C, A2=0,B1=1
   * - o211ai_1
     - A1 fall C1 fall
     - A1
     - ridge (3, 1e-06), ratio, extended
     - 9.34
     - 2.30
     - 200
     - 392
     - 40
     - 8
     - 3.42
     - 3.48
     - transition, hypercube, a = -0.658, 0.0138 ns, 0.61 fF, -1 °C, A2=0,B1=1
   * - o211ai_1
     - A2 rise B1 rise
     - B1
     - ridge (2, 1), scaled, extended
     - 1.62
     - 1.15
     - 30
     - 222
     - 40
     - 8
     - 1.31
     - 0.22
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,C1=1
   * - o211ai_1
     - A2 rise B1 rise
     - A2
     - ridge (3, 0.001), scaled, extended
     - 1.76
     - 0.81
     - 170
     - 362
     - 40
     - 8
     - 1.07
     - 0.69
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,C1=1
   * - o211ai_1
     - A2 fall B1 fall
     - B1
     - ridge (3, 1), ratio, extended
     - 2.15
     - 1.53
     - 100
     - 292
     - 40
     - 8
     - 1.61
     - 7.98
     - transition, hypercube, a = 1.9, 1.21 ns, 3.94 fF, 115 °C, A1=0,C1=1
   * - o211ai_1
     - A2 fall B1 fall
     - A2
     - ridge (2, 0.01), scaled, extended
     - 5.77
     - 2.02
     - 100
     - 292
     - 40
     - 8
     - 1.70
     - 2.89
     - transition, directed, a = -0.25, 0.01 ns, 0.5 fF, 27 °C, A1=0,C1=1
   * - o211ai_1
     - A2 rise C1 rise
     - C1
     - ridge (3, 1e-05), scaled, extended
     - 1.90
     - 1.64
     - 25
     - 217
     - 40
     - 8
     - 0.67
     - 0.73
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.557 fF, -7 °C, A1=0,B1=1
   * - o211ai_1
     - A2 rise C1 rise
     - A2
     - boosting (4, 0.03, 400), scaled
     - 2.78
     - 1.66
     - 175
     - 367
     - 40
     - 8
     - 1.13
     - 2.21
     - transition, hypercube, a = -0.582, 1.24 ns, 1.51 fF, 54 °C, A1=0,B1=1
   * - o211ai_1
     - A2 fall C1 fall
     - C1
     - ridge (2, 10), scaled
     - 2.14
     - 2.14
     - 0
     - 192
     - 40
     - 8
     - 1.26
     - 8.82
     - transition, hypercube, a = 1.9, 1.21 ns, 3.94 fF, 115 °C, A1=0,B1=1
   * - o211ai_1
     - A2 fall C1 fall
     - A2
     - ridge (2, 0.1), scaled, extended
     - 8.17
     - 3.95
     - 200
     - 392
     - 40
     - 8
     - 3.60
     - 4.16
     - transition, hypercube, a = -0.658, 0.0138 ns, 0.61 fF, -1 °C, A1=0,B1=1
   * - o211ai_1
     - B1 rise C1 rise
     - C1
     - ridge (3, 10), scaled, extended
     - 2.27
     - 0.91
     - 115
     - 307
     - 40
     - 24
     - 1.79
     - 0.96
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,A2=1
   * - o211ai_1
     - B1 rise C1 rise
     - B1
     - boosting (4, 0.03, 800), scaled
     - 2.11
     - 1.11
     - 85
     - 277
     - 40
     - 24
     - 1.41
     - 1.09
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1,A2=1
   * - o211ai_1
     - B1 fall C1 fall
     - C1
     - ridge (2, 0.01), ratio, extended
     - 5.15
     - 2.34
     - 95
     - 287
     - 40
     - 24
     - 2.30
     - 4.22
     - transition, hypercube, a = 1.8, 0.134 ns, 1.26 fF, 18 °C, A1=1,A2=1
   * - o211ai_1
     - B1 fall C1 fall
     - B1
     - ridge (3, 10), ratio, extended
     - 7.60
     - 2.96
     - 105
     - 297
     - 40
     - 24
     - 2.18
     - 2.32
     - transition, hypercube, a = -1.68, 0.0382 ns, 48.6 fF, -31 °C, A1=1,A2=1
   * - mux2i_1
     - A0 rise S rise
     - S
     - boosting (4, 0.03, 800), scaled
     - 12.34
     - 5.74
     - 200
     - 392
     - 40
     - 8
     - 4.29
     - 4.08
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1
   * - mux2i_1
     - A0 rise S rise
     - A0
     - ridge (3, 0.001), difference, extended
     - 3.12
     - 3.12
     - 0
     - 192
     - 40
     - 8
     - 3.02
     - 2.43
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A1=1
   * - mux2i_1
     - A0 rise S fall
     - S
     - ridge (3, 1), ratio, extended
     - 0.61
     - 0.53
     - 200
     - 392
     - 40
     - 8
     - 0.76
     - 1.85
     - transition, hypercube, a = 1.95, 0.0154 ns, 1.32 fF, 97 °C, A1=0
   * - mux2i_1
     - A0 rise S fall
     - A0
     - boosting (3, 0.1, 200), scaled
     - 1.72
     - 1.72
     - 0
     - 192
     - 40
     - 8
     - 2.66
     - 1.91
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A1=0
   * - mux2i_1
     - A0 fall S rise
     - S
     - ridge (3, 1), ratio, extended
     - 6.57
     - 7.30
     - 200
     - 392
     - 40
     - 8
     - 7.80
     - 15.51
     - transition, hypercube, a = 1.9, 1.21 ns, 3.82 fF, 115 °C, A1=0
   * - mux2i_1
     - A0 fall S rise
     - A0
     - ridge (2, 1), ratio, extended
     - 1.13
     - 1.13
     - 0
     - 192
     - 40
     - 8
     - 0.86
     - 1.33
     - transition, hypercube, a = -1.43, 0.0926 ns, 1.9 fF, 21 °C, A1=0
   * - mux2i_1
     - A0 fall S fall
     - S
     - ridge (4, 10), difference, extended
     - 1.47
     - 1.05
     - 170
     - 362
     - 40
     - 8
     - 1.17
     - 1.48
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.556 fF, -7 °C, A1=1
   * - mux2i_1
     - A0 fall S fall
     - A0
     - ridge (3, 10), scaled, extended
     - 0.73
     - 0.47
     - 30
     - 222
     - 40
     - 8
     - 0.49
     - 0.78
     - transition, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A1=1
   * - mux2i_1
     - A1 rise S rise
     - S
     - boosting (4, 0.03, 800), scaled
     - 1.74
     - 1.10
     - 100
     - 292
     - 40
     - 8
     - 1.80
     - 1.04
     - delay, hypercube, a = 0.415, 1.37 ns, 1.1 fF, 109 °C, A0=0
   * - mux2i_1
     - A1 rise S rise
     - A1
     - ridge (2, 0.001), ratio, extended
     - 2.12
     - 1.45
     - 100
     - 292
     - 40
     - 8
     - 1.37
     - 0.90
     - delay, hypercube, a = -1.43, 0.0926 ns, 1.9 fF, 21 °C, A0=0
   * - mux2i_1
     - A1 rise S fall
     - S
     - ridge (2, 1e-06), ratio
     - 22.16
     - 18.06
     - 200
     - 392
     - 40
     - 8
     - 18.00
     - 15.12
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A0=1
   * - mux2i_1
     - A1 rise S fall
     - A1
     - ridge (4, 1), ratio, extended
     - 0.62
     - 0.62
     - 0
     - 192
     - 40
     - 8
     - 0.50
     - 1.22
     - transition, hypercube, a = -1.29, 0.0122 ns, 2.29 fF, -1 °C, A0=1
   * - mux2i_1
     - A1 fall S rise
     - S
     - ridge (3, 0.01), ratio, extended
     - 1.13
     - 0.83
     - 95
     - 287
     - 40
     - 8
     - 0.87
     - 2.75
     - transition, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A0=1
   * - mux2i_1
     - A1 fall S rise
     - A1
     - boosting (2, 0.2, 400), scaled
     - 1.35
     - 1.01
     - 105
     - 297
     - 40
     - 8
     - 0.92
     - 1.23
     - transition, hypercube, a = -0.00222, 0.0797 ns, 0.613 fF, 22 °C, A0=1
   * - mux2i_1
     - A1 fall S fall
     - S
     - ridge (3, 0.001), ratio, extended
     - 6.11
     - 1.74
     - 200
     - 392
     - 40
     - 8
     - 0.99
     - 3.65
     - transition, hypercube, a = 1.8, 0.134 ns, 1.25 fF, 18 °C, A0=0
   * - mux2i_1
     - A1 fall S fall
     - A1
     - boosting (3, 0.1, 800), scaled
     - 1.72
     - 1.72
     - 0
     - 192
     - 40
     - 8
     - 1.37
     - 1.14
     - delay, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A0=0
   * - nand2_8
     - A rise B rise
     - B
     - boosting (4, 0.03, 800), scaled
     - 4.02
     - 3.09
     - 115
     - 307
     - 40
     - 8
     - 2.90
     - 1.14
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C
   * - nand2_8
     - A rise B rise
     - A
     - ridge (5, 1), difference, extended
     - 6.36
     - 1.87
     - 85
     - 277
     - 40
     - 8
     - 1.74
     - 0.93
     - delay, hypercube, a = -0.00222, 0.0797 ns, 0.683 fF, 22 °C
   * - nand2_8
     - A fall B fall
     - B
     - ridge (3, 10), scaled, extended
     - 5.29
     - 2.68
     - 110
     - 302
     - 40
     - 8
     - 6.25
     - 3.71
     - delay, hypercube, a = 1.9, 1.21 ns, 11.2 fF, 115 °C
   * - nand2_8
     - A fall B fall
     - A
     - ridge (3, 0.0001), ratio, extended
     - 5.99
     - 1.99
     - 90
     - 282
     - 40
     - 8
     - 1.07
     - 3.72
     - transition, hypercube, a = -1.68, 0.0382 ns, 495 fF, -31 °C

19 of the 104 halves meet the bound. The median of the halves' worst errors is 2.05 times the bound, and the largest is 18.0 times it, on mux2i_1 with A1 rising and S falling and S later. Every half that passes belongs to a 'both' arc. They are nine of nor4_1's twelve falling halves, four halves each of a22oi_4 and o211ai_1, and one each of nand3_2 and mux2i_1. No cell has every half within the bound, so every cell with MIS is left out of the early and late libraries, and signoff/pending lists each with its worst error. In 48 halves the worst point is a directed point at a slew and load corner, and in the others a hypercube point. In 51 of the halves the worse of the two cross-validation scores after refinement lies below the worst test error.

Of the 208 models, polynomial ridge was chosen for 167 and gradient boosting for 41. The targets chosen were the ratio for 97, the scaled difference for 85 and the difference for 26, and 162 of the 167 ridge models use the extended features. Refinement added 200 points to every pair, 10,400 in all. Cross-validation scores after refinement include the refinement points, which sit where the models were worst, so a score can rise.

The report gives, for each half, the predicted ratio d̂_MIS / d_SIS at g = 0 at the four slew and load corners at 27 °C, in every side state, wherever d_SIS is at least 10 ps. Those of the halves in CI's sample, in their first side state, are these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - L
     - Side state
     - 0.01 ns, first load
     - 0.01 ns, last load
     - 1.5 ns, first load
     - 1.5 ns, last load
   * - a22oi_4
     - A1 rise A2 rise
     - A2
     - B1=0,B2=0
     - 1.101
     - 1.020
     - 1.901
     - 1.164
   * - a22oi_4
     - A1 rise A2 rise
     - A1
     - B1=0,B2=0
     - 1.135
     - 0.992
     - 2.208
     - 1.186
   * - a22oi_4
     - A1 fall A2 fall
     - A2
     - B1=0,B2=0
     - 0.652
     - 0.638
     - 0.559
     - 0.741
   * - a22oi_4
     - A1 fall A2 fall
     - A1
     - B1=0,B2=0
     - 0.723
     - 0.726
     - 0.698
     - 0.719
   * - nand2_8
     - A rise B rise
     - B
     - none
     - 1.118
     - 1.011
     - d_SIS below 10 ps
     - 1.117
   * - nand2_8
     - A rise B rise
     - A
     - none
     - 1.080
     - 1.023
     - d_SIS below 10 ps
     - 1.142
   * - nand2_8
     - A fall B fall
     - B
     - none
     - 0.559
     - 0.546
     - 0.483
     - 0.736
   * - nand2_8
     - A fall B fall
     - A
     - none
     - 0.747
     - 0.518
     - 0.580
     - 0.711

Method probes of the fit
~~~~~~~~~~~~~~~~~~~~~~~~

Each column is ``jetty-effort fit --refine 0 --pairs nand2_8,a22oi_4:A1:A2,nand3_2:A:B`` on the full measurement, with the fit's code of that column, before commit b82bf39. The runs are not kept. The figure is the worst of the half's delay and transition errors over its test points. The first column has the extended features as a candidate. The second adds the clipping of features to the training range, and the third adds the edge points, as built. The last column has the first column's code with the hypercube's slew, load and temperature spaced like Chebyshev nodes, (1 - cos(π v)) / 2 for v in [0, 1], measured afresh. That spacing moved as many halves up as down, and it was not kept.

.. list-table::
   :header-rows: 1

   * - Half
     - Extended features
     - And clipping
     - And edge points
     - Chebyshev spacing
   * - nand2_8 A rise B rise, L = B
     - 46.70
     - 46.70
     - 6.98
     - 60.62
   * - nand2_8 A rise B rise, L = A
     - 5.07
     - 4.28
     - 4.75
     - 4.12
   * - nand2_8 A fall B fall, L = B
     - 13.18
     - 6.82
     - 6.65
     - 5.34
   * - nand2_8 A fall B fall, L = A
     - 5.14
     - 3.97
     - 3.10
     - 4.73
   * - a22oi_4 A1 rise A2 rise, L = A2
     - 2.10
     - 1.86
     - 1.54
     - 2.45
   * - a22oi_4 A1 rise A2 rise, L = A1
     - 2.31
     - 2.31
     - 1.48
     - 2.71
   * - a22oi_4 A1 fall A2 fall, L = A2
     - 3.66
     - 3.53
     - 3.21
     - 4.28
   * - a22oi_4 A1 fall A2 fall, L = A1
     - 3.76
     - 3.56
     - 2.96
     - 3.84
   * - nand3_2 A rise B rise, L = B
     - 4.86
     - 4.86
     - 4.69
     - 4.37
   * - nand3_2 A rise B rise, L = A
     - 5.04
     - 5.04
     - 1.33
     - 2.30
   * - nand3_2 A fall B fall, L = B
     - 6.62
     - 5.88
     - 4.88
     - 4.87
   * - nand3_2 A fall B fall, L = A
     - 9.04
     - 9.04
     - 4.24
     - 3.72

Learning curve
~~~~~~~~~~~~~~

Run: ``.venv/bin/python scripts/learning_curve.py --counts 50,100,150,200,400 --pairs nand2_8,a22oi_4:A1:A2 --refine 200 --jobs 3`` at commit b82bf39, in a build folder with the full measurement's tables and a copy of its cache. Each count draws its own hypercube with seed 7, adds the same directed and edge points, fits with 200 refinement points a pair as ``fit`` does, and judges the halves on their own test files. The worst error is the largest of a count's halves, each half's being the worse of its delay and transition errors.

.. list-table::
   :header-rows: 1

   * - Points per pair
     - Halves that pass
     - Worst error
     - Worst half
     - Median of the halves' worst
     - Minutes
   * - 50
     - 0 of 8
     - 5.16
     - nand2_8 A_fall_B_fall L = A
     - 2.52
     - 8.5
   * - 100
     - 0 of 8
     - 6.62
     - nand2_8 A_fall_B_fall L = A
     - 2.75
     - 9.9
   * - 150
     - 2 of 8
     - 4.37
     - a22oi_4 A1_fall_A2_fall L = A1
     - 2.64
     - 9.5
   * - 200
     - 0 of 8
     - 16.62
     - nand2_8 A_rise_B_rise L = A
     - 3.40
     - 9.8
   * - 400
     - 1 of 8
     - 10.12
     - nand2_8 A_fall_B_fall L = B
     - 2.81
     - 7.5

The worst error does not fall with the count. It is set by one point of one half and moves between 4.4 and 16.6 times the bound, while the median of the halves stays between 2.5 and 3.4. 150 points a pair gave the lowest worst error and the most halves within the bound, 2 of 8, so CI keeps 150 points a pair. 400 points did no better, and on two cores they would add about 5 minutes of simulation and as much of fitting. CI's sample shrank by pairs instead, to nand2_8 and a22oi_4 (A1, A2). A fit of the 18 pairs that the measurement issue put in CI, ``jetty-effort fit --refine 0 --jobs 2`` on the build of ``.ci/run`` at commit d9fd7b4, with an earlier form of the fit that had no extended features, clipping or edge points, took 9.0 minutes on two cores, and all 36 of its halves missed. With refinement it would take about twice as long, beside the sample's 15.8 minutes. At 150 points, nand2_8 A and B rising with A later, and a22oi_4 A1 and A2 rising with A2 later, meet the bound. The other six halves miss, by up to 4.23 times on nand2_8 and 4.37 times on a22oi_4.

Lead-flip fault
~~~~~~~~~~~~~~~

Run: ``.venv/bin/python scripts/lead_flip_margin.py`` on the fit above. It predicts the test points of a22oi_4 (A1, A2) with each half's own model and with the other half's, which is what tests/faults/lead_flip.patch makes ``fit --judge`` do.

.. list-table::
   :header-rows: 1

   * - Pair
     - L
     - Test points
     - Own model
     - Other half's model
   * - A1 rise A2 rise
     - A2
     - directed
     - 1.35
     - 2.30
   * - A1 rise A2 rise
     - A2
     - hypercube
     - 1.32
     - 3.24
   * - A1 rise A2 rise
     - A1
     - directed
     - 1.29
     - 2.08
   * - A1 rise A2 rise
     - A1
     - hypercube
     - 1.25
     - 3.04
   * - A1 fall A2 fall
     - A2
     - directed
     - 3.57
     - 5.58
   * - A1 fall A2 fall
     - A2
     - hypercube
     - 3.06
     - 4.59
   * - A1 fall A2 fall
     - A1
     - directed
     - 1.88
     - 6.31
   * - A1 fall A2 fall
     - A1
     - hypercube
     - 1.59
     - 6.15

The other half's model raises the worst error of every half's test points. On the directed points it goes from 1.29 and 1.35 to 2.08 and 2.30 times the bound on the rising pair, and from 1.88 and 3.57 to 6.31 and 5.58 times it on the falling pair. The falling pair thus separates the fault by a factor of 1.6 to 3.4, as the design review expected. Every half already misses its own bound, however, so ``fit --judge`` fails on a clean copy too, and signoff's faults check cannot tell the fault from a clean build. This is a finding and not a catch, and signoff/pending lists it.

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

Side states at the first review's points
----------------------------------------

Run: ``.venv/bin/python scripts/review_cases.py``, which ran the single-input bench of Method at 27 °C in every side state of the pin and wrote tests/cases/review_side_states.toml for the early and late libraries that follow. The review's figures come from its own decks, so only their order is expected to agree.

.. list-table::
   :header-rows: 1

   * - Point
     - Side state
     - Fall delay (ps)
     - Fall transition (ps)
     - Rise delay (ps)
     - Review's fall delay (ps)
     - Mark
   * - o211ai_1 C1 at 0.1 ns and 6.09 fF
     - A1=0, A2=1, B1=1
     - 111.29
     - 98.60
     - 121.64
     -
     -
   * - o211ai_1 C1 at 0.1 ns and 6.09 fF
     - A1=1, A2=0, B1=1
     - 124.38
     - 106.69
     - 122.08
     - 106.3
     - slowest
   * - o211ai_1 C1 at 0.1 ns and 6.09 fF
     - A1=1, A2=1, B1=1
     - 101.44
     - 83.90
     - 121.33
     - 86.9
     - fastest
   * - nand2_8 A at 1.5 ns and 0.5 fF
     - B=1
     - -14.31
     - 141.20
     - 267.21
     - -53.2
     - slowest and fastest

On o211ai_1 C1 the review's slowest and fastest states are ours, and the ratio of the two, 1.226, is the review's 1.223, but both our delays are about 17 % longer. nand2_8 A's falling delay is negative as the review found, at -14.3 ps and not -53.2 ps. The point lies on the kit's grid, and ``measure``'s table gives the same figures there. The review's second round puts the zero of this delay at 2.9 fF and 10 ps at 4.6 fF, and a straight line through those reaches -14.1 ps at 0.5 fF. Where the difference from the review's first figures comes from was not looked into.
