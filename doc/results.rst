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

CI's library of all eight cells at 27 °C with its MIS sample thus fits within the 60 minutes, by 13.6 minutes on an idle machine, and the sample did not need to shrink.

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
