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

Conditional groups
~~~~~~~~~~~~~~~~~~

Run: ``jetty-effort write --liberty out/lib --build build`` at commit 5c8d24f on the full measurement of section MIS models (eight cells at -40, 27, 100 and 125 °C), which writes a conditional group beside the default group of every unate pin with more than one side state, then ``signoff run signoff/jetty.toml --only reference``, and ``signoff run signoff/ci.toml --only arcs,liberty,logic`` on the 27 °C library.

.. list-table::
   :header-rows: 1

   * - Corner
     - Entries
     - Median error against the kit (%)
     - Furthest cell
   * - 27 °C
     - 30420
     - 9.02
     - a22oi_4, 14.9 %
   * - 100 °C
     - 30264
     - 8.78
     - a22oi_4, 14.6 %

signoff compares every group, default and conditional, with the kit's single arc of the pin, so the median rises from the 7.76 % and 7.26 % of the default groups alone, and both corners stay inside the 10 % gate. The arcs check passed on all 419 items of the 27 °C library, liberty on 28 and logic on 8.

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

Run: ``jetty-effort fit --refine 200 --seed 7 --jobs 8`` at commit e94af74 under ``taskset -c 0-7`` on an otherwise idle machine, on the full measurement. That measurement was ``jetty-effort measure --cells nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8 --temps -40,27,125 --samples 400 --seed 7 --effort-cells nand3_2,nor4_1 --jobs 6`` under ``taskset -c 2-7`` with the code of commit 7ac31bd, to which measure adds 100 °C. Each pair thus has edge points at a = ±0.02, ±0.15, ±0.6, ±1.8 and ±2 at -40, 27, 100 and 125 °C, 160 a pair, and every point records the times that the transitions' causal region needs. The measurement held 30,144 MIS points in 1254 decks. It took 60.0 min and 347 core-minutes in all, of which the MIS sample took 40.5 min, while CI runs used cores 0 and 1. The second and third test files of nand2_8 and a22oi_4 (A1, A2) came from ``.venv/bin/python scripts/second_test.py --pairs nand2_8,a22oi_4:A1:A2 --seed 8 --samples 400`` and the same with ``--part third --seed 9`` at commit e8518b9, 80 points each. The fit started from a cache with no refinement point in it, so it simulated all 10,400 refinement points itself. The tables are printed by ``.venv/bin/python scripts/fit_summary.py`` from build/fit/report.json.

An error is the worst test point's, as a share of the bound of the larger of 5 % and 2 ps, so 1 is the limit. A half passes when its hypercube and directed test points, its second and third test files where it has them, and its held-out cases are all within the bound. 90 of the 104 halves pass, against 83 for the previous full fit at commit a58e93b, whose edge points stopped at ±1.8 and which had no transition region.

.. list-table::
   :header-rows: 1

   * - Cell
     - Halves that pass
     - Worst error
     - Worst half
   * - nand3_2
     - 12 of 12
     - 0.99
     - A rise C rise, L = C
   * - nor4_1
     - 24 of 24
     - 0.60
     - C rise D rise, L = D
   * - a22oi_4
     - 21 of 24
     - 1.21
     - A1 rise B1 rise, L = B1
   * - o211ai_1
     - 19 of 24
     - 3.90
     - A2 fall B1 fall, L = A2
   * - mux2i_1
     - 11 of 16
     - 22.32
     - A1 rise S fall, L = S
   * - nand2_8
     - 3 of 4
     - 1.50
     - A fall B fall, L = A

nand3_2 and nor4_1 pass every half. Ten of the fourteen misses are worst on a transition. o211ai_1's five misses are all transitions of the 'either' pairs of A1 or A2 with B1 or C1, at points outside the transitions' causal region, the worst 3.90 times the bound at A2 and B1 falling with A2 later, a = -0.002, 0.061 ns, 9.41 fF and -33.5 °C, where the simulation gives 124.3 ps and the model 100.1 ps. mux2i_1's misses are those of Shoulders below. nand2_8 misses only on the seed-8 file of A and B falling with A later, by 1.50 times the bound at a = -0.80, 0.417 ns, 154.9 fF and -28.1 °C (231.0 ps simulated against 213.7 ps), and a22oi_4 by 1.03 to 1.21 on three halves of its other pairs.

Choices
~~~~~~~

Every 'either' half, 52 of them, uses the causal region for its delay model and the transitions' region for its transition model. Their training files hold 1184 points in the transitions' region, and their test files 107. The 52 'both' halves have no point in either region.

The Gaussian process was chosen for 101 delay models and 99 transition models. Polynomial ridge gave the other three delay models, at degree 2 with alpha 1e-6 and degree 4 with alpha 0.01, and five transition models, at degrees 2 to 4 and alphas from 1e-6 to 10. Boosting was never chosen. The causal features were chosen for 84 delay models and 89 transition models, the plain features for 17 and 10, and the extended features of ridge for 3 and 5. The scaled difference was the target of 74 delay models, the ratio of 19 and the difference of 11. For transitions the figures are 46, 50 and 8.

Fit time
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Core-minutes
   * - the first build's fit, polynomial ridge and boosting, at commit b82bf39 on the measurement of commit 0e612f8
     - 43.6 min on 5 cores
     - 205
   * - the fit with the Gaussian process at commit 263424a, with 8 workers on 8 cores shared with other runs for part of it
     - 176.6 min
     - 909
   * - the fit above, at commit a58e93b, with 6 workers on cores 2 to 7, which a test run shared for 29 min, while CI and the learning curve used cores 0 and 1
     - 107.3 min
     - 596
   * - the fit of this section, at commit e94af74 with leave-one-out selection, with 8 workers on 8 cores of an otherwise idle machine
     - 35.8 min
     - 265

Core-minutes are the command's user and system time from ``/usr/bin/time -v``. With leave-one-out selection the full fit ends within its 45 minutes on 8 cores by 9.2 minutes. By its progress lines, read while it ran, the first selection took about 9 minutes, the four refinement rounds with their 10,400 simulated points about 20, and the last selection about 7.

Seeds
~~~~~

The seed of refinement and cross-validation changes the models. Run: ``jetty-effort fit --refine 200 --seed 8 --jobs 6`` at commit e94af74 under ``taskset -c 2-7``, on a copy of the same measurement and test files, while CI ran on cores 0 and 1 for most of it. It took 53.8 min and 307 core-minutes with 6 workers, so it gives no figure for 8 idle cores. It passes 86 of the 104 halves, against 90 with seed 7.

.. list-table::
   :header-rows: 1

   * - Cell
     - Halves that pass
     - Worst error
     - Worst half
   * - nand3_2
     - 10 of 12
     - 1.04
     - A rise C rise, L = C
   * - nor4_1
     - 24 of 24
     - 0.69
     - A rise B rise, L = A
   * - a22oi_4
     - 20 of 24
     - 1.74
     - B1 fall B2 fall, L = B2
   * - o211ai_1
     - 19 of 24
     - 4.14
     - A2 fall B1 fall, L = A2
   * - mux2i_1
     - 11 of 16
     - 11.20
     - A1 rise S fall, L = S
   * - nand2_8
     - 2 of 4
     - 1.17
     - A fall B fall, L = B

Eight halves pass with one seed and miss with the other, each by less than 1.35 times the bound. The table is ``.venv/bin/python scripts/fit_summary.py`` with ``--against`` on the two reports, and each figure is the half's worst error over its test files and cases.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - L
     - Seed 7
     - Seed 8
   * - nand3_2
     - A fall B fall
     - B
     - pass 0.59
     - MISS 1.01
   * - nand3_2
     - A rise C rise
     - C
     - pass 0.99
     - MISS 1.04
   * - a22oi_4
     - A1 rise B1 rise
     - B1
     - MISS 1.21
     - pass 0.51
   * - a22oi_4
     - A2 rise B1 rise
     - B1
     - pass 0.97
     - MISS 1.09
   * - a22oi_4
     - B1 fall B2 fall
     - B1
     - pass 0.72
     - MISS 1.18
   * - mux2i_1
     - A0 rise S rise
     - A0
     - MISS 1.29
     - pass 0.90
   * - mux2i_1
     - A1 fall S fall
     - A1
     - pass 0.41
     - MISS 1.32
   * - nand2_8
     - A fall B fall
     - B
     - pass 0.84
     - MISS 1.17

nor4_1 passes every half with both seeds, and nand3_2 only with seed 7. o211ai_1 misses the same five halves with both seeds, and mux2i_1 the same four halves with S later, with a fifth that differs. Every held-out case passes with both.

Held-out cases and the further test files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/mis_held_out.toml holds the three points of nand2_8 A and B rising, B later, where probes' models missed, the point of the design review's case 30, and the points of its cases 41 and 42. ``.venv/bin/python scripts/held_out_cases.py`` simulated them at commit 7ac31bd. tests/test_mis_simulations.py ``test_held_out_cases_simulate_again`` repeats each figure within 0.05 ps, and ``test_fourth_round_figures_simulate_again`` repeats, to 0.1 ps, the review's figures at the other skews of cases 41 and 42.

.. list-table::
   :header-rows: 1

   * - Case
     - Point
     - Simulated
     - Earlier figure
     - Delay error
     - Transition error
   * - transition_cold
     - a = +0.1217, 640.2 ps, 3.897 fF, -38.47 °C
     - transition 69.02 ps
     - 69.02 ps
     - 0.03
     - 0.95
   * - delay_hot
     - a = +1.9500, 1209.9 ps, 8.667 fF, 115.34 °C
     - delay 66.88 ps
     - 66.87 ps
     - 0.22
     - 0.22
   * - delay_warm
     - a = +1.9969, 931.7 ps, 3.477 fF, 98.01 °C
     - delay 50.73 ps
     - 50.72 ps
     - 0.09
     - 0.12
   * - causal_region, nand2_8 A and B falling, B later
     - a = +1.90, 1.21 ns, 11.2 fF, 115 °C
     - delay 199.89 ps, equal to the single-input delay
     - 199.65 ps
     - 0.00
     - 0.00
   * - transition_region, o211ai_1 A1 and B1 falling with A2 = 0 and C1 = 1, B1 later
     - a = +1.90, 1.21 ns, 3.9 fF, 115 °C
     - transition 309.00 ps and delay 446.49 ps, each equal to A1's single-input figure
     - 309.0 ps, predicted 196.0 ps by the previous full fit
     - 0.00
     - 0.00
   * - edge_end, nand2_8 A and B falling, A later
     - a = -1.99, 0.257 ns, 400.7 fF, 7.8 °C
     - transition 465.70 ps
     - 465.7 ps, predicted 508.2 ps by the previous full fit
     - 0.01
     - 0.33

Every case passes. The review gives causal_region's slew, load and temperature to three digits, and at the rounded values the bench gives 199.89 ps for both delays where the review gives 199.65 ps. transition_region lies in the transitions' causal region of its half, whose model predicts t_SIS there, and edge_end lies between the edge points at a = -1.8 and -2.

The seed-8 files of nand2_8 and a22oi_4 (A1, A2) led to the edge points at ±2, so they are design files now. The seed-9 files were drawn once the models of this section were fixed and were read by this fit alone. Worst errors over each file:

.. list-table::
   :header-rows: 1

   * - Pair
     - L
     - Seed 7
     - Seed 8
     - Seed 9
   * - a22oi_4 A1 rise A2 rise
     - A2
     - 0.31
     - 0.26
     - 0.29
   * - a22oi_4 A1 rise A2 rise
     - A1
     - 0.23
     - 0.25
     - 0.28
   * - a22oi_4 A1 fall A2 fall
     - A2
     - 0.73
     - 0.39
     - 0.43
   * - a22oi_4 A1 fall A2 fall
     - A1
     - 0.47
     - 0.29
     - 0.28
   * - nand2_8 A rise B rise
     - B
     - 0.34
     - 0.27
     - 0.57
   * - nand2_8 A rise B rise
     - A
     - 0.46
     - 0.19
     - 0.19
   * - nand2_8 A fall B fall
     - B
     - 0.84
     - 0.43
     - 0.40
   * - nand2_8 A fall B fall
     - A
     - 0.84
     - 1.50
     - 0.61

On the seed-9 files every half of both pairs passes, the worst at 0.61 of the bound. nand2_8 A and B falling with A later misses on its seed-8 file, as in the previous full fit, though now at a = -0.80 and by 1.50 where it missed at a = -1.99 by 1.83 before.

Every half
~~~~~~~~~~

The training count is the hypercube's four fifths, the edge points and the refinement points of the half. Test counts the hypercube's test fifth and Directed the directed points.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - L
     - Delay model
     - Transition model
     - CV before
     - CV after
     - Training
     - Test
     - Directed
     - Delay error
     - Transition error
     - Second file
     - Third file
     - Worst point
   * - nand3_2
     - A rise B rise
     - B
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.59
     - 0.26
     - 365
     - 40
     - 8
     - 0.12
     - 0.35
     - 
     - 
     - transition, hypercube, a = 0.367, 0.262 ns, 0.596 fF, -38 °C, C=1
   * - nand3_2
     - A rise B rise
     - A
     - gp, plain, difference
     - gp, causal, ratio
     - 0.83
     - 0.21
     - 315
     - 40
     - 8
     - 0.39
     - 0.59
     - 
     - 
     - transition, hypercube, a = -0.014, 0.0671 ns, 1.18 fF, 80 °C, C=1
   * - nand3_2
     - A fall B fall
     - B
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.63
     - 0.25
     - 260
     - 40
     - 8
     - 0.59
     - 0.38
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.37 fF, 109 °C, C=1
   * - nand3_2
     - A fall B fall
     - A
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.40
     - 0.52
     - 420
     - 40
     - 8
     - 0.11
     - 0.96
     - 
     - 
     - transition, hypercube, a = -1.92, 0.0267 ns, 6.28 fF, 14 °C, C=1
   * - nand3_2
     - A rise C rise
     - C
     - gp, plain, difference
     - gp, causal, scaled
     - 1.05
     - 0.32
     - 375
     - 40
     - 8
     - 0.99
     - 0.52
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.37 fF, 109 °C, B=1
   * - nand3_2
     - A rise C rise
     - A
     - gp, plain, scaled
     - gp, causal, scaled
     - 0.90
     - 0.20
     - 305
     - 40
     - 8
     - 0.24
     - 0.22
     - 
     - 
     - delay, hypercube, a = -6.94e-06, 0.107 ns, 7.38 fF, 105 °C, B=1
   * - nand3_2
     - A fall C fall
     - C
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.60
     - 0.23
     - 280
     - 40
     - 8
     - 0.27
     - 0.24
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.37 fF, 109 °C, B=1
   * - nand3_2
     - A fall C fall
     - A
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.03
     - 0.28
     - 400
     - 40
     - 8
     - 0.11
     - 0.71
     - 
     - 
     - transition, hypercube, a = -1.04, 1.19 ns, 1.29 fF, 65 °C, B=1
   * - nand3_2
     - B rise C rise
     - C
     - gp, plain, difference
     - gp, causal, scaled
     - 0.45
     - 0.13
     - 385
     - 40
     - 8
     - 0.73
     - 0.17
     - 
     - 
     - delay, hypercube, a = 1.94, 0.0959 ns, 2.03 fF, -37 °C, A=1
   * - nand3_2
     - B rise C rise
     - B
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.38
     - 0.14
     - 295
     - 40
     - 8
     - 0.10
     - 0.11
     - 
     - 
     - transition, hypercube, a = -0.1, 0.128 ns, 6.82 fF, 4 °C, A=1
   * - nand3_2
     - B fall C fall
     - C
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.74
     - 0.19
     - 270
     - 40
     - 8
     - 0.32
     - 0.28
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.37 fF, 109 °C, A=1
   * - nand3_2
     - B fall C fall
     - B
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.91
     - 0.27
     - 410
     - 40
     - 8
     - 0.37
     - 0.21
     - 
     - 
     - delay, hypercube, a = -1.04, 1.19 ns, 1.29 fF, 65 °C, A=1
   * - nor4_1
     - A rise B rise
     - B
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.60
     - 0.14
     - 380
     - 40
     - 8
     - 0.41
     - 0.26
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, C=0,D=0
   * - nor4_1
     - A rise B rise
     - A
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.38
     - 0.16
     - 300
     - 40
     - 8
     - 0.15
     - 0.33
     - 
     - 
     - transition, hypercube, a = -1.68, 0.0382 ns, 25.5 fF, -31 °C, C=0,D=0
   * - nor4_1
     - A fall B fall
     - B
     - gp, causal, ratio
     - gp, causal, difference
     - 0.19
     - 0.11
     - 270
     - 40
     - 8
     - 0.10
     - 0.33
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, C=0,D=0
   * - nor4_1
     - A fall B fall
     - A
     - gp, plain, difference
     - gp, plain, ratio
     - 0.26
     - 0.18
     - 410
     - 40
     - 8
     - 0.07
     - 0.14
     - 
     - 
     - transition, hypercube, a = -0.614, 0.987 ns, 4.28 fF, 61 °C, C=0,D=0
   * - nor4_1
     - A rise C rise
     - C
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.82
     - 0.25
     - 420
     - 40
     - 8
     - 0.24
     - 0.28
     - 
     - 
     - transition, hypercube, a = 0.586, 0.309 ns, 20.5 fF, 4 °C, B=0,D=0
   * - nor4_1
     - A rise C rise
     - A
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.41
     - 0.16
     - 260
     - 40
     - 8
     - 0.33
     - 0.13
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, B=0,D=0
   * - nor4_1
     - A fall C fall
     - C
     - ridge (4, 0.01), extended, scaled
     - gp, causal, ratio
     - 0.32
     - 0.12
     - 310
     - 40
     - 8
     - 0.20
     - 0.15
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, B=0,D=0
   * - nor4_1
     - A fall C fall
     - A
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.44
     - 0.19
     - 370
     - 40
     - 8
     - 0.08
     - 0.13
     - 
     - 
     - transition, hypercube, a = -1.6, 0.681 ns, 1.23 fF, 29 °C, B=0,D=0
   * - nor4_1
     - A rise D rise
     - D
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.44
     - 0.23
     - 415
     - 40
     - 8
     - 0.28
     - 0.55
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, B=0,C=0
   * - nor4_1
     - A rise D rise
     - A
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.54
     - 0.38
     - 265
     - 40
     - 8
     - 0.36
     - 0.14
     - 
     - 
     - delay, hypercube, a = -1.43, 0.0926 ns, 1.6 fF, 21 °C, B=0,C=0
   * - nor4_1
     - A fall D fall
     - D
     - gp, plain, ratio
     - gp, causal, difference
     - 0.19
     - 0.19
     - 240
     - 40
     - 8
     - 0.37
     - 0.30
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, B=0,C=0
   * - nor4_1
     - A fall D fall
     - A
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.88
     - 0.27
     - 440
     - 40
     - 8
     - 0.15
     - 0.41
     - 
     - 
     - transition, hypercube, a = -0.614, 0.987 ns, 4.28 fF, 61 °C, B=0,C=0
   * - nor4_1
     - B rise C rise
     - C
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.63
     - 0.16
     - 400
     - 40
     - 8
     - 0.26
     - 0.16
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, A=0,D=0
   * - nor4_1
     - B rise C rise
     - B
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.50
     - 0.14
     - 280
     - 40
     - 8
     - 0.21
     - 0.13
     - 
     - 
     - delay, hypercube, a = -1.43, 0.0926 ns, 1.6 fF, 21 °C, A=0,D=0
   * - nor4_1
     - B fall C fall
     - C
     - gp, plain, ratio
     - gp, causal, scaled
     - 0.43
     - 0.13
     - 280
     - 40
     - 8
     - 0.20
     - 0.33
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, A=0,D=0
   * - nor4_1
     - B fall C fall
     - B
     - gp, plain, difference
     - gp, plain, difference
     - 0.45
     - 0.17
     - 400
     - 40
     - 8
     - 0.11
     - 0.12
     - 
     - 
     - transition, hypercube, a = -0.614, 0.987 ns, 4.28 fF, 61 °C, A=0,D=0
   * - nor4_1
     - B rise D rise
     - D
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.54
     - 0.21
     - 395
     - 40
     - 8
     - 0.35
     - 0.40
     - 
     - 
     - transition, hypercube, a = 1.78, 0.0218 ns, 8.59 fF, 59 °C, A=0,C=0
   * - nor4_1
     - B rise D rise
     - B
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.48
     - 0.13
     - 285
     - 40
     - 8
     - 0.45
     - 0.09
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A=0,C=0
   * - nor4_1
     - B fall D fall
     - D
     - gp, causal, ratio
     - gp, causal, difference
     - 0.24
     - 0.14
     - 265
     - 40
     - 8
     - 0.34
     - 0.33
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, A=0,C=0
   * - nor4_1
     - B fall D fall
     - B
     - gp, causal, ratio
     - gp, causal, ratio
     - 0.72
     - 0.29
     - 415
     - 40
     - 8
     - 0.13
     - 0.16
     - 
     - 
     - transition, hypercube, a = -0.0394, 0.328 ns, 13 fF, 33 °C, A=0,C=0
   * - nor4_1
     - C rise D rise
     - D
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.87
     - 0.15
     - 390
     - 40
     - 8
     - 0.28
     - 0.60
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, A=0,B=0
   * - nor4_1
     - C rise D rise
     - C
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.84
     - 0.13
     - 290
     - 40
     - 8
     - 0.20
     - 0.12
     - 
     - 
     - delay, hypercube, a = -1.68, 0.0382 ns, 25.5 fF, -31 °C, A=0,B=0
   * - nor4_1
     - C fall D fall
     - D
     - gp, causal, scaled
     - gp, causal, difference
     - 0.44
     - 0.21
     - 320
     - 40
     - 8
     - 0.10
     - 0.34
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 0.998 fF, 109 °C, A=0,B=0
   * - nor4_1
     - C fall D fall
     - C
     - gp, causal, ratio
     - gp, causal, ratio
     - 0.35
     - 0.11
     - 360
     - 40
     - 8
     - 0.18
     - 0.11
     - 
     - 
     - delay, hypercube, a = -1.04, 1.19 ns, 0.959 fF, 65 °C, A=0,B=0
   * - a22oi_4
     - A1 rise A2 rise
     - A2
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.69
     - 0.20
     - 370
     - 40
     - 24
     - 0.18
     - 0.31
     - 0.26
     - 0.29
     - transition, hypercube, a = 1.1, 0.0452 ns, 4.84 fF, -37 °C, B1=0,B2=0
   * - a22oi_4
     - A1 rise A2 rise
     - A1
     - gp, plain, difference
     - gp, causal, ratio
     - 0.53
     - 0.16
     - 310
     - 40
     - 24
     - 0.23
     - 0.19
     - 0.25
     - 0.28
     - delay, hypercube, a = -0.0204, 0.46 ns, 228 fF, 64 °C, B1=0,B2=0
   * - a22oi_4
     - A1 fall A2 fall
     - A2
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.83
     - 0.57
     - 275
     - 40
     - 24
     - 0.38
     - 0.73
     - 0.39
     - 0.43
     - transition, hypercube, a = 1.94, 0.0959 ns, 2.09 fF, -37 °C, B1=1,B2=0
   * - a22oi_4
     - A1 fall A2 fall
     - A1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.20
     - 0.49
     - 405
     - 40
     - 24
     - 0.28
     - 0.47
     - 0.29
     - 0.28
     - transition, hypercube, a = -1.43, 0.0926 ns, 2.82 fF, 21 °C, B1=1,B2=0
   * - a22oi_4
     - A1 rise B1 rise
     - B1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.16
     - 0.51
     - 410
     - 40
     - 8
     - 0.27
     - 1.21
     - 
     - 
     - transition, hypercube, a = 1.95, 0.0154 ns, 1.76 fF, 97 °C, A2=1,B2=1
   * - a22oi_4
     - A1 rise B1 rise
     - A1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.31
     - 0.19
     - 270
     - 40
     - 8
     - 0.16
     - 0.18
     - 
     - 
     - transition, hypercube, a = -0.00178, 0.0607 ns, 21.1 fF, -33 °C, A2=1,B2=1
   * - a22oi_4
     - A1 fall B1 fall
     - B1
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.34
     - 0.30
     - 260
     - 40
     - 8
     - 0.22
     - 0.32
     - 
     - 
     - transition, hypercube, a = 0.519, 1.07 ns, 2.91 fF, 89 °C, A2=1,B2=1
   * - a22oi_4
     - A1 fall B1 fall
     - A1
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.92
     - 0.38
     - 420
     - 40
     - 8
     - 0.11
     - 0.34
     - 
     - 
     - transition, hypercube, a = -1.43, 0.0926 ns, 2.82 fF, 21 °C, A2=1,B2=1
   * - a22oi_4
     - A1 rise B2 rise
     - B2
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.69
     - 0.41
     - 400
     - 40
     - 8
     - 1.05
     - 0.47
     - 
     - 
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A2=1,B1=1
   * - a22oi_4
     - A1 rise B2 rise
     - A1
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.13
     - 0.31
     - 280
     - 40
     - 8
     - 0.41
     - 0.37
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A2=1,B1=1
   * - a22oi_4
     - A1 fall B2 fall
     - B2
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.30
     - 0.18
     - 265
     - 40
     - 8
     - 0.12
     - 0.36
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 1.4 fF, 109 °C, A2=1,B1=1
   * - a22oi_4
     - A1 fall B2 fall
     - A1
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.74
     - 0.16
     - 415
     - 40
     - 8
     - 0.07
     - 0.24
     - 
     - 
     - transition, hypercube, a = -1.04, 1.19 ns, 1.32 fF, 65 °C, A2=1,B1=1
   * - a22oi_4
     - A2 rise B1 rise
     - B1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.44
     - 0.39
     - 340
     - 40
     - 8
     - 0.29
     - 0.97
     - 
     - 
     - transition, hypercube, a = 1.95, 0.0154 ns, 1.76 fF, 97 °C, A1=1,B2=1
   * - a22oi_4
     - A2 rise B1 rise
     - A2
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.82
     - 0.59
     - 340
     - 40
     - 8
     - 0.35
     - 0.31
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1,B2=1
   * - a22oi_4
     - A2 fall B1 fall
     - B1
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.30
     - 0.15
     - 285
     - 40
     - 8
     - 0.15
     - 0.30
     - 
     - 
     - transition, hypercube, a = 0.00492, 0.318 ns, 4.71 fF, 97 °C, A1=1,B2=1
   * - a22oi_4
     - A2 fall B1 fall
     - A2
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.75
     - 0.24
     - 395
     - 40
     - 8
     - 0.12
     - 0.17
     - 
     - 
     - transition, hypercube, a = -1.43, 0.0926 ns, 2.82 fF, 21 °C, A1=1,B2=1
   * - a22oi_4
     - A2 rise B2 rise
     - B2
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.05
     - 0.39
     - 375
     - 40
     - 8
     - 0.90
     - 0.62
     - 
     - 
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1,B1=1
   * - a22oi_4
     - A2 rise B2 rise
     - A2
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.32
     - 0.32
     - 305
     - 40
     - 8
     - 0.37
     - 0.22
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1,B1=1
   * - a22oi_4
     - A2 fall B2 fall
     - B2
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.24
     - 0.17
     - 270
     - 40
     - 8
     - 0.12
     - 0.39
     - 
     - 
     - transition, hypercube, a = 0.415, 1.37 ns, 1.4 fF, 109 °C, A1=1,B1=1
   * - a22oi_4
     - A2 fall B2 fall
     - A2
     - gp, causal, scaled
     - gp, plain, ratio
     - 0.47
     - 0.12
     - 410
     - 40
     - 8
     - 0.08
     - 0.26
     - 
     - 
     - transition, hypercube, a = -0.614, 0.987 ns, 12.1 fF, 61 °C, A1=1,B1=1
   * - a22oi_4
     - B1 rise B2 rise
     - B2
     - gp, plain, difference
     - gp, causal, ratio
     - 1.12
     - 0.51
     - 355
     - 40
     - 24
     - 0.45
     - 0.29
     - 
     - 
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,A2=0
   * - a22oi_4
     - B1 rise B2 rise
     - B1
     - gp, plain, difference
     - gp, causal, ratio
     - 0.61
     - 0.30
     - 325
     - 40
     - 24
     - 0.53
     - 0.36
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1,A2=0
   * - a22oi_4
     - B1 fall B2 fall
     - B2
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.85
     - 0.40
     - 300
     - 40
     - 24
     - 0.23
     - 1.03
     - 
     - 
     - transition, hypercube, a = 1.1, 0.0452 ns, 4.84 fF, -37 °C, A1=0,A2=0
   * - a22oi_4
     - B1 fall B2 fall
     - B1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.78
     - 0.67
     - 380
     - 40
     - 24
     - 0.16
     - 0.72
     - 
     - 
     - transition, directed, a = -0.05, 1.5 ns, 0.5 fF, 27 °C, A1=0,A2=0
   * - o211ai_1
     - A1 rise A2 rise
     - A2
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.54
     - 0.10
     - 370
     - 40
     - 8
     - 0.09
     - 0.16
     - 
     - 
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.557 fF, -7 °C, B1=1,C1=1
   * - o211ai_1
     - A1 rise A2 rise
     - A1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 0.49
     - 0.13
     - 310
     - 40
     - 8
     - 0.13
     - 0.09
     - 
     - 
     - delay, hypercube, a = -1.68, 0.0382 ns, 48.6 fF, -31 °C, B1=1,C1=1
   * - o211ai_1
     - A1 fall A2 fall
     - A2
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.17
     - 0.06
     - 275
     - 40
     - 8
     - 0.07
     - 0.26
     - 
     - 
     - transition, hypercube, a = 0.0498, 0.648 ns, 1.45 fF, 7 °C, B1=1,C1=1
   * - o211ai_1
     - A1 fall A2 fall
     - A1
     - gp, causal, ratio
     - gp, plain, difference
     - 0.25
     - 0.07
     - 405
     - 40
     - 8
     - 0.10
     - 0.08
     - 
     - 
     - delay, hypercube, a = -1.92, 0.0267 ns, 3.78 fF, 14 °C, B1=1,C1=1
   * - o211ai_1
     - A1 rise B1 rise
     - B1
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.29
     - 0.08
     - 295
     - 40
     - 8
     - 0.30
     - 0.13
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.12 fF, 109 °C, A2=0,C1=1
   * - o211ai_1
     - A1 rise B1 rise
     - A1
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.37
     - 0.11
     - 385
     - 40
     - 8
     - 0.13
     - 0.08
     - 
     - 
     - delay, hypercube, a = -1.04, 1.19 ns, 1.07 fF, 65 °C, A2=0,C1=1
   * - o211ai_1
     - A1 fall B1 fall
     - B1
     - gp, causal, scaled, causal region
     - ridge (4, 0.1), extended, ratio, causal region
     - 1.81
     - 1.81
     - 240
     - 40
     - 8
     - 0.22
     - 1.52
     - 
     - 
     - transition, hypercube, a = 1.8, 0.134 ns, 1.26 fF, 18 °C, A2=0,C1=1
   * - o211ai_1
     - A1 fall B1 fall
     - A1
     - gp, causal, scaled, causal region
     - ridge (2, 0.1), extended, ratio, causal region
     - 4.21
     - 3.80
     - 440
     - 40
     - 8
     - 0.33
     - 2.95
     - 
     - 
     - transition, hypercube, a = -0.584, 0.253 ns, 18.3 fF, 118 °C, A2=0,C1=1
   * - o211ai_1
     - A1 rise C1 rise
     - C1
     - gp, causal, scaled
     - gp, plain, scaled
     - 0.41
     - 0.12
     - 315
     - 40
     - 8
     - 0.07
     - 0.21
     - 
     - 
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.557 fF, -7 °C, A2=0,B1=1
   * - o211ai_1
     - A1 rise C1 rise
     - A1
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.68
     - 0.20
     - 365
     - 40
     - 8
     - 0.20
     - 0.13
     - 
     - 
     - delay, hypercube, a = -1.68, 0.0382 ns, 48.6 fF, -31 °C, A2=0,B1=1
   * - o211ai_1
     - A1 fall C1 fall
     - C1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.15
     - 1.15
     - 240
     - 40
     - 8
     - 0.20
     - 0.72
     - 
     - 
     - transition, hypercube, a = 1.1, 0.0452 ns, 2.96 fF, -37 °C, A2=0,B1=1
   * - o211ai_1
     - A1 fall C1 fall
     - A1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 4.44
     - 5.30
     - 440
     - 40
     - 8
     - 0.18
     - 3.48
     - 
     - 
     - transition, hypercube, a = -0.991, 0.12 ns, 6.79 fF, 44 °C, A2=0,B1=1
   * - o211ai_1
     - A2 rise B1 rise
     - B1
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.29
     - 0.11
     - 285
     - 40
     - 8
     - 0.40
     - 0.17
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.12 fF, 109 °C, A1=0,C1=1
   * - o211ai_1
     - A2 rise B1 rise
     - A2
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.46
     - 0.11
     - 395
     - 40
     - 8
     - 0.10
     - 0.12
     - 
     - 
     - transition, hypercube, a = -0.614, 0.987 ns, 6.09 fF, 61 °C, A1=0,C1=1
   * - o211ai_1
     - A2 fall B1 fall
     - B1
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.87
     - 1.87
     - 240
     - 40
     - 8
     - 0.29
     - 0.96
     - 
     - 
     - transition, hypercube, a = 0.0969, 0.398 ns, 50.8 fF, 12 °C, A1=0,C1=1
   * - o211ai_1
     - A2 fall B1 fall
     - A2
     - gp, causal, scaled, causal region
     - ridge (3, 0.01), extended, ratio, causal region
     - 3.20
     - 3.10
     - 440
     - 40
     - 8
     - 0.17
     - 3.90
     - 
     - 
     - transition, hypercube, a = -0.00178, 0.0607 ns, 9.41 fF, -33 °C, A1=0,C1=1
   * - o211ai_1
     - A2 rise C1 rise
     - C1
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.41
     - 0.18
     - 280
     - 40
     - 8
     - 0.47
     - 0.18
     - 
     - 
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0,B1=1
   * - o211ai_1
     - A2 rise C1 rise
     - A2
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.97
     - 0.19
     - 400
     - 40
     - 8
     - 0.27
     - 0.25
     - 
     - 
     - delay, hypercube, a = -1.68, 0.0382 ns, 48.6 fF, -31 °C, A1=0,B1=1
   * - o211ai_1
     - A2 fall C1 fall
     - C1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.31
     - 1.31
     - 240
     - 40
     - 8
     - 0.39
     - 0.60
     - 
     - 
     - transition, hypercube, a = 1.1, 0.0452 ns, 2.96 fF, -37 °C, A1=0,B1=1
   * - o211ai_1
     - A2 fall C1 fall
     - A2
     - gp, causal, scaled, causal region
     - ridge (2, 10), extended, ratio, causal region
     - 4.50
     - 4.25
     - 440
     - 40
     - 8
     - 0.19
     - 2.67
     - 
     - 
     - transition, hypercube, a = -0.658, 0.0138 ns, 0.61 fF, -1 °C, A1=0,B1=1
   * - o211ai_1
     - B1 rise C1 rise
     - C1
     - gp, plain, scaled
     - gp, causal, scaled
     - 0.58
     - 0.27
     - 360
     - 40
     - 24
     - 0.31
     - 0.20
     - 
     - 
     - delay, directed, a = 0.05, 1.5 ns, 0.5 fF, 27 °C, A1=1,A2=1
   * - o211ai_1
     - B1 rise C1 rise
     - B1
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.53
     - 0.17
     - 320
     - 40
     - 24
     - 0.27
     - 0.34
     - 
     - 
     - transition, hypercube, a = -0.614, 0.987 ns, 6.09 fF, 61 °C, A1=1,A2=0
   * - o211ai_1
     - B1 fall C1 fall
     - C1
     - gp, causal, scaled, causal region
     - gp, causal, ratio, causal region
     - 1.08
     - 0.35
     - 395
     - 40
     - 24
     - 0.16
     - 0.84
     - 
     - 
     - transition, hypercube, a = 1.95, 0.0154 ns, 1.34 fF, 97 °C, A1=1,A2=0
   * - o211ai_1
     - B1 fall C1 fall
     - B1
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.40
     - 0.36
     - 285
     - 40
     - 24
     - 0.25
     - 0.30
     - 
     - 
     - transition, hypercube, a = -1.92, 0.0267 ns, 3.78 fF, 14 °C, A1=1,A2=1
   * - mux2i_1
     - A0 rise S rise
     - S
     - gp, causal, scaled, causal region
     - gp, plain, ratio, causal region
     - 3.63
     - 3.12
     - 435
     - 40
     - 8
     - 2.78
     - 3.11
     - 
     - 
     - transition, hypercube, a = 1.95, 0.0154 ns, 1.32 fF, 97 °C, A1=1
   * - mux2i_1
     - A0 rise S rise
     - A0
     - gp, plain, difference, causal region
     - ridge (2, 1e-06), extended, ratio, causal region
     - 1.71
     - 1.51
     - 245
     - 40
     - 8
     - 1.29
     - 0.89
     - 
     - 
     - delay, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=1
   * - mux2i_1
     - A0 rise S fall
     - S
     - gp, plain, scaled
     - gp, plain, ratio
     - 0.55
     - 0.24
     - 420
     - 40
     - 8
     - 0.19
     - 0.21
     - 
     - 
     - transition, hypercube, a = 0.165, 0.0967 ns, 0.556 fF, -7 °C, A1=0
   * - mux2i_1
     - A0 rise S fall
     - A0
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.49
     - 0.18
     - 260
     - 40
     - 8
     - 0.24
     - 0.38
     - 
     - 
     - transition, directed, a = -0.25, 1.5 ns, 0.5 fF, 27 °C, A1=0
   * - mux2i_1
     - A0 fall S rise
     - S
     - ridge (2, 1e-06), extended, ratio, causal region
     - gp, causal, scaled, causal region
     - 15.11
     - 12.83
     - 440
     - 40
     - 8
     - 6.15
     - 4.49
     - 
     - 
     - delay, hypercube, a = 0.992, 0.173 ns, 1.21 fF, 34 °C, A1=0
   * - mux2i_1
     - A0 fall S rise
     - A0
     - gp, causal, ratio, causal region
     - gp, causal, ratio, causal region
     - 1.11
     - 1.11
     - 240
     - 40
     - 8
     - 0.12
     - 0.62
     - 
     - 
     - transition, hypercube, a = -0.37, 0.527 ns, 12 fF, 58 °C, A1=0
   * - mux2i_1
     - A0 fall S fall
     - S
     - gp, causal, ratio
     - gp, plain, scaled
     - 0.61
     - 0.16
     - 360
     - 40
     - 8
     - 0.44
     - 0.36
     - 
     - 
     - delay, hypercube, a = 0.415, 1.37 ns, 1.1 fF, 109 °C, A1=1
   * - mux2i_1
     - A0 fall S fall
     - A0
     - gp, causal, ratio
     - gp, causal, scaled
     - 0.28
     - 0.27
     - 320
     - 40
     - 8
     - 0.15
     - 0.18
     - 
     - 
     - transition, hypercube, a = -0.0477, 0.968 ns, 14 fF, 92 °C, A1=1
   * - mux2i_1
     - A1 rise S rise
     - S
     - gp, plain, scaled
     - gp, causal, scaled
     - 0.41
     - 0.16
     - 345
     - 40
     - 8
     - 0.26
     - 0.27
     - 
     - 
     - transition, hypercube, a = 0.00492, 0.318 ns, 2.82 fF, 97 °C, A0=0
   * - mux2i_1
     - A1 rise S rise
     - A1
     - gp, plain, difference
     - gp, plain, scaled
     - 0.53
     - 0.19
     - 335
     - 40
     - 8
     - 0.14
     - 0.34
     - 
     - 
     - transition, hypercube, a = -0.0204, 0.46 ns, 56.5 fF, 64 °C, A0=0
   * - mux2i_1
     - A1 rise S fall
     - S
     - gp, plain, difference, causal region
     - gp, causal, difference, causal region
     - 17.78
     - 15.61
     - 440
     - 40
     - 8
     - 22.32
     - 17.66
     - 
     - 
     - delay, hypercube, a = 0.519, 1.07 ns, 1.95 fF, 89 °C, A0=1
   * - mux2i_1
     - A1 rise S fall
     - A1
     - gp, causal, ratio, causal region
     - gp, causal, difference, causal region
     - 1.46
     - 1.46
     - 240
     - 40
     - 8
     - 0.12
     - 0.76
     - 
     - 
     - transition, hypercube, a = -0.014, 0.0671 ns, 0.984 fF, 80 °C, A0=1
   * - mux2i_1
     - A1 fall S rise
     - S
     - gp, causal, scaled
     - gp, causal, ratio
     - 0.35
     - 0.14
     - 355
     - 40
     - 8
     - 0.38
     - 0.29
     - 
     - 
     - delay, directed, a = 0.25, 1.5 ns, 0.5 fF, 27 °C, A0=1
   * - mux2i_1
     - A1 fall S rise
     - A1
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.50
     - 0.15
     - 325
     - 40
     - 8
     - 0.10
     - 0.07
     - 
     - 
     - delay, hypercube, a = -0.00024, 0.31 ns, 50.8 fF, 125 °C, A0=1
   * - mux2i_1
     - A1 fall S fall
     - S
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 2.03
     - 1.22
     - 325
     - 40
     - 8
     - 1.05
     - 1.86
     - 
     - 
     - transition, hypercube, a = 1.94, 0.0959 ns, 1.51 fF, -37 °C, A0=0
   * - mux2i_1
     - A1 fall S fall
     - A1
     - ridge (4, 0.01), extended, ratio, causal region
     - gp, causal, ratio, causal region
     - 1.76
     - 0.75
     - 355
     - 40
     - 8
     - 0.35
     - 0.41
     - 
     - 
     - transition, hypercube, a = -0.00222, 0.0797 ns, 0.613 fF, 22 °C, A0=0
   * - nand2_8
     - A rise B rise
     - B
     - gp, causal, scaled
     - gp, plain, ratio
     - 0.84
     - 0.38
     - 380
     - 40
     - 8
     - 0.17
     - 0.34
     - 0.27
     - 0.57
     - transition, hypercube, a = 0.0842, 0.216 ns, 56.8 fF, 63 °C
   * - nand2_8
     - A rise B rise
     - A
     - gp, causal, scaled
     - gp, causal, scaled
     - 0.79
     - 0.23
     - 300
     - 40
     - 8
     - 0.26
     - 0.46
     - 0.19
     - 0.19
     - transition, hypercube, a = -0.014, 0.0671 ns, 1.41 fF, 80 °C
   * - nand2_8
     - A fall B fall
     - B
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 0.46
     - 0.46
     - 240
     - 40
     - 8
     - 0.84
     - 0.57
     - 0.43
     - 0.40
     - delay, hypercube, a = 0.415, 1.37 ns, 1.68 fF, 109 °C
   * - nand2_8
     - A fall B fall
     - A
     - gp, causal, scaled, causal region
     - gp, causal, scaled, causal region
     - 1.91
     - 0.57
     - 440
     - 40
     - 8
     - 0.10
     - 0.84
     - 1.50
     - 0.61
     - transition, hypercube, a = -1.29, 0.0122 ns, 5.13 fF, -1 °C

Shoulders
~~~~~~~~~

The report of the run above names three halves whose cross-validation score stays above 5 after refinement. Two are of mux2i_1 with S later, A0 falling with S rising (12.83) and A1 rising with S falling (15.61), and their three worst points each stop on a shoulder of 58 to 280 ps. The third is o211ai_1 A1 and C1 falling with A1 later (5.30), whose worst points have no shoulder or one of 4 ps. The table is ``.venv/bin/python scripts/fit_summary.py --shoulders mux2i_1`` on the same report. CV after is the larger of the half's delay and transition scores, and each worst point gives its error, a, slew, load, temperature and shoulder.

.. list-table::
   :header-rows: 1

   * - Pair
     - L
     - CV after
     - Test error
     - Worst points (error, a, slew, load, °C: shoulder)
   * - A0 rise S rise
     - S
     - 3.12
     - 3.11
     - 3.12, +0.48, 1.27 ns, 25.7 fF, -33: none; 3.05, +0.87, 0.334 ns, 53.7 fF, 101: none; 2.56, +0.83, 0.861 ns, 58.9 fF, 21: none
   * - A0 rise S rise
     - A0
     - 1.51
     - 1.29
     - 1.51, -0.60, 1.5 ns, 0.5 fF, -40: none; 1.30, -0.69, 0.294 ns, 0.561 fF, 114: none; 1.29, -1.80, 0.01 ns, 0.5 fF, 125: 2 ps at 0.81 VDD
   * - A0 rise S fall
     - S
     - 0.24
     - 0.21
     - 0.24, +0.41, 0.923 ns, 4.43 fF, 10: none; 0.21, +0.03, 0.239 ns, 2.47 fF, -6: none; 0.17, +0.24, 0.0731 ns, 51.9 fF, -36: none
   * - A0 rise S fall
     - A0
     - 0.18
     - 0.38
     - 0.18, -0.50, 0.559 ns, 10.6 fF, -13: none; 0.15, -0.08, 0.117 ns, 0.541 fF, -4: none; 0.14, -0.17, 0.175 ns, 1.29 fF, 55: none
   * - A0 fall S rise
     - S
     - 12.83
     - 6.15
     - 12.83, +0.59, 1.29 ns, 0.568 fF, -33: 140 ps at 0.83 VDD; 12.38, +0.19, 1.41 ns, 0.5 fF, -36: 260 ps at 0.16 VDD; 10.96, +0.18, 1.5 ns, 0.58 fF, -36: 280 ps at 0.15 VDD
   * - A0 fall S rise
     - A0
     - 1.11
     - 0.62
     - 1.11, -1.82, 0.0434 ns, 1.17 fF, 90: none; 1.09, -1.86, 0.112 ns, 5.75 fF, 27: none; 0.93, -0.17, 0.175 ns, 1.29 fF, 55: none
   * - A0 fall S fall
     - S
     - 0.16
     - 0.44
     - 0.16, +1.96, 0.138 ns, 41.1 fF, 73: none; 0.16, +1.80, 1.5 ns, 0.5 fF, 27: none; 0.15, +0.75, 0.279 ns, 0.808 fF, 113: none
   * - A0 fall S fall
     - A0
     - 0.27
     - 0.18
     - 0.27, -0.03, 0.318 ns, 0.889 fF, -32: none; 0.19, -0.35, 1.5 ns, 1.72 fF, 116: 150 ps at 0.02 VDD; 0.18, -0.24, 1.5 ns, 2.16 fF, 107: 70 ps at 0.04 VDD
   * - A1 rise S rise
     - S
     - 0.16
     - 0.27
     - 0.16, +1.54, 0.345 ns, 2.44 fF, 81: none; 0.14, +0.93, 0.141 ns, 0.848 fF, 125: none; 0.14, +0.68, 0.0857 ns, 1.91 fF, 35: none
   * - A1 rise S rise
     - A1
     - 0.19
     - 0.34
     - 0.19, -0.02, 0.0462 ns, 1.97 fF, 58: none; 0.18, -0.29, 1.34 ns, 1.83 fF, 111: 100 ps at 0.97 VDD; 0.18, -0.02, 1.5 ns, 0.5 fF, 125: none
   * - A1 rise S fall
     - S
     - 15.61
     - 22.32
     - 15.61, +1.76, 0.151 ns, 5.54 fF, 54: 84 ps at 0.19 VDD; 13.42, +0.56, 0.158 ns, 0.699 fF, 38: 76 ps at 0.94 VDD; 12.42, +0.94, 0.192 ns, 0.642 fF, 125: 58 ps at 0.44 VDD
   * - A1 rise S fall
     - A1
     - 1.46
     - 0.76
     - 1.46, -1.23, 0.0165 ns, 2.09 fF, 63: none; 0.68, -0.94, 0.0509 ns, 1.02 fF, 62: 5 ps at 0.07 VDD; 0.63, -1.50, 0.0391 ns, 1.63 fF, 0: 17 ps at 0.07 VDD
   * - A1 fall S rise
     - S
     - 0.14
     - 0.38
     - 0.14, +0.56, 0.158 ns, 0.699 fF, 38: none; 0.14, +0.01, 0.39 ns, 0.686 fF, 121: none; 0.14, +0.01, 0.842 ns, 6.45 fF, 44: none
   * - A1 fall S rise
     - A1
     - 0.15
     - 0.10
     - 0.15, -0.15, 1.5 ns, 0.5 fF, -40: none; 0.14, -0.00, 0.505 ns, 4.51 fF, 107: none; 0.13, -0.18, 0.332 ns, 1.32 fF, 3: none
   * - A1 fall S fall
     - S
     - 1.22
     - 1.86
     - 1.22, +0.98, 1.15 ns, 26.7 fF, -13: none; 0.89, +0.02, 1.5 ns, 0.5 fF, 27: none; 0.80, +0.40, 0.971 ns, 5.77 fF, 4: none
   * - A1 fall S fall
     - A1
     - 0.75
     - 0.41
     - 0.75, -0.02, 0.531 ns, 4.7 fF, -28: none; 0.65, -0.02, 1.5 ns, 0.5 fF, 125: none; 0.57, -0.21, 0.123 ns, 0.717 fF, 12: none

mux2i_1 passes 11 of its 16 halves. Four of the five that miss have S later, and the fifth is A0 and S rising with A0 later, which misses by 1.29 times the bound on a directed point. The worst, A1 rising with S falling and A0 = 1, misses by 22.32 times the bound. It predicts a delay of 263.2 ps at a = 0.519, 1.071 ns, 1.95 fF and 88.6 °C, where the simulation gives 124.4 ps. This fit came before the waveform model, and section Waveform model gives mux2i_1's halves with it.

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

The learning curve sets CI's count of MIS points a pair. ``scripts/learning_curve.py`` draws each count's own sample with seed 7, adds the directed and edge points, fits it with 200 refinement points a pair as ``fit`` does, and judges every count on the same test files. It takes the six same-edge pairs among CI's three probe cells, mux2i_1 (A0, S), nand2_8 (A, B) and a22oi_4 (A1, A2), twelve halves in all. A half's figure is the worse of its delay and transition errors over the hypercube and directed points of the test files, as a share of the bound. Both curves ran at commit 43a7bde, whose refinement generator still took a pair's place among the fitted pairs, with edge points at the library temperature 27 °C (``--library-temps 27``) as in CI. Minutes are each count's wall time. Its sample came from a cache of an earlier run of the same decks, so the minutes hold the refinement simulations and the fit.

Over -40 to 125 °C
^^^^^^^^^^^^^^^^^^

Run: ``.venv/bin/python scripts/learning_curve.py --same-edges --pairs mux2i_1:A0:S,nand2_8,a22oi_4:A1:A2 --counts 100,150,200,300,400 --library-temps 27 --tests BUILD/measure --jobs 3``, where BUILD is the full measurement of MIS models, whose test files judge every count. Its 300-point and 400-point counts were stopped for a while as the full fit and CI ran, so their minutes are left out.

.. list-table::
   :header-rows: 1

   * - Points per pair
     - Halves that pass
     - Worst error
     - Median of the halves' worst
     - Minutes
     - Halves that miss, with their worst error
   * - 100
     - 8 of 12
     - 6.50
     - 0.81
     - 15.5
     - mux2i_1 A0 rise S rise, L = S 6.50 and L = A0 2.14. nand2_8 A rise B rise, L = B 1.24. nand2_8 A fall B fall, L = A 1.85
   * - 150
     - 8 of 12
     - 2.86
     - 0.75
     - 18.0
     - mux2i_1 A0 rise S rise, L = S 2.86 and L = A0 2.30. nand2_8 A fall B fall, L = A 1.02. a22oi_4 A1 fall A2 fall, L = A1 1.06
   * - 200
     - 7 of 12
     - 2.79
     - 0.77
     - 19.9
     - mux2i_1 A0 rise S rise, L = S 2.79 and L = A0 1.11. nand2_8 A rise B rise, L = B 1.32. nand2_8 A fall B fall, L = A 1.11. a22oi_4 A1 rise A2 rise, L = A2 1.23
   * - 300
     - 11 of 12
     - 3.38
     - 0.58
     - 
     - mux2i_1 A0 rise S rise, L = S 3.38
   * - 400
     - 9 of 12
     - 5.23
     - 0.63
     - 
     - mux2i_1 A0 rise S rise, L = S 5.23. nand2_8 A fall B fall, L = A 1.40. a22oi_4 A1 fall A2 fall, L = A2 1.75

At 27 °C alone
^^^^^^^^^^^^^^

Run: ``.venv/bin/python scripts/learning_curve.py --same-edges --pairs mux2i_1:A0:S,nand2_8,a22oi_4:A1:A2 --counts 100,150,200,300,400 --temperature 27 --library-temps 27 --jobs 5``, at the same time as the curve above. The test files are those of the 400-point count, which ran first.

.. list-table::
   :header-rows: 1

   * - Points per pair
     - Halves that pass
     - Worst error
     - Median of the halves' worst
     - Minutes
     - Halves that miss, with their worst error
   * - 100
     - 6 of 12
     - 5.98
     - 0.98
     - 9.1
     - mux2i_1 A0 rise S rise, L = S 5.98 and L = A0 1.75. nand2_8 A rise B rise, L = A 1.15. nand2_8 A fall B fall, L = A 2.23. a22oi_4 A1 rise A2 rise, L = A2 1.06. a22oi_4 A1 fall A2 fall, L = A1 1.05
   * - 150
     - 7 of 12
     - 2.54
     - 0.99
     - 10.7
     - mux2i_1 A0 rise S rise, L = S 2.54 and L = A0 1.08. nand2_8 A rise B rise, L = B 1.005 and L = A 1.11. nand2_8 A fall B fall, L = A 1.09
   * - 200
     - 9 of 12
     - 3.31
     - 0.61
     - 11.8
     - mux2i_1 A0 rise S rise, L = S 3.31 and L = A0 1.02. a22oi_4 A1 fall A2 fall, L = A1 1.27
   * - 300
     - 11 of 12
     - 1.54
     - 0.41
     - 13.8
     - mux2i_1 A0 rise S rise, L = S 1.54
   * - 400
     - 10 of 12
     - 6.24
     - 0.37
     - 12.8
     - mux2i_1 A0 rise S rise, L = S 6.24 and L = A0 1.28

mux2i_1 A0 and S rising with S later misses at every count of both curves. Leaving it aside, 300 points a pair is the least count at which every other half passes, over the whole temperature range and at 27 °C alone. Each 400-point count misses other halves again, two over the whole range and one at 27 °C. The same twelve halves of the full fit of MIS models, 400 points with edge points at four temperatures and other refinement points, pass 10 of 12 on the same test files, missing mux2i_1's by 5.31 and nand2_8 A and B falling with B later by 1.003 times the bound. At 150 points, the 27 °C models of this curve pass every half but mux2i_1's two on their own test fifths and directed points, while on the 400-point test files three nand2_8 halves miss by 1.005 to 1.11 times the bound.

CI's MIS sample
~~~~~~~~~~~~~~~

CI samples the twelve pairs that its faults need, all eight of mux2i_1, both of nand2_8 and a22oi_4 (A1, A2), with ``make library LIBRARY_TEMPS=27 SAMPLES=150 MIS_TEMPERATURE=27 PAIRS=mux2i_1,nand2_8,a22oi_4:A1:A2``. The whole sample lies at CI's library temperature, as the architecture's Budgets section allows when twelve pairs at the learning curve's count do not fit.

Both learning curves ask for 300 points a pair, and twelve pairs at 300 points do not fit in CI's 60 minutes on two cores. The last CI before this sample, with 150 points a pair over -40 to 125 °C, took 3719 s on CI's machine, of which the fit took 19.8 min. The 27 °C curve's 300-point count took 13.8 min with five workers for six of the twelve pairs, its sample coming from the cache. CI therefore keeps 150 points a pair, and signoff/pending keeps the learning curve's count as ``jetty-effort:ci:mis-count``.


CI's time on two cores was not measured on an idle machine in this work, and section CI on two cores gives later runs. ``.ci/run`` at commit d2bafdf ran on cores 0 and 1 of a clean clone with an empty HOME from 01:34, while the full fit, a second CI run, the learning curve and a run of CI's build steps with four workers used the other cores in turn. Its ``make check`` took 1209 s for 478 tests and its measure 68 minutes, against 400 s and about 20 minutes in the last idle runs of Times. It was stopped after 105 minutes in the first refinement round of its fit, so it gave no verdict. In the clone of commit 221abd5, whose ``.ci/run`` passed ``make check`` with 478 tests in 914 s, CI's build steps then ran with four workers on cores 2, 3, 6 and 7, ``make library LIBRARY_TEMPS=27 SAMPLES=150 MIS_TEMPERATURE=27 PAIRS=mux2i_1,nand2_8,a22oi_4:A1:A2 JOBS=4`` and ``signoff run signoff/ci.toml``, in 2810 s. The MIS sample took 11.4 min and the fit 16.6 min. nand2_8's four halves pass, with a worst of 0.65. a22oi_4 A1 and A2 rising with A2 later misses by 1.06 times the bound on a transition, the other three halves of a22oi_4 pass, and mux2i_1 passes 9 of its 16 halves, worst 16.66. The lead-flip fault's clean copy therefore fails ``fit --judge`` as well, and signoff ended in SIGNOFF FAIL on the faults check alone. signoff/pending lists the fault again as ``ci:faults:lead_flip`` with that reason. ``.venv/bin/python scripts/point_cost.py --mis`` on one core during the full fit found a22oi_4 and nand2_8 MIS points at 1.00 s and 0.87 s, against 0.68 s and 0.60 s in Cost and time, so these runs measure a slower machine and not CI's budget. The last landing CI, with 150 points a pair over -40 to 125 °C and the settings that were dropped since, took 3719 s on CI's machine, 119 s over the limit. This sample has 768 fewer edge points, lighter boosting and no second selection for a half that gained no refinement point. The landing CI of commit 8699c7d, with this sample, passed in 2769 s on CI's two cores, 831 s inside the limit. Its printed output is not kept, because CI keeps it only for a run that failed.

Lead-flip fault
~~~~~~~~~~~~~~~

tests/faults/lead_flip.patch makes ``fit --judge`` predict a22oi_4 (A1, A2) with the other half's model, and signoff's faults check runs it on a copy of CI's build. The last landing CI before this sample, with 150 points a pair over -40 to 125 °C, found the clean models of a22oi_4 (A1, A2) within the bound and the patched copy failing, so signoff reported that nothing failed under the pending row of the fault. The 27 °C sample of CI's build steps in CI's MIS sample missed on one half of the pair by 1.06 times the bound, so the row stands again. With the transitions' region and the edge points at ±2, all four halves of the pair pass in CI's sample, and the fault is caught again (section CI with the transitions' region), so its row is gone.

Run: ``.venv/bin/python scripts/lead_flip_margin.py`` on the 150-point count of the 27 °C learning curve, CI's sample of those pairs with the curve's refinement points, and on its 400-point count. It predicts each count's own test points of a22oi_4 (A1, A2) with each half's own model and with the other half's.

.. list-table::
   :header-rows: 1

   * - Pair
     - L
     - Test points
     - Own model, 150
     - Other half's, 150
     - Own model, 400
     - Other half's, 400
   * - A1 rise A2 rise
     - A2
     - directed
     - 1.00
     - 2.52
     - 0.63
     - 2.52
   * - A1 rise A2 rise
     - A2
     - hypercube
     - 0.49
     - 2.51
     - 0.39
     - 3.94
   * - A1 rise A2 rise
     - A1
     - directed
     - 0.32
     - 1.69
     - 0.41
     - 2.32
   * - A1 rise A2 rise
     - A1
     - hypercube
     - 0.62
     - 2.98
     - 0.30
     - 3.20
   * - A1 fall A2 fall
     - A2
     - directed
     - 0.60
     - 2.78
     - 0.45
     - 3.01
   * - A1 fall A2 fall
     - A2
     - hypercube
     - 0.22
     - 4.36
     - 0.31
     - 7.55
   * - A1 fall A2 fall
     - A1
     - directed
     - 0.23
     - 7.15
     - 0.20
     - 7.53
   * - A1 fall A2 fall
     - A1
     - hypercube
     - 0.47
     - 5.74
     - 0.26
     - 7.66

At 150 points the other half's model misses by 1.69 to 7.15 times the bound on every set of test points, where the own model stays within it. The own model's worst, 1.00 on A2's directed points of A1 and A2 rising, is at the bound. CI's own refinement points differ from the curve's, so CI's margin is its own run's.

Early and late libraries
------------------------

``write`` puts a cell into the early and late libraries only when every MIS pair of the catalogue has models and every half met its held-out bound. On the full measurement and fit of section MIS models, nand3_2 and nor4_1 qualify beside inv_1 and buf_1, but without nand2_8 no two-input NAND or NOR remains, so abc could not map with them and ``write`` writes no early or late library there. Run: ``jetty-effort write --liberty out/lib --build build`` at commit e94af74 on that build, which printed this for each of the four temperatures. Before the transitions' region, at commit 5f684e7, no cell with an MIS pair qualified.

CI's build writes them with inv_1, buf_1 and nand2_8, whose four halves pass in CI's sample. Run: ``.ci/run`` at commit f2921d2 on a clean clone with an empty HOME and a copy of shared/ beside it, on cores 0 and 1 of this machine, which exited with 0 after 7315 s. Its ``make check`` passed 581 tests with 3 expected failures in 1130 s, its MIS sample took 23.4 min and its fit 28.8 min with two workers. nand2_8's four halves passed, worst 0.65 of the bound, a22oi_4 A1 and A2 rising with A2 later missed by 1.06 as before, and mux2i_1 passed 9 of its 16 halves. The early and late libraries held 2704 delay and transition entries in the order early <= base <= late, OpenSTA read them with ``-min`` and ``-max`` beside the base library with no message, and Yosys mapped the comparator with each in 48 cells. All six measured cases of nand2_8 passed, each late entry of B 7.3 to 8.8 ps above the simulated output time. signoff ended SIGNOFF OPEN with the faults check open. Its kelvin fault was caught, while lead_flip and early_late_swapped stood under their pending rows. This machine's ngspice points cost about 1.5 times the idle figures of Cost and time, so 7315 s is not CI's time.

A probe, not kept in the repository, wrote early and late libraries of all eight cells at 27 °C from the full fit's models, whether or not their halves passed, with the functions that ``write`` uses, and held the measured cases to them. All 30420 delay and transition entries lie in the order early <= base <= late.

.. list-table::
   :header-rows: 1

   * - Case
     - Rule
     - Written (ps)
     - Simulated (ps)
     - Limit (ps)
     - Verdict
   * - mux2i_1 A0 falling, S rising, row 22
     - early A0 reaches down to the output time from A0
     - 79.52
     - 180.26
     - 189.27
     - pass
   * - mux2i_1 A0 falling, S rising, row 22
     - late A0 is not raised by the stall
     - 146.49
     - 136.48
     - 143.30
     - MISS
   * - a22oi_4 A1 and B1 rising, row 20
     - early B1 reaches down to the output time from B1
     - 36.58
     - 43.22
     - 45.38
     - pass
   * - nand2_8 A and B rising, 0.5 fF, row 4
     - late B reaches the output time from B
     - 122.59
     - 113.10
     - 107.44
     - pass
   * - nand2_8 A and B rising, 8 fF, row 18
     - late B reaches the output time from B
     - 166.95
     - 158.82
     - 150.88
     - pass

The other four nand2_8 cases of row 18, at 1, 2, 2.9 and 4.6 fF, pass as well, each written 8.8 to 9.4 ps above its simulated time. At the stall of row 22, A0's late entry stands 10.0 ps above its base entry, against a limit of 6.8 ps, so the case misses. The rise comes from the halves of mux2i_1 in which A0 arrives later, which alone add to A0's late entry. mux2i_1 is left out of the early and late libraries, so the miss reaches no written library, and signoff/pending keeps the case.

Largest changes
~~~~~~~~~~~~~~~

Run: ``.venv/bin/python scripts/early_late_summary.py out/lib 027C`` on the libraries that ``jetty-effort write --liberty out/lib --build build`` wrote at commit 47249d9 from the build of the local ``.ci/run`` at f2921d2. Each column is the largest change over every delay or transition entry of every group of the cell, with its share of the base entry at that point. inv_1 and buf_1 have no MIS pair, so their early and late entries are their base entries.

.. list-table::
   :header-rows: 1

   * - Cell
     - Early reduction of delay
     - Early reduction of transition
     - Late increase of delay
     - Late increase of transition
   * - nand2_8
     - 445.78 ps, 28.1 %
     - 640.69 ps, 51.4 %
     - 176.29 ps, 21.3 %
     - 37.38 ps, 11.5 %
   * - inv_1, buf_1
     - 0
     - 0
     - 0
     - 0

CI writes early and late libraries at 27 °C alone, so no other temperature has a row.

Written factors
---------------

Run: ``jetty-effort factors --liberty out/lib --points all --jobs 4`` at commit 47249d9, on the build and libraries of Largest changes. It held all 160 early and late entries at the four corners and the centre of the four default groups of inv_1, buf_1 and nand2_8, each with both output edges, at 27 °C within the bound. The table gives the worst entry of each group and kind, the run that set its simulated value, and its share of the larger of 5 % and 2 ps.

.. list-table::
   :header-rows: 1

   * - Group
     - Kind
     - Worst entry
     - Written
     - Simulated
     - Set by
     - Share
   * - nand2_8 A
     - early
     - cell_rise, centre (0.1225 ns, 21.61 fF)
     - 66.23 ps
     - 65.48 ps
     - A_fall_B_fall, a = 0
     - 0.23
   * - nand2_8 A
     - late
     - rise_transition, fast-light (0.01 ns, 0.5 fF)
     - 23.39 ps
     - 22.43 ps
     - A_fall_B_fall, a = -2
     - 0.48
   * - nand2_8 B
     - early
     - rise_transition, fast-light
     - 8.26 ps
     - 8.51 ps
     - A_fall_B_fall, a = -0.25
     - 0.12
   * - nand2_8 B
     - late
     - cell_fall, centre
     - 81.07 ps
     - 83.18 ps
     - A_rise_B_rise, a = 0
     - 0.51
   * - inv_1 A
     - early and late
     - cell_fall, fast-heavy (0.01 ns, 181.3 fF)
     - 596.55 ps
     - 596.69 ps
     - single-input
     - 0.00
   * - buf_1 A
     - early and late
     - cell_fall, fast-heavy (0.01 ns, 130 fF)
     - 615.69 ps
     - 615.92 ps
     - single-input
     - 0.01

The first runs of the check on the same build found two misses, which Design review records. With the sweep stopped at a = ±1, nand2_8 A's late rise transition at fast-light stood 3.55 times the bound above A's single-input 16.29 ps, because the model's extreme lies at g = 2. The sweep now reaches ±2, where ngspice gives 22.43 ps. Before the writer's rule for 'either' transitions, A's late rise transition at the centre was written 59.37 ps from a skew at which A's input crosses after the output, 1.85 times the bound above 54.34 ps.

CI runs the check at the centre and the slow-heavy corner at 27 °C. Run: ``.ci/run`` at commit 47249d9 on a clean clone with an empty HOME and a copy of shared/ beside it, on cores 0 and 1 of this machine, which exited with 0 after 6995 s. Its check held 64 entries within the bound, worst 0.51 (nand2_8 B late cell_fall at the centre), in 1.0 min with two ngspice runs at once. The same run passed 611 tests with 3 expected failures in 1174 s, took 23.4 min for the MIS sample and 24.7 min for the fit, and ended SIGNOFF OPEN with the faults check open, as in Early and late libraries. This machine's ngspice points cost about 1.5 times the idle figures, so these are not CI's own times.

Every cell at 27 °C
~~~~~~~~~~~~~~~~~~~

Run: ``.venv/bin/python scripts/every_cell_factors.py build/every27 --build build --jobs 5`` at commit d4d2a40 on the full measurement and fit of section MIS models. It writes early and late libraries of all eight cells from their models, whether or not their halves passed, and runs the check at the four corners and the centre of every group. The sweep itself was first simulated by the same functions from a probe, not kept in the repository, in 19.0 min with five ngspice runs at once on cores 2 to 7 while CI used cores 0 and 1, and the script took the same runs from the cache. The 30420 delay and transition entries lie in the order early <= base <= late, and the measured cases are those of Early and late libraries.

.. list-table::
   :header-rows: 1

   * - Cell
     - Entries
     - Missed
     - Worst share
     - Worst entry
   * - inv_1
     - 40
     - 0
     - 0.00
     - cell_fall at fast-heavy, single-input
   * - buf_1
     - 40
     - 0
     - 0.01
     - cell_fall at fast-heavy, single-input
   * - nand3_2
     - 120
     - 0
     - 0.85
     - C late fall_transition at slow-light, 178.45 ps against 171.21 ps (A_rise_C_rise, a = +1)
   * - nor4_1
     - 160
     - 3
     - 1.79
     - D late fall_transition at fast-light, 16.95 ps against 13.38 ps (B_rise_D_rise, a = +1.5)
   * - a22oi_4
     - 640
     - 3
     - 2.31
     - A1 early fall_transition at the centre, 27.65 ps against 32.27 ps (A1_rise_B2_rise, a = 0)
   * - o211ai_1
     - 400
     - 12
     - 4.84
     - B1 late rise_transition at slow-heavy, 1387.06 ps against 1116.83 ps (A2_fall_B1_fall, a = +0.5)
   * - mux2i_1
     - 320
     - 31
     - 89.32
     - A1 early cell_fall at slow-light, -175.89 ps against 2.76 ps (A1_rise_S_fall, a = 0)
   * - nand2_8
     - 80
     - 0
     - 0.24
     - A late cell_fall at fast-heavy, 659.73 ps against 651.96 ps (A_rise_B_rise, a = 0)

nand3_2 and nand2_8 pass the check at 27 °C although each misses its held-out bound on one or two halves, so the held-out gate keeps them out of the full build's libraries. mux2i_1's worst entry comes from a model that predicts a negative early delay where the cell's output follows A1's crossing by 2.76 ps.

CI on two cores
---------------

``.ci/run`` prints the wall time of each stage, and the runs below took them from that list. Each ran in a clean clone with an empty HOME and a copy of shared/ beside it, under ``taskset -c 0,1``. The first column is ``.ci/run`` at commit d724ac6 on two idle cores, in minutes rounded as they were recorded when the repair of CI's time began. The second is commit ff240c0, with leave-one-out selection, the tests in parallel and CI's fanout sweep narrowed, while test runs and short ngspice probes used cores 2 to 7 for about 12 of its minutes. The third is commit 1068c3c, which adds the one-section model file of Method, on an otherwise idle machine. It ended within the 60 minutes by 13.8 minutes.

.. list-table::
   :header-rows: 1

   * - Stage
     - d724ac6 (min)
     - ff240c0 (s)
     - 1068c3c (s)
   * - Python install, extraction and ``make check``
     - 20.7
     - 538
     - 384
   * - calibrate
     - 1
     - 25
     - 10
   * - logical effort
     - about 26
     - 102
     - 55
   * - NLDM of eight cells at 27 °C
     - about 20
     - 876
     - 722
   * - MIS sample, twelve pairs
     - 25
     - 845
     - 600
   * - fit with 200 refinement points a pair
     - 30
     - 1294
     - 912
   * - write, written factors and signoff
     - 3
     - 107
     - 78
   * - total
     - 123 (7388 s)
     - 3798
     - 2772

Each run ended in SIGNOFF OPEN, with the lead-flip and swapped-library faults under their rows of signoff/pending. ``make check`` ran 612 tests at d724ac6, 622 at ff240c0 and 627 at 1068c3c, with 3 expected failures each time. Every figure that the ff240c0 and 1068c3c runs printed, from the calibration table through the fit's table of halves to the written factors and signoff's items, is the same in both, so the one-section model file changed no result.

Four changes make up the difference.

.. list-table::
   :header-rows: 1

   * - Change
     - Stages it shortens
   * - ``make check`` runs the tests with pytest-xdist, ``-n`` as many workers as ngspice runs and ``--dist loadfile``, so that a file's module fixtures are built once.
     - tests
   * - CI's fanout sweep holds nand3_2 and nor4_1 alone, the cells of the unseen-h gate, the one-point deck and the order of NAND and NOR g. a22oi_4's twelve pin states took more than half of the sweep's time.
     - logical effort
   * - The Gaussian process and ridge are scored by leave-one-out residuals in closed form, with one kernel optimisation and two restarts a candidate.
     - fit
   * - Every deck reads the kit's ``tt`` section from a file of its own, which saves about 4 s of model loading a deck. CI's library build runs 276 decks.
     - every stage that simulates

A last run at commit cbfedda, which reads the kit's section with the cache's own parsing, took 2811 s on the same idle cores, with tests 394 s, logical effort 66 s, NLDM 749 s, the MIS sample 618 s and the fit 893 s, and printed the same figures as the 1068c3c run. A run at commit 5fb2fab, whose ``--effort-cells`` uses the cells' own parser and whose model file is written by the project's one writer, took 2748 s on the same cores with the same figures, with tests 359 s, NLDM 782 s, the MIS sample 600 s and the fit 860 s. A run at commit 565ab2c stopped in calibrate, because the model file's path was relative to the build while ngspice runs in a run folder below it. Commit 1068c3c makes the path absolute, and tests/test_kit.py holds it.

No test's sweep was shrunk, and no simulation is shared between tests that did not share one before. No check, gate or fault copy was removed, and no bound changed.

Fit on CI's sample
~~~~~~~~~~~~~~~~~~

CI's MIS sample, 150 points a pair of twelve pairs at 27 °C with seed 7, was measured at commit d724ac6 in a build of its own and fitted with ``jetty-effort fit --refine 200 --seed 7 --jobs 6`` under ``taskset -c 2-7``, once with the five-fold rule at d724ac6 and once with leave-one-out at commit a335723, on copies of the same measurement. Other runs shared the machine during both. The second fit's halves, worst errors and choice counts are those of the 2-worker fit in the ff240c0 run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Five folds
     - Leave-one-out
   * - wall time with 6 workers
     - 8.0 min
     - 8.1 min
   * - wall time with 6 workers and ``--refine 0``
     - 43 s
     - 31 s
   * - wall time with 2 workers, in CI
     - 29.9 min (d724ac6)
     - 21.5 min (ff240c0), 15.2 min (1068c3c)
   * - halves that pass
     - 16 of 24
     - 17 of 24
   * - a22oi_4 A1 and A2 rising, A2 later
     - misses by 1.06 (transition)
     - misses by 1.21 (delay)
   * - mux2i_1
     - 9 of 16 pass, worst 16.66
     - 10 of 16 pass, worst 10.31
   * - nand2_8
     - 4 of 4 pass
     - 4 of 4 pass, worst 0.33
   * - delay models by family
     - gp 22, ridge 2
     - gp 23, ridge 1 (degree 3, alpha 0.01)
   * - delay models by features
     - causal 17, extended 2, plain 5
     - causal 17, extended 1, plain 6
   * - delay models by target
     - difference 3, ratio 4, scaled 17
     - difference 2, ratio 4, scaled 18
   * - transition models by family
     - gp 23, ridge 1
     - gp 24
   * - transition models by features
     - causal 19, extended 1, plain 4
     - causal 19, plain 5
   * - transition models by target
     - difference 2, ratio 14, scaled 8
     - difference 5, ratio 9, scaled 10

The 2-worker fit is the one figure that compares CI with CI. It fell by 8.4 minutes with the rule alone, though a test run shared the machine for about 5 minutes of the ff240c0 fit, and by 14.7 minutes with the one-section model file besides. With 6 workers the two rules took the same time, because the 2400 refinement points are simulated in either case and the selection that leave-one-out shortens is the smaller part of the fit. The selection alone, with ``--refine 0``, fell from 43 s to 31 s. The change in the halves that pass is reported as it fell and did not decide the rule. The full fit on 8 idle cores with the new rule took 35.8 min, as section MIS models gives under Fit time.

CI with the transitions' region
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three ``.ci/run`` runs followed the transitions' region and the edge points at ±2, each in a clean clone with an empty HOME and a copy of shared/ beside it, on cores 0 and 1. During the first two the full measurement or a full fit ran on cores 2 to 7, so their times are not those of two idle cores. The third, at commit 7400411, ran on an otherwise idle machine and ended within the 60 minutes by 19.3 minutes.

.. list-table::
   :header-rows: 1

   * - Stage
     - e609614 (s)
     - d7ec9f6 (s)
     - 7400411 (s)
   * - Python install, extraction and ``make check``
     - 454
     - 382
     - 299
   * - calibrate
     - 14
     - 11
     - 8
   * - logical effort
     - 72
     - 56
     - 45
   * - NLDM of eight cells at 27 °C
     - 738
     - 766
     - 663
   * - MIS sample, twelve pairs
     - 605
     - 635
     - 550
   * - fit with 200 refinement points a pair
     - 896
     - 919
     - 800
   * - write, written factors and signoff
     - 72
     - 78
     - 66
   * - total
     - 2861
     - 2860
     - 2440

``make check`` passed 648 tests at e609614, 649 at d7ec9f6 and 653 at 7400411, with 3 expected failures each. The fit's table of halves is the same in the d7ec9f6 and 7400411 runs. In CI's sample 17 of the 24 halves pass. The four halves of a22oi_4 (A1, A2) pass with worst errors of 0.27, 0.38, 0.24 and 0.43, nand2_8's four with a worst of 0.48, and mux2i_1 passes 9 of its 16, worst 16.79 times the bound. The lead-flip fault is therefore caught, since ``fit --judge`` passes on the clean copy and fails on the patched one. The e609614 run ended in SIGNOFF FAIL only because signoff found nothing failing under the row ``ci:faults:lead_flip``, which commit d7ec9f6 removed. The d7ec9f6 and 7400411 runs ended in SIGNOFF OPEN, with the swapped-library fault under its row, and exited with 0.

Waveform model
--------------

Each fit here is ``jetty-effort fit --refine 200 --seed 7 --pairs mux2i_1`` on a measurement of mux2i_1 alone, each measured once after ``jetty-effort calibrate --temps -40,27,125``. CI's sample is ``jetty-effort measure --cells mux2i_1 --temps 27 --samples 150 --seed 7 --pairs mux2i_1 --mis-temperature 27 --effort-cells inv_1``, with 150 points a pair at 27 °C as in CI. The full measurement is ``jetty-effort measure --cells mux2i_1 --temps -40,27,125 --samples 400 --seed 7 --pairs mux2i_1 --effort-cells mux2i_1``, which adds 100 °C and took 8.3 min with 5 workers. Three codes were fitted on copies of each measurement. Commit e504f2a has the waveform model without a causal region. Commit 815c32f gives each threshold a causal region, and fits a shoulder crossing as its departure from the straight share between the two levels, with the share less each level as two more features. Commit 72516e6, the code as built, keeps the regions and fits the shoulder crossing plainly again. Other runs shared the 8 cores during every fit, so the times are not those of an idle machine.

The rows of test points count, over all sixteen halves, the delay and transition errors above the bound, from ``.venv/bin/python scripts/test_errors.py mux2i_1`` on each build. CI's sample has 23 test points a half and the full measurement 48.

.. list-table::
   :header-rows: 1

   * - Figure
     - e504f2a
     - 815c32f
     - 72516e6
   * - halves that pass in CI's sample
     - 13 of 16
     - 11 of 16
     - 13 of 16
   * - worst half in CI's sample
     - 1.65
     - 5.95
     - 5.12
   * - test points above the bound in CI's sample, delay and transition
     - 0 and 4 of 368
     - 10 and 13
     - 1 and 5
   * - halves that pass in the full measurement
     - 11 of 16
     - 7 of 16
     - 10 of 16
   * - worst half in the full measurement
     - 27.36
     - 44.25
     - 42.32
   * - test points above the bound in the full measurement, delay and transition
     - 18 and 17 of 768
     - 32 and 42
     - 8 and 12
   * - mean delay and transition error in the full measurement
     - 0.190 and 0.134
     - 0.208 and 0.318
     - 0.124 and 0.117
   * - shoulder_peak, delay and transition
     - 0.80 and 0.09
     - 3.09 and 0.29
     - 7.40 and 0.27
   * - shoulder_drop
     - 9.72 and 0.10
     - 2.82 and 0.42
     - 2.57 and 0.41
   * - shoulder_low
     - 20.52 and 5.15
     - 0.08 and 0.58
     - 1.73 and 0.39
   * - full fit, wall time and workers
     - 18.7 min, 5
     - 20.9 min, 5
     - 28.9 min, 3

The straight-share target lost halves and test points in both measurements and was dropped. The thresholds' regions pass as many halves as e504f2a in CI's sample and one fewer in the full measurement, where they cut the test points above the bound from 35 to 20, so they were kept. Each half's verdict rests on its single worst test point, which is why the counts of halves and of points disagree. A second fit of 72516e6 on CI's sample with 3 workers instead of 2 wrote the same report byte for byte.

In the full fit of 72516e6, eight halves have training points in the regions of their thresholds, 11 to 68 to a threshold, and every such crossing lies within 0.012 ps of the single-input crossing, so each of these halves uses its regions. A probe script, not committed, read these from the training and refinement files and the saved models.

The table below gives mux2i_1's halves in CI's sample with 72516e6, from ``.venv/bin/python scripts/fit_summary.py --shoulders mux2i_1`` on the fit's report.

.. list-table::
   :header-rows: 1

   * - Pair
     - L
     - Delay, transition model
     - CV after
     - Test error
     - Worst points (error, a, slew, load, °C: shoulder)
   * - A0 rise S rise
     - S
     - waveform, waveform
     - 2.36
     - 1.11
     - 2.36, +1.66, 0.041 ns, 5.44 fF, 27: none; 0.45, +0.00, 0.0662 ns, 7.2 fF, 27: none; 0.44, +0.75, 1.5 ns, 56.7 fF, 27: none
   * - A0 rise S rise
     - A0
     - gp, ridge
     - 0.70
     - 0.59
     - 0.70, -0.94, 0.145 ns, 0.569 fF, 27: none; 0.66, -0.87, 0.0122 ns, 3.16 fF, 27: none; 0.59, -1.95, 0.0383 ns, 2.08 fF, 27: 20 ps at 0.05 VDD
   * - A0 rise S fall
     - S
     - gp, gp
     - 0.13
     - 0.28
     - 0.13, +0.83, 0.0233 ns, 3.87 fF, 27: none; 0.11, +0.77, 0.93 ns, 3.17 fF, 27: none; 0.10, +0.02, 0.576 ns, 1.27 fF, 27: none
   * - A0 rise S fall
     - A0
     - gp, gp
     - 0.14
     - 0.20
     - 0.14, -0.19, 0.214 ns, 1.23 fF, 27: none; 0.12, -1.61, 0.0617 ns, 1.56 fF, 27: none; 0.12, -0.10, 0.0337 ns, 0.638 fF, 27: none
   * - A0 fall S rise
     - S
     - waveform, waveform
     - 7.39
     - 0.63
     - 7.39, +0.14, 1.31 ns, 0.5 fF, 27: 150 ps at 0.12 VDD; 6.41, +0.14, 1.32 ns, 0.655 fF, 27: 145 ps at 0.12 VDD; 6.37, +0.14, 1.32 ns, 0.697 fF, 27: 145 ps at 0.12 VDD
   * - A0 fall S rise
     - A0
     - waveform, gp
     - 0.52
     - 0.65
     - 0.52, -1.95, 0.0383 ns, 2.08 fF, 27: none; 0.43, -2.00, 0.0917 ns, 0.526 fF, 27: 46 ps at 0.95 VDD; 0.35, -0.51, 0.456 ns, 5.02 fF, 27: 55 ps at 0.96 VDD
   * - A0 fall S fall
     - S
     - gp, gp
     - 0.10
     - 0.09
     - 0.10, +0.46, 1.5 ns, 4.16 fF, 27: none; 0.10, +0.02, 0.576 ns, 1.27 fF, 27: none; 0.09, +0.06, 0.247 ns, 0.759 fF, 27: none
   * - A0 fall S fall
     - A0
     - gp, gp
     - 0.10
     - 0.19
     - 0.10, -0.29, 0.268 ns, 0.571 fF, 27: none; 0.08, -0.13, 0.199 ns, 1.24 fF, 27: none; 0.08, -0.69, 0.033 ns, 1.7 fF, 27: none
   * - A1 rise S rise
     - S
     - gp, gp
     - 0.16
     - 0.15
     - 0.16, +0.54, 0.101 ns, 4.83 fF, 27: none; 0.14, +0.35, 0.922 ns, 6.59 fF, 27: none; 0.14, +0.47, 0.75 ns, 12.9 fF, 27: none
   * - A1 rise S rise
     - A1
     - gp, waveform
     - 0.27
     - 0.38
     - 0.27, -0.14, 0.0163 ns, 5.35 fF, 27: none; 0.26, -0.19, 0.214 ns, 1.23 fF, 27: none; 0.25, -0.05, 0.384 ns, 1.13 fF, 27: none
   * - A1 rise S fall
     - S
     - waveform, waveform
     - 11.27
     - 5.12
     - 11.27, +0.32, 1.5 ns, 1.6 fF, 27: 240 ps at 0.52 VDD; 11.00, +0.18, 1.49 ns, 0.563 fF, 27: 355 ps at 0.86 VDD; 7.71, +0.89, 0.225 ns, 0.659 fF, 27: 88 ps at 0.47 VDD
   * - A1 rise S fall
     - A1
     - gp, ridge
     - 0.77
     - 1.11
     - 0.77, -2.00, 0.01 ns, 0.5 fF, 27: none; 0.76, -1.80, 0.01 ns, 0.5 fF, 27: 1 ps at 0.80 VDD; 0.71, -1.42, 0.019 ns, 0.576 fF, 27: none
   * - A1 fall S rise
     - S
     - gp, gp
     - 0.16
     - 0.08
     - 0.16, +0.47, 0.75 ns, 12.9 fF, 27: none; 0.13, +0.57, 1.5 ns, 0.5 fF, 27: none; 0.13, +0.14, 0.853 ns, 3.73 fF, 27: none
   * - A1 fall S rise
     - A1
     - gp, waveform
     - 0.29
     - 0.15
     - 0.29, -2.00, 1.5 ns, 0.5 fF, 27: none; 0.26, -0.02, 1.5 ns, 0.5 fF, 27: none; 0.19, -0.04, 0.341 ns, 1.07 fF, 27: none
   * - A1 fall S fall
     - S
     - gp, gp
     - 0.51
     - 0.93
     - 0.51, +0.40, 0.652 ns, 12.9 fF, 27: none; 0.50, +1.34, 1.35 ns, 45.3 fF, 27: none; 0.50, +0.24, 1.31 ns, 0.813 fF, 27: none
   * - A1 fall S fall
     - A1
     - gp, gp
     - 0.69
     - 0.71
     - 0.69, -0.27, 0.145 ns, 1.63 fF, 27: none; 0.69, -1.70, 0.0235 ns, 0.826 fF, 27: none; 0.64, -0.51, 0.456 ns, 5.02 fF, 27: 19 ps at 0.96 VDD

The three halves that miss are A0 and S rising with S later (1.11, transition), A1 rising with S falling with S later (5.12, delay) and A1 rising with S falling with A1 later (1.11, transition). The last half misses by the same figure in all three codes, with the same ridge model of the transition at a = -0.909, 0.0539 ns, 3.05 fF, where ngspice gives 39.6 ps and the model 41.9 ps.

``.ci/run`` at 72516e6, on a clean clone with an empty HOME and a copy of shared/ beside it, on cores 0 and 1, with fits and the written-factors probe below on the other cores during its first 15 minutes, exited with 0 after 2183 s and ended SIGNOFF OPEN, with the swapped-library fault under its row. It passed 687 tests with 3 expected failures in 347 s, and its stages took 8 s to calibrate, 67 s for logical effort, 564 s for the NLDM tables, 377 s for the MIS sample, 699 s for the fit, 3 s to write, 74 s for the written factors and 34 s for signoff. Its MIS sample of mux2i_1 holds the same training and test files as the run above, and 13 of its 16 halves pass, with the same three halves missing. A1 rising with S falling, S later, took other points in the fourth refinement round than the fit of mux2i_1 alone, although the first three rounds and every other half's points are the same, and misses by 2.10 (delay) and 1.63 (transition). The fit of the twelve pairs is therefore not bitwise the fit of mux2i_1's eight.

The written-factors check of that run held the 64 entries of inv_1, buf_1 and nand2_8 at the centre and the slow-heavy corner within the bound, worst 0.51 (nand2_8 B's late fall transition at the centre), with 169 MIS runs (52 at the fixed skews, 41 at the writer's extremes and 76 bisecting) in 1.2 min with two ngspice runs at once.

The next table gives the halves of the full measurement with 72516e6, from the same script.

.. list-table::
   :header-rows: 1

   * - Pair
     - L
     - Delay, transition model
     - CV after
     - Test error
     - Worst points (error, a, slew, load, °C: shoulder)
   * - A0 rise S rise
     - S
     - waveform, waveform
     - 0.92
     - 1.76
     - 0.92, +0.01, 0.112 ns, 2.2 fF, 83: none; 0.90, +0.49, 0.14 ns, 0.898 fF, 75: none; 0.85, +0.40, 0.0482 ns, 1.34 fF, 117: none
   * - A0 rise S rise
     - A0
     - gp, waveform
     - 1.09
     - 0.74
     - 1.09, -1.45, 0.0211 ns, 0.594 fF, 78: none; 0.67, -1.59, 1.43 ns, 55.6 fF, 105: none; 0.65, -1.37, 0.167 ns, 3.33 fF, 47: none
   * - A0 rise S fall
     - S
     - gp, gp
     - 0.20
     - 0.29
     - 0.20, +0.04, 0.116 ns, 0.797 fF, 115: none; 0.15, +0.60, 1.5 ns, 0.5 fF, 27: none; 0.14, +0.11, 0.0251 ns, 11.8 fF, 116: none
   * - A0 rise S fall
     - A0
     - gp, waveform
     - 0.11
     - 0.21
     - 0.11, -0.02, 1.5 ns, 0.5 fF, 27: none; 0.10, -0.08, 0.117 ns, 0.541 fF, -4: none; 0.10, -0.15, 1.5 ns, 0.5 fF, -40: none
   * - A0 fall S rise
     - S
     - waveform, waveform
     - 5.88
     - 7.44
     - 5.88, +0.32, 0.404 ns, 1.26 fF, 51: 20 ps at 0.21 VDD; 4.48, +0.15, 0.986 ns, 2.55 fF, 85: 70 ps at 0.08 VDD; 4.48, +0.15, 1.05 ns, 2.65 fF, 88: 80 ps at 0.07 VDD
   * - A0 fall S rise
     - A0
     - gp, gp
     - 0.71
     - 1.04
     - 0.71, -0.15, 0.1 ns, 1.75 fF, 5: none; 0.53, -1.50, 0.0391 ns, 1.63 fF, 0: none; 0.37, -1.65, 0.114 ns, 0.91 fF, 110: 83 ps at 0.95 VDD
   * - A0 fall S fall
     - S
     - waveform, gp
     - 0.18
     - 0.24
     - 0.18, +0.32, 0.179 ns, 0.677 fF, -23: none; 0.16, +0.02, 0.78 ns, 61.7 fF, 28: none; 0.16, +0.55, 1.5 ns, 0.5 fF, -36: none
   * - A0 fall S fall
     - A0
     - gp, gp
     - 0.18
     - 0.22
     - 0.18, -0.09, 0.699 ns, 5.01 fF, 8: none; 0.17, -0.16, 1.32 ns, 0.5 fF, 125: none; 0.16, -0.02, 1.5 ns, 0.5 fF, -40: none
   * - A1 rise S rise
     - S
     - gp, gp
     - 0.16
     - 0.27
     - 0.16, +1.54, 0.345 ns, 2.44 fF, 81: none; 0.14, +0.93, 0.141 ns, 0.848 fF, 125: none; 0.14, +0.68, 0.0857 ns, 1.91 fF, 35: none
   * - A1 rise S rise
     - A1
     - gp, gp
     - 0.19
     - 0.34
     - 0.19, -0.02, 0.0462 ns, 1.97 fF, 58: none; 0.18, -0.29, 1.34 ns, 1.83 fF, 111: 100 ps at 0.97 VDD; 0.18, -0.02, 1.5 ns, 0.5 fF, 125: none
   * - A1 rise S fall
     - S
     - waveform, waveform
     - 10.36
     - 42.32
     - 10.36, +0.75, 0.457 ns, 0.5 fF, 52: 70 ps at 0.20 VDD; 8.93, +0.75, 0.492 ns, 0.5 fF, 43: 75 ps at 0.17 VDD; 8.63, +1.77, 0.123 ns, 9.48 fF, 44: 76 ps at 0.50 VDD
   * - A1 rise S fall
     - A1
     - gp, waveform
     - 0.90
     - 0.83
     - 0.90, -0.31, 1.11 ns, 3.12 fF, 12: none; 0.88, -0.94, 0.055 ns, 0.713 fF, -23: 31 ps at 0.04 VDD; 0.70, -0.20, 0.41 ns, 1.32 fF, 9: none
   * - A1 fall S rise
     - S
     - gp, waveform
     - 0.17
     - 1.10
     - 0.17, +0.69, 1.5 ns, 0.5 fF, 125: none; 0.10, +1.68, 0.036 ns, 1.38 fF, -4: none; 0.10, +2.00, 1.5 ns, 0.5 fF, -40: none
   * - A1 fall S rise
     - A1
     - gp, waveform
     - 0.14
     - 0.15
     - 0.14, -0.01, 0.764 ns, 4.89 fF, 106: none; 0.11, -0.06, 0.392 ns, 0.998 fF, -32: none; 0.10, -0.06, 0.432 ns, 0.778 fF, -39: none
   * - A1 fall S fall
     - S
     - gp, gp
     - 1.22
     - 1.86
     - 1.22, +0.98, 1.15 ns, 26.7 fF, -13: none; 0.89, +0.02, 1.5 ns, 0.5 fF, 27: none; 0.80, +0.40, 0.971 ns, 5.77 fF, 4: none
   * - A1 fall S fall
     - A1
     - ridge, gp
     - 0.75
     - 0.41
     - 0.75, -0.02, 0.531 ns, 4.7 fF, -28: none; 0.65, -0.02, 1.5 ns, 0.5 fF, 125: none; 0.57, -0.21, 0.123 ns, 0.717 fF, 12: none

The six halves that miss are all of pairs with S. The worst, A1 rising with S falling and S later, misses on a hypercube point at a = +1.053, 0.196 ns, 0.763 fF and -31.3 °C. There the output falls through 50 % at 72.2 ps and then waits 119 ps on a shoulder at 0.45 of the supply. The model places the shoulder above the 50 % point, so its 50 % crossing follows the shoulder at 224.9 ps. The step of the sawtooth lies where the level meets a threshold, and a level predicted 0.05 of the supply to the wrong side moves the crossing by the shoulder's length. A more accurate model of the level would make such points rarer but would not remove them.

Measured stall case
~~~~~~~~~~~~~~~~~~~

No early or late library of CI's build or of the full fit holds mux2i_1, because mux2i_1 misses its held-out bound there. A probe wrote the base, early and late libraries of CI's sample at 27 °C from the models of 72516e6 with mux2i_1, inv_1 and buf_1, whatever their verdicts, and skipped the abc mapping, which needs a two-input NAND. It held the measured cases of tests/cases and the library order check as ``write`` does. The stall of design-review row 22, A0 falling 0.8 slews ahead of S rising with A1 = 0, passed both rules.

.. list-table::
   :header-rows: 1

   * - Rule
     - Written
     - Against
     - Limit
     - Verdict
   * - early A0 reaches down to the output time from A0
     - 77.80 ps
     - 180.26 ps
     - 189.27 ps
     - pass
   * - late A0 is not raised by the stall, in A0's group of A1 = 0 and S = 0
     - 107.29 ps
     - 107.29 ps
     - 112.65 ps
     - pass
   * - the same rule in A0's default group, as e504f2a read it
     - 146.23 ps
     - 136.48 ps
     - 143.30 ps
     - MISS

The default group holds the greatest late entry over A0's side states. With A1 = 1, A0 and S falling together slow the output, and the written-factors run below finds that state setting the default group's late cell_rise of A0 at the centre, written 219.04 ps against 218.35 ps simulated at a = 0. The default group's entry therefore rises for a reason other than the stall, and the rule now reads the group of the case's own side state.

Written factors on mux2i_1
~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``jetty-effort factors --liberty LIB --points all --jobs 3`` on the probe's libraries above. It checked 400 entries of ten groups, the eight of mux2i_1 and those of inv_1 and buf_1, at the four corners and the centre, with 1856 MIS runs (520 at the fixed skews, 372 at the writer's extremes and 964 bisecting) in 3.6 min. Two mux2i_1 entries miss. S's late rise transition with A0 = 1 and A1 = 0 at slow-light (1.5 ns, 0.5 fF) is written 456.13 ps where A0 falling with S rising gives 411.31 ps at a = +0.25, 2.18 times the bound. A0's early fall transition with A1 = 1 and S = 0 at the centre is written 63.52 ps where A0 and S rising give 66.96 ps at a = +0.713, 1.03 times the bound. Every other entry lies within 0.94 of the bound.

The run's 1856 MIS runs over eight pairs at five points give 46 runs a pair and point. The release run's 52 pairs at four temperatures and five points would take about 48,000 runs. At this run's 0.35 core-seconds a run that is about 4.7 core-hours, or 35 minutes on 8 cores, and the larger cells' runs take longer than mux2i_1's, so this is a lower figure.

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
