Method
======

jetty-effort characterises sky130_fd_sc_hd cells in ngspice and writes what it measures as Liberty. Four commands run in turn, and each reads from build/ what the one before it wrote, so a run can stop and resume between them.

.. list-table::
   :header-rows: 1

   * - Command
     - Simulates
     - Writes
   * - ``calibrate``
     - the fanout bench of inv_1 at each temperature
     - build/calibrate/CORNER.json with the rows, lines, tau, p_inv and both checks
   * - ``measure``
     - the fanout bench and the single-input bench of every pin in every side state that sensitises it, the DC states of every cell, and the MIS bench of every pair with edges
     - build/measure/CELL/TAG.json for each temperature, the g and p table in build/measure/effort_TAG.json, build/measure/manifest.json, and the MIS training and test files in build/measure/mis
   * - ``fit``
     - the MIS bench at the refinement points
     - the MIS models of every half in build/fit and the held-out report build/fit/report.json
   * - ``write``
     - nothing
     - one base library for each measured temperature

``measure`` adds the support cells inv_1 and buf_1 to the cells it is given and prints that it did. ``calibrate`` and ``measure`` take temperatures from -40 °C to 125 °C, the edge of every model, and refuse others. When the temperatures lie on both sides of 100 °C and none has its tag, both add 100 °C and say so. It is the comparison corner, the only temperature besides 25 °C at which the kit ships tt tables. A run of 27 °C alone, as in CI, compares at 27 °C only, which the architecture now asks for, so signoff/pending no longer holds a row for a 100 °C corner in every run.

Netlists and device models
--------------------------

Every bench simulates the flat netlist that ``signoff extract`` writes for a cell into build/extracted, which is the netlist that signoff simulates when it judges the library. The netlist keeps the schematic's port order. The extraction is set by ``parasitics = "c"`` in the signoff configurations, so the netlists carry the layout's capacitances and no resistors. Results, section Kit median and the extraction choice, compares it with ``rc``. ``--netlists`` points the commands at another folder.

``signoff extract`` takes a cell's ``parasitics`` from the configuration's ``[library]``, and a cell that the configuration does not name gets ``c`` whatever the variable says. Every configuration therefore names all eight cells. The drivers inv_2, inv_4 and inv_8, which only the fanout bench uses, are extracted with ``c`` in every case.

A bench connects a cell's ports by name. VGND and VNB go to ground, VPB and VPWR to the supply, and a port that the bench leaves unconnected fails the deck's rendering.

Every deck reads the device models of the kit's libs.tech/combined/sky130.lib.spice, section ``tt``. The models under libs.tech/ngspice give other delays and are never used. ngspice reads every section of a library that a ``.lib`` line names, which made loading the models the largest part of a short deck's time. Each command therefore writes the ``tt`` section alone into build/models/sky130A_tt.lib.spice, with the kit's relative paths made absolute, and the decks name that file with ``.lib``. A probe deck of one 1 ns transient of a22oi_4, not kept in the repository, took 5.0 s on one idle core through the whole library and 0.9 s through the one-section file, with the same delay. tests/test_sessions.py holds an NLDM deck's figures through the file equal to those through the whole library. A library without a ``tt`` section ended by ``.endl`` fails the command with its path.

The kit's Liberty for the corner, sky130_fd_sc_hd__tt_025C_1v80, supplies the units, the delay and slew thresholds, the slew derate and each cell's index vectors. The reader takes the header from the text before the first cell group, and a cell's index_1 and index_2 from its first delay table. It never reads a table's values. It refuses a header that lacks an attribute and index vectors that are not positive and rising. The benches need one input threshold, so unequal rise and fall input thresholds are refused too.

Simulation sessions
-------------------

A deck template in decks/ is a plain ngspice deck with Jinja2 fields. A rendered deck is one circuit and a list of points, and one ngspice session runs all of them, so the models are loaded once per deck. The control block repeats these lines for every point.

.. code-block:: text

   alterparam NAME = VALUE
   reset
   option temp = T
   tran STEP STOP 0 MAXSTEP
   meas tran ...
   echo "jetty-point K NAME=$&NAME ..."
   destroy all

``reset`` applies the altered parameters and also restores the netlist's temperature, so ``option temp`` comes after it. In the opposite order every point runs at the netlist's temperature. ``destroy all`` drops the point's vectors before the next one. The DC states deck has ``op`` in place of ``tran``.

A point is complete only when its ``jetty-point`` line prints every measure of the template as a finite number. A missing, failed or non-finite measure fails the whole deck with the deck's path and the point's index. A failed deck is not retried with other settings and is not given a default value.

Every run folder holds a .spiceinit with these lines.

.. code-block:: text

   set ngbehavior=hsa
   set ng_nomodcheck
   set num_threads=1

The last line keeps each ngspice run on one core, and ``--jobs`` decks run at once in a thread pool, one for every core by default. A caller may pass any ``concurrent.futures`` executor instead. Each running deck takes a folder of its own, build/runs/wNN, from a pool of ``--jobs`` folders and runs ``ngspice -b`` there. The deck file of a run that succeeds is deleted, and a failed deck stays in its folder beside ngspice's log.

Results are cached in build/cache.sqlite, one row per deck. The key is the SHA-256 of the deck text, the .spiceinit text and ngspice's version line. In the deck text, every ``.lib`` and ``.include`` line is replaced by the digest of the file it reads. A file's digest covers its whole text and the digests of the files that it reads, and for a ``.lib`` line only the files read inside the named section. These references are followed again at every lookup. The key therefore holds the contents of the files and not their paths, and a copied kit with the same contents hits. Within one process, a file's own text digest is reused while its modification time and size stay the same. Only the calling process writes the cache, in one transaction per finished deck, so an interrupted run keeps every deck it finished.

Each run prints to standard error how many of its decks came from the cache, then a count of decks done as each one finishes.

Fanout bench
------------

The fanout bench is the circuit of the Logical effort lab report, question 2. A source drives inv_1, which drives inv_k, which drives the device under test. inv_k has the drive strength of the device (inv_1 for x1 cells, inv_2, inv_4 or inv_8), so that the device's input edge is about the same for every cell. The device drives n copies of itself on the same pin and in the same side state, and the copies' outputs are tied to one fixed capacitor. Since the copies are identical, h = n.

Each edge has a bench of its own with its own source, one rising and one falling, so that each starts from the DC operating point of the state before it. One deck holds the benches of every h that it simulates side by side, sharing only the supply, and a point for each temperature. The models are then loaded once for all of them.

A 0 V sense source sits between the device's output and the first copy's input. The charge through it over the window, over VDD, is the pin capacitance of one copy on that edge, and the mean of the two edges is the copy's pin capacitance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - source edges, full swing
     - 10 ps, at 0.1 ns
   * - window after the source edge
     - 2 ns
   * - fixed capacitor on the copies' outputs
     - 20 fF
   * - time step and maximum step
     - 2 ps
   * - copies n for the lines
     - 1 to 6
   * - copies n of the one-point deck
     - 3
   * - unseen points h
     - 2.5, 4.5, 7 and 8

The maximum step and the window were set by a probe on nor4_1 A, a22oi_4 A1 and inv_1 at h = 1, 4 and 8 at 27 °C. With 2 ps, every delay lay within 0.08 ps of the delay with 0.5 ps, and a 4 ns window gave the same delays as 2 ns. An earlier form of the bench ran the falling edge 2 ns after the rising one in the same transient. Its second edge depended on the window before it, because internal nodes of a stack settle slowly. nor4_1 A's rising output at h = 1 was 244.8 ps after a 1 ns window, 250.2 ps after 2 ns and 267.6 ps from DC. These figures come from probe decks at 27 °C that are not kept in the repository. tests/test_effort.py ``test_edges_do_not_depend_on_the_window_or_a_finer_step`` repeats the window and step comparison on nor4_1 A at h = 1 and h = 8.

d_rise and d_fall run from the device input's crossing of the kit's delay threshold to the output's, each named for its output edge, and d is their mean. Lines of d, d_rise and d_fall against h are fitted by least squares, from at least three distinct values of h, and their residuals are kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - tau
     - slope of inv_1's d line
   * - p_inv
     - intercept of inv_1's d line over tau
   * - g of a pin
     - slope of the pin's line over tau at the same temperature
   * - p of a pin
     - intercept of the pin's line over tau at the same temperature

``calibrate`` runs the bench on inv_1. ``measure`` runs it on every pin of every other cell, in every side state that sensitises the pin, at every temperature. ``--effort-cells`` narrows the sweep to some of the measured cells, and the others get their tables without g and p, which the printed table names. It reads tau from the file that ``calibrate`` wrote, and refuses to start when that file lacks a temperature. A pin's slowest side state is the one with the largest d at h = 4. The g and p table gives each pin in its slowest state and keeps the others beside it in build/measure/effort_TAG.json, one file for each temperature. inv_1's row is calibrate's line.

The unseen points h = 7 and h = 8 use more copies. The points h = 2.5 and h = 4.5 use 2 or 4 copies and a linear capacitor on the device's output of half the pin capacitance that the sense source measured with 2 or 4 copies at the same temperature. At every unseen point, the line of each of d, d_rise and d_fall must lie within the larger of 5 % of the simulated delay and 2 ps. The worst error is printed as a share of that bound, so 1 is the limit.

As a second simulation, the bench with n = 3 also runs as a plain deck, with ``.temp``, ``.param`` and ``.meas`` and no control block, one deck for each temperature. Its d_rise and d_fall must each lie within 5 % of their own line at h = 3. inv_1's rising and falling delays differ widely, so swapped edges or an edge off by a factor of two fail this check.

A pin state that misses either check is left out of the g and p table with its pin at that temperature. ``calibrate`` and ``measure`` write their results first, then fail with a message for each temperature and pin state that missed.

The ordering of the Logical effort lab report, whose NAND2 has a lower g than its NOR2, is compared on the slowest states' g of d. It holds when the highest g of any pin of nand3_2 and nand2_8 lies below the lowest g of any pin of nor4_1. The report's figures come from a 0.4 um process, so only this order is compared.

Single-input bench
------------------

A straight ramp drives one input of the cell directly. The other inputs are tied to the supply or to ground at the levels of one side state that sensitises the pin, and a capacitor loads the output. Each grid point runs two transients in the same session, one with the input rising and one with it falling, and each starts from the DC operating point of the state before its edge.

The grid of slews and loads is the cell's index_1 and index_2 from the kit, each with the geometric midpoint of every interval added, so the kit's 7 values become 13. One deck holds every grid point of one pin in one side state at one temperature, and ``measure`` runs every side state that sensitises the pin.

The ramp's full swing lasts slew x slew_derate x VDD over the voltage between the kit's lower and upper slew thresholds, which is slew / 0.6 with the kit's thresholds and derate. Delays run from the input threshold to the output threshold, and slews between the two slew thresholds, all from the kit's header.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - input edge starts
     - at 50 ps
   * - settle window after the ramp
     - 1 ns + 8 ns x load / largest load of the grid
   * - settled output at the window's end
     - within 2 % of VDD of its new rail
   * - maximum step
     - the larger of the full ramp / 100 and the expected output edge / 50, held between 0.2 ps and 5 ps
   * - expected output edge
     - the full-swing equivalent of the same edge's slew at the grid point with the next smaller load and the same slew, or none at the smallest load
   * - end of the transient
     - 20 ps after the window

Starting each edge from DC was chosen because a chained second edge depends on how long the first one was left to settle. In a22oi_4 with A1 switching and B1 B2 = 00, the supply current after the output falls decays about as 1/t, as a node does that settles through a device in subthreshold. It is 411 nA 1 ns after the edge and 214 pA after 1 µs, against a DC leakage of 36 pA. At the smallest slew and load, the rising output's delay after a chained first edge was 58.3 ps with a 0.5 ns window, 59.3 ps with 1 ns, 60.1 ps with 2 ns and 61.5 ps with 8 ns, and 65.3 ps from DC. These figures come from ``.venv/bin/python scripts/settle_probe.py`` at 27 °C.

The deck computes each transient's maximum step itself, from the slew that the point before it printed, so that the kit's table values never enter the rule. Each point prints the step it used. A point whose output has not settled at the end of its window fails the deck, naming the deck, the point and the edge.

Each transient also records the output's last crossing of every tenth of the supply, from 0.1 to 0.9, measured from the input's 50 % crossing. They are kept beside the tables as ``crossings``, one list of nine times per grid point and output edge, and never written to Liberty. The writer's causal features take from them the time from the output's 50 % crossing to its last slew threshold crossing. A transition does not give that time, because on a single-pole edge the part from 50 % to 80 % is 66 % of the 20 % to 80 % time, not half of it. A measurement file without them, or with crossings out of the order of their edge, is refused with the command that measures the cell again.

The supply current at the window's end is compared with the DC leakage of the state that the edge leaves, and ``measure`` keeps and prints the largest ratio of each pin state. It is a record and not a rule. The architecture dropped a rule that the current fall within ten times the leakage, because internal nodes that settle through devices in subthreshold leave a 1/t current that no practical window meets and that moves no delay or slew, and signoff/pending no longer holds it.

The DC states deck drives every input from a DC source and leaves the output open. It runs an operating point in every input state and prints the output level and the supply current. tests/test_truth_table.py holds the output levels of all eight cells to their functions in cells.toml.

Multiple-input switching bench
------------------------------

An MIS arc is two inputs X and Y of one cell, taken in the catalogue's input order, an edge for each, and a side state of the other inputs. The output is evaluated where both inputs hold their initial values, where one alone has switched and where both have. The arc is 'either' when each input alone switches the output, and 'both' when only the two together do. Every other pattern is not MIS and is listed as skipped. jetty_effort/cells.py derives the arcs from the functions in cells.toml.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pairs with edges
     - Arcs with side states
   * - nand3_2
     - 6
     - 6
   * - nor4_1
     - 12
     - 12
   * - a22oi_4
     - 12
     - 20
   * - o211ai_1
     - 12
     - 16
   * - mux2i_1
     - 8
     - 8
   * - nand2_8
     - 2
     - 2
   * - all
     - 52
     - 64

Four of mux2i_1's pairs, S with A0 and with A1 on opposite edges, lie beyond the statement of work, whose MIS has both inputs switching the same way. They are measured like the others and marked in the files and the printed table.

A straight ramp drives each input of the pair, DC sources hold the side inputs, and a capacitor loads the output. Each point names a side state, a slew, a load, a temperature and either an arrival skew a or an input skew σ. One session runs four transients for it, each from the DC state before its edges.

.. list-table::
   :header-rows: 1

   * - Transient
     - Inputs
     - Maximum step
   * - coarse pass
     - X alone
     - 5 ps
   * - X alone
     - X switches, Y held
     - the point's step
   * - Y alone
     - Y switches, X held
     - the point's step
   * - both
     - X and Y, the later one placed
     - the point's step

In a single-input transient the other input is held at its initial value for an 'either' arc and at its final value for a 'both' arc. The output edge is then the same in all transients of an arc. The coarse pass gives the expected output edge, and the point's step is the larger of the full ramp / 100 and that edge's full swing / 50, held between 0.2 ps and 5 ps. In the last transient the earlier input crosses 50 % at 50 ps plus half the ramp, and the session places the other one from the single-input delays just printed, so that the input skew is s = a x slew + d_X - d_Y. A point given by σ takes s = σ x slew. The MIS output time and transition are those of the output's last crossing, so a glitch before the real edge is not taken for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - d_X, t_X, d_Y, t_Y
     - delay and transition of each input's single-input transient
   * - s, σ
     - t(Y) - t(X) between the 50 % crossings in the MIS transient, and s / slew
   * - arrival of X, arrival of Y
     - the input's 50 % crossing plus its single-input delay
   * - a, g
     - (arrival of Y - arrival of X) / slew as run, and its magnitude
   * - L, E
     - the input with the later and the earlier arrival, Y for a ≥ 0
   * - MIS delay
     - output 50 % time less X's 50 % crossing
   * - to last threshold
     - in each transient, the time from the output's last 50 % crossing to its last crossing of the slew threshold that the edge reaches last
   * - late excess, early excess
     - output 50 % time less the arrival of L, and less the arrival of E

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - earlier input's ramp starts
     - at 50 ps
   * - settle window after the later ramp
     - 1 ns + 8 ns x load / the cell's last index_2 value
   * - output at 25 ps and at the window's end
     - within 2 % of VDD of the initial and the final rail, in all three transients
   * - placed skew
     - within 0.05 ps of the asked one
   * - end of the transient
     - 20 ps after the window

The MIS transient also records the output's shoulder, where the output stops moving between its rails before it moves on. decks/shoulder.j2 takes the output's slope, marks as still every time step at which the output lies more than 2 % of VDD from both rails and moves slower than 5 % of its steepest slope, and keeps only the still steps before the output's last movement between the rails, so that the tail into the final rail is not counted. The shoulder's length is the time of those steps and its level their mean voltage, given as a share of VDD. A point whose output never stops has length 0 and no level. tests/test_mis_simulations.py ``test_shoulder_of_hand_made_waveforms`` holds both figures on a falling output that waits at 0.15 V for 0.2 ns and on one that falls straight.

A cell with a select node records its changeover too. cells.toml names the node as the output of the cell's inverter on its select input, a_283_205 on S for mux2i_1, and S is in every mux2i_1 pair, so the node switches at every point. decks/select.j2 records, in the MIS transient, when the node crosses 10 % and 50 % of its swing, timed from X's 50 % crossing, and the output's level at each, which the bench gives as a share of the output's edge (0 at the starting rail, 1 at the final one). Each of the three transients of such a cell also records the output's last crossing of every tenth of the supply, timed from the input crossing that its delay starts at. tests/test_mis_simulations.py ``test_changeover_of_hand_made_waveforms`` holds the four figures within 0.1 ps and 1e-4 of the edge on falling outputs with a shoulder above 50 %, one between the slew thresholds, one below the lower threshold and one with none.

A point fails its deck when a measure fails or is not finite, when an output misses its rails, or when the skew was not placed as asked. A single-input delay that failed thus fails the deck before any skew is placed from it. A deck holds at most 25 points of one pair, and the decks of all pairs run in one pool.

Sample and split
~~~~~~~~~~~~~~~~

``measure --samples N --seed SEED`` draws, for each pair with edges, ``scipy.stats.qmc.LatinHypercube(d=4, seed=SEED)`` points in the unit cube and maps them onto the sample space. A second generator seeded with (SEED, 0) deals the side states out in equal shares.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Range
     - Mapping of v in [0, 1]
   * - arrival skew a
     - -2 to 2
     - 2 sign(w) w² with w = 2v - 1, so about 22 % of the points have abs(a) < 0.1
   * - slew
     - 0.01 ns to 1.5 ns
     - log-uniform
   * - load
     - the cell's first to last index_2 value
     - log-uniform
   * - temperature
     - -40 °C to 125 °C
     - uniform

The hypercube points fall into two halves by the sign of a. A generator seeded with (SEED, 1) permutes each half, and the first fifth of it, rounded, moves into the test file. The directed points go to the test file as well. They are a = ±0.05 and ±0.25 at the four corners of slew and load at 27 °C, 16 points for every arc and side state. Edge points go to the training file. They are a = ±0.02, ±0.15, ±0.6, ±1.8 and ±2 at the four corners of slew and load at -40 °C, at 125 °C and at every library temperature of the run, 40 points for each temperature of each pair, with the side states dealt in turn. A run at -40, 27, 100 and 125 °C thus has 160 edge points a pair. The ends a = ±2 are edge points because the sample space ends there. On nand2_8 with A and B falling, A later, at 0.257 ns, 400.7 fF and 7.8 °C, t_MIS is 454.1 ps at a = -1.9, 465.7 ps at -1.99 and 467.0 ps at -2, and a model whose last edge points lay at ±1.8 predicted 508.2 ps at -1.99. A hypercube of a few hundred points leaves the corners nearly empty, and a model fitted without them extrapolates there, where the directed points and the libraries' corner entries lie.

``--mis-temperature T`` narrows the whole MIS sample to one temperature. The hypercube, the directed points and the edge points then all lie at T, the files' sample space says so, and the models refuse any other temperature. CI runs its sample this way at its library temperature, 27 °C. The edge temperatures are then one, and every edge point is drawn once, 40 a pair, because a leave-one-out score of a point with a twin in the training file is close to zero. The same seed gives identical files. ``--pairs`` narrows the pairs, for example to ``nand3_2,a22oi_4:A1:A2``, and ``--samples 0`` measures no MIS.

``python scripts/second_test.py --pairs nand2_8,a22oi_4:A1:A2 --seed 8`` draws a second hypercube of the same count with another seed and simulates only its test fifth into PAIR.second.json, which ``fit`` judges beside the first test file. ``--part third --seed 9`` writes PAIR.third.json the same way. The seed-8 files led to the edge points at ±2, so they count as design files, and the seed-9 files are read once the models are fixed. ``measure`` writes build/measure/mis/CELL/PAIR.train.json and PAIR.test.json, where PAIR reads like A1_rise_A2_rise. Each file holds the pair, its arcs and kinds, the seed, the sample count, the sample space and one record per point with every figure above in seconds. build/measure/mis/summary.json and the printed table give each pair's largest late excess and most negative early excess, each beside the single-input delay of its reference input. ``jetty_effort.mis.measure_points`` runs any further list of points, such as refinement points, through the same decks and cache.

A 'both' arc does not forget its earlier input within the separations run here, so its late excess does not fall to zero when the inputs lie far apart. On nand3_2 with A and B rising at 0.05 ns and 5 fF and 27 °C, B switching 1 ns after A gives a late excess of -1.83 ps, where the single-input run of B predicts 0, and 20 ns after A still -1.08 ps. With A switching last the excess is 0.00 ps. tests/test_mis_simulations.py lists the first order as a miss, and signoff/pending holds it. A probe at the same point, not kept in the repository, gave -8.8 ps (1 ns) and -10.1 ps (5 ns) on nor4_1 with A and B falling and A last, against a single-input delay of 347 ps. The cause was not looked into.

MIS models
----------

``jetty-effort fit`` reads the training file of every pair that the last MIS sample holds and fits, for each half of the pair, a model of the MIS delay and a model of the MIS output transition. The half is named by its later input L, so that a22oi_4 A1_rise_A2_rise has the halves A2_later (a ≥ 0) and A1_later. The side states of a pair share the half's models through a one-hot feature.

Targets and features
~~~~~~~~~~~~~~~~~~~~

Each model is measured from its reference input, L for a 'both' arc and E for an 'either' arc. d_MIS is the output's crossing less the reference input's crossing in the MIS run, and d_SIS and t_SIS are the delay and transition of the reference input's own single-input run at the same point. d_O is the other input's single-input delay, which every point carries and which the writer takes from that input's base table. n is the full input ramp plus t_SIS plus abs(d_SIS).

.. list-table::
   :header-rows: 1

   * - Target
     - Delay model
     - Transition model
   * - ratio
     - d_MIS / d_SIS, a candidate only where every training point has d_SIS of 10 ps or more
     - t_MIS / t_SIS
   * - difference
     - d_MIS - d_SIS in ps
     - t_MIS - t_SIS in ps
   * - scaled
     - (d_MIS - d_SIS) / n
     - (t_MIS - t_SIS) / n

.. list-table::
   :header-rows: 1

   * - Feature set
     - Features
     - Used by
   * - plain
     - g, log h, log slew, temperature in °C, side state
     - every family
   * - extended
     - the plain set, u = g x slew / n, log(ramp / t_SIS) and the square root of g
     - polynomial ridge
   * - causal
     - m / n, m_t / n, o / n, u, log(ramp / t_SIS), d_SIS / (ramp + t_SIS), temperature in °C, side state
     - Gaussian process

h is the load over L's input capacitance on its edge, measured by the single-input bench at the temperature nearest 27 °C, and ramp is the full input ramp. The side state enters as one column per state when a pair has more than one.

The causal margin m is the time from the start of L's ramp to E's arrival, d_L + ramp / 2 - g x slew, where d_L is L's single-input delay: d_O for an 'either' arc and d_SIS for a 'both' arc. For an 'either' arc E's arrival is the output's single-input crossing, so the excess changes fastest near m = 0, a place that moves with slew, load and temperature in g and stays fixed in m. The overlap o is ramp - abs(s), where s = g x slew - d_L + d_E is the input skew between the crossings. It is how long the two input ramps overlap, and it falls as they move apart whichever input crosses first. That matters on mux2i_1, whose S passes through the cell's inverter, so that S can arrive later and yet cross first. One function, ``jetty_effort.fit.features``, builds every set for training and for prediction. Every feature is clipped to the range of the points that a model was fitted on, in a boosting fold and in use alike. A leave-one-out prediction takes its point where it lies.

Causal region
~~~~~~~~~~~~~

An 'either' point with m ≤ 0 has its later input start after the output has crossed 50 % in E's own single-input run. Until L starts, the MIS transient and E's single-input transient are the same circuit with the same inputs, so d_MIS = d_SIS there. A half uses this region for its delay model when it holds at least one training point and every training point in it has d_MIS within 0.1 ps of d_SIS. The delay model is then fitted and cross-validated on the other points, and in the region it predicts d_SIS, which counts in the cross-validation score like any other prediction. A static hazard breaks the rule, as on mux2i_1 with S, and such a half does not use the region.

Transitions have a region of their own, later than the delay's, because the output's last slew threshold is crossed after its 50 % point. Its margin m_t is m plus the time from the output's 50 % crossing to its last slew threshold crossing in E's single-input run. The MIS bench records that time at every point, and the writer takes it from the single-input bench's recorded crossings, never from the transition. An 'either' point with m_t ≤ 0 has its later input start after E's output has crossed its last slew threshold, so t_MIS = t_SIS there. A transition model uses this region under the same rule, when every training point in it has t_MIS within 0.1 ps of t_SIS, and then predicts t_SIS in it. On o211ai_1 with A1 and B1 falling, A2 = 0 and C1 = 1, at 1.21 ns, 3.9 fF and 115 °C, m_t changes sign between a = 1.2 and 1.25, and t_MIS equals t_SIS, 309.0 ps, from a = 1.25 on. A 'both' point never lies in either region. The function ``jetty_effort.fit.features`` builds m_t for training and prediction alike, and m_t / n joins the causal set.

Waveform model
~~~~~~~~~~~~~~

On mux2i_1, where S is the later input of an 'either' arc, S moves the cell from one path to the other while the output is still moving, and the output can wait on a shoulder until the new path drives it. The delay is then a sawtooth in a, and its step is too narrow for a smooth model of the delay. A half whose training points hold a shoulder and record the select node's changeover therefore also takes a waveform model as a candidate. Its quantities exist at every point, shoulder or not.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Fitted on
   * - stop time
     - the select node's 10 % crossing less the reference input's crossing, over n
     - every point
   * - start time
     - the select node's 50 % crossing less the reference input's crossing, over n
     - every point
   * - stop level, start level
     - the time at which the reference input's single-input output reaches the MIS output's level at the stop or the start, over n
     - every point
   * - old-path crossing of a threshold
     - (crossing - single-input crossing) / n
     - points whose stop level lies past the threshold
   * - shoulder crossing of a threshold
     - (crossing - stop) / (start - stop)
     - points whose threshold lies between the two levels
   * - new-path crossing of a threshold
     - (crossing - start) / n
     - points whose start level has not reached the threshold

The thresholds are the output's first slew threshold, its 50 % point and its last slew threshold. The single-input output is taken as straight between its recorded tenths and as a single pole through the outer two tenths beyond them, so that it nears each rail without reaching it. A level is carried as the time at which that output reaches it, held 0.05 of the edge inside the rails, so a point with no visible shoulder has its levels near a rail.

Each quantity is a Gaussian process of the kind below on the causal set. A level and a threshold's crossings also take the stop and start times less the single-input crossing that they are placed against (the 50 % point for a level, the threshold for a crossing), over n. A segment with fewer than five training points has no model, and a prediction that falls in it takes the single-input crossing, the straight share of the shoulder or the start time. A prediction derives the three crossings from the quantities, and gives the delay as the 50 % crossing and the transition as the time between the slew thresholds. At a training point the crossings derived from its own quantities equal the measured ones, because each quantity is read from them.

Each threshold has a causal region of its own, the 'either' points whose later input starts after E's single-input output has crossed that threshold, with the margin m plus the threshold's single-input crossing less the 50 % crossing. The model uses these regions under the rule of the causal region, when every training crossing in them lies within 0.1 ps of the single-input crossing. The paths are then fitted outside them, and a threshold in its region takes the single-input crossing.

The candidate is scored with the gate's measure on each quantity's leave-one-out predictions, with plain predictions where a segment model did not see the point. Cross-validation then chooses it or another candidate for the delay and for the transition apart. A half without a shoulder never builds it. The saved model keeps each quantity's pipeline, and a model file that lacks one fails with its name and the quantity. tests/test_waveform.py holds these rules on a stand-in cell.

Selection
~~~~~~~~~

Every target is tried with every family, each on its feature sets, and with every setting below.

.. list-table::
   :header-rows: 1

   * - Family
     - Settings
   * - polynomial ridge
     - StandardScaler, PolynomialFeatures of degree 2, 3 or 4, Ridge with alpha 1e-6, 0.01, 0.1, 1 or 10
   * - gradient boosting
     - GradientBoostingRegressor with depth 2 and learning rate 0.2, at 100 or 200 trees, random_state 0
   * - Gaussian process
     - StandardScaler, GaussianProcessRegressor with a constant times a Matern kernel (nu = 2.5, one length scale per feature) plus a white-noise kernel whose level lies between 1e-10 and 0.1, normalize_y

The full measurement's fit also offered ridge of degree 5, alpha 1e-5, 1e-4 and 1e-3, and boosting at depth 3 with rate 0.1 and depth 4 with rate 0.03, and at 400 and 800 trees. It chose none of them, and they were dropped, as Results, section MIS models, gives.

Each candidate predicts every training point from a model that was not fitted on it. Polynomial ridge and the Gaussian process give their leave-one-out predictions in closed form. A ridge's follow from its hat matrix, built from the singular vectors of the centred polynomial terms with the intercept left unpenalised, and a point's left-out residual is its residual over one less its leverage. The scaler is fitted on every training point. A Gaussian process optimises its kernel once on every training point, from the initial setting and two seeded restarts, and its left-out predictions follow from the inverse of its covariance with that kernel held (Rasmussen and Williams, Gaussian Processes for Machine Learning, section 5.4.2). Gradient boosting predicts every point from the other four folds of a five-fold split, shuffled with the fit's seed. A candidate's score is the largest error over the training points, where a point's error is abs(predicted - simulated) over the larger of 5 % of abs(simulated) and 2 ps, so 1 is the gate's limit. The candidate with the lowest score is chosen, and on a tie the one listed first. The chosen pipeline is then fitted on every training point, and a chosen Gaussian process keeps the fit that scored it, which is the same. No choice of the procedure reads a test file.

A left-out point is predicted where it lies, while a boosting fold holds its points to the range of the other folds. Leave-one-out trains on one point more than a fold, and the Gaussian process's kernel has seen the point that it leaves out, so these scores are a little kinder than five folds, which favours ridge and the Gaussian process over boosting. A training point with a twin scores close to zero, which is why the sampler draws every edge point once.

``--jobs`` halves are selected at once, each in a process of its own. Every fit and prediction runs with one BLAS thread, as every ngspice run does. Without that limit, a selection on a loaded machine took 112 s where it took 7.6 s with it. scikit-learn's checks of every tree's settings are turned off during the selection, because they took a third of the boosting time. The optimiser's warnings that a kernel setting sits at its bound are not printed.

Refinement
~~~~~~~~~~

After the first selection, ``fit --refine N`` adds up to N points to each pair, 200 by default, in rounds of 50. A round ranks the pair's training points by the larger of their delay and transition left-out errors under the chosen models, takes its worst points, one for every five new points, and draws five new points around each of them. A new point keeps its parent's side state and the sign of its arrival skew, and moves by a normal step of 0.03 in each unit coordinate of the hypercube, clipped to the sample space. The generator is seeded with (seed, 2, the CRC-32 of the cell and pair names, the round), so a pair gets the same points whichever pairs are fitted beside it. The MIS bench simulates the points through the same decks and cache as the sample, and they join the training points of their half. Between rounds only the chosen models' errors are computed again, by the selection's own rule, and only for the halves that gained points in the round. After the last round, the selection runs again on every training point of each half that gained points. A half that gained none keeps its first choice, which a new selection would repeat exactly. The test file never receives a refinement point, and build/fit/CELL/PAIR.refine.json keeps the refinement points.

Saved models
~~~~~~~~~~~~

Each half's two pipelines are saved with skops as build/fit/CELL/PAIR.L_later.skops, beside a JSON file that gives the family, settings, feature set, target, causal region and scores of each model, the optimised kernel of a Gaussian process, the feature space, the sample's temperatures, the worst cross-validation points with their shoulders, and the SHA-256 digests of the training file, the refinement file and the model file. Loading checks the model file's digest and lets skops build only scikit-learn's own types and the types named in ``jetty_effort.fit.TRUSTED``: the tree structure and the five kernel types of the Gaussian process. A saved model therefore runs no other code. tests/test_fit.py holds the list to what a saved Gaussian process needs, and the loaded model's predictions to those of the pipeline that was saved.

A model refuses a temperature outside its sample's temperatures unless the caller asks for an extrapolated value, and refuses g outside 0 to 2 and a side state that the pair does not have.

Held-out check
~~~~~~~~~~~~~~

After every model is saved, ``fit`` reads each pair's test file once. Every test point, the held-out fifth and the directed points alike, is predicted from its own single-input runs, and it passes when its delay and its transition each lie within the larger of 5 % and 2 ps of the simulated ones. A half passes when all its test points do. Where measure's folder holds a second or a third test file of the pair, their points are judged the same way, and the half passes only if they pass too. The held-out cases in tests/cases/mis_held_out.toml are judged as test points of their half, when the half's sample space holds their temperature. ``python scripts/held_out_cases.py`` writes that file with the MIS bench.

build/fit/report.json gives, for each half, the family, settings, feature set, target, causal region and cross-validation scores before and after refinement of both models, the counts of training, refinement, test and directed points and of the training and test points in each causal region, the worst delay and transition errors with their points, the second and third files' and the cases' results, and the ratio of predicted d_MIS at g = 0 to d_SIS at each directed corner and side state where d_SIS is at least 10 ps. ``fit`` prints the table, how often each family, setting, feature set and target was chosen, and, for every half whose larger cross-validation score stays above 5 after refinement, its three worst cross-validation points with their shoulders.

A half that misses does not fail ``fit``, whose message names each cell with a half that missed and its worst error. Such a cell is left out of the early and late libraries. With ``--pending signoff/pending``, as ``make library`` runs it, ``fit`` fails unless every such cell has a row ``jetty-effort:fit:CELL``. ``fit --judge`` fits nothing, judges the saved models on the test files again and fails when any half misses. The lead-flip fault of signoff/ci.toml runs it on a22oi_4 (A1, A2).

Measurements
------------

Every table entry and pin figure comes from the single-input bench and the DC states deck, and is written in the kit's units.

.. list-table::
   :header-rows: 1

   * - Liberty item
     - Measurement
   * - cell_rise, cell_fall
     - delay of the rising or falling output, the largest over the side states, entry by entry
   * - rise_transition, fall_transition
     - slew of the rising or falling output, the largest over the side states, entry by entry
   * - rise_capacitance, fall_capacitance
     - charge drawn from the input source over the window of the rising or falling input, over VDD, at the grid's middle slew and middle load, the largest over the side states
   * - capacitance
     - the mean of rise_capacitance and fall_capacitance
   * - rise_power, fall_power
     - supply charge x VDD over the window, less the DC leakage of the state after the edge x VDD x the window's length, less the load's C x VDD² on a rising output, the largest over the side states, entry by entry. A side input that is high draws its gate charge from the same supply, so on a stacked cell such as nand3_2 each entry also holds the charge that the side inputs take or return on that edge. Only the sum of rise_power and fall_power stands for the cell's own energy, over a cycle.
   * - leakage_power
     - VDD x I(VPWR) at the DC operating point of each input state, with that state as its ``when``
   * - cell_leakage_power
     - the mean of leakage_power over the input states
   * - area
     - width x height of the cell's SIZE in the kit's LEF

Taking the largest value at each entry gives the slowest side state at that point, for delay and for transition separately, which is what signoff's arcs check expects of an arc without ``when``. Every side state's tables stay in build/measure beside the written ones. The middle grid point is the kit's fourth slew and fourth load. The internal energy is written in the kit's capacitance unit times its voltage unit squared.

Liberty
-------

``write`` writes one base library for each temperature in the manifest, named like the kit's, for example jetty_hd__tt_027C_1v80_base. Temperatures below zero are spelt as in n40C.

The header copies the kit's time, voltage, current, leakage power, pulling resistance and capacitive load units, its input and output thresholds, its slew thresholds and slew_derate_from_library. It sets nom_process, nom_temperature and nom_voltage, an operating_conditions group named for the corner, such as tt_027C_1v80, as the default, and a voltage_map for each of the four supplies. Two templates of the grid's size serve every table, one for delay and transition and one for power, and each table carries the cell's own index_1 and index_2.

Every cell has its area, its cell_leakage_power and a leakage_power group for each input state, and these pg pins.

.. list-table::
   :header-rows: 1

   * - pg_pin
     - pg_type
     - related_bias_pin
   * - VGND
     - primary_ground
     - VNB
   * - VNB
     - pwell
     -
   * - VPB
     - nwell
     -
   * - VPWR
     - primary_power
     - VPB

Each input pin has its direction, capacitance, rise_capacitance and fall_capacitance, with VPWR and VGND as its related power and ground pins. The output pin has its direction, its function in full as cells.toml gives it, and a max_capacitance equal to the grid's largest load.

A unate pin gets a default timing group, with related_pin, timing_sense and timing_type combinational and, entry by entry, the largest of its side states' four tables, and a default internal_power group with the largest rise_power and fall_power. A tool that ignores conditions uses these groups. A unate pin with more than one side state, such as A1 of a22oi_4, also gets one timing group and one internal_power group for each side state, each with that state's own tables and the state as its ``when``. A non-unate pin, such as S of mux2i_1, gets only the group of each side state. Every group with a ``when``, for example ``A0&!A1``, has a matching ``sdf_cond``, for example ``A0 == 1'b1 && A1 == 1'b0``. OpenSTA disables a conditional group whose ``when`` its constants make false, and the default group with it, so a gate whose side inputs are tied is timed in its own state. tests/test_liberty.py ``test_opensta_takes_the_conditional_arc_of_tied_side_inputs_and_the_slowest_of_free_ones`` shows both on a22oi_4 with tests/cases/conditional_arcs.tcl. Without sdf_cond, OpenSTA writes the two arcs of S as IOPATH lines with no COND, and read_sdf applies the second line to both.

Early and late libraries
~~~~~~~~~~~~~~~~~~~~~~~~

Beside each base library ``write`` writes jetty_hd__tt_TEMP_1v80_early and _late with the same groups. They hold inv_1, buf_1 and every cell whose MIS pairs of the catalogue all have models that met the held-out bound in build/fit/report.json. A cell with a pair that has no model, or with a half that missed, is left out and printed with its reason, and signoff/pending keeps its row ``jetty-effort:fit:CELL``.

Each side state P of an input X contributes its own single-input delay d_P and transition t_P at every grid point. A half of an MIS pair whose later input L is X adds its predictions to X's late entries, and a half whose earlier input E is X adds its predictions to X's early entries, where P is X's single-input state in the arc, the arc's side state with the other input held as the kind puts it. The predictions run over 401 arrival skews g from 0 to 2, 0.005 apart, at the entry's slew and load and the library's temperature, from the single-input runs of the measurement's tables. The grid is that fine because a shoulder's sawtooth peaks at a step less than 0.05 wide. The writer predicts 13 grid points at a time, because a Gaussian process holds a matrix of every query point by every training point. A prediction D of the MIS delay from the reference input's crossing gives the two excesses.

.. list-table::
   :header-rows: 1

   * - Kind
     - Late excess, from L's arrival
     - Early excess, from E's arrival
   * - both (reference L)
     - D - d_L
     - D - d_L + g x slew
   * - either (reference E)
     - D - d_E - g x slew
     - D - d_E

A late delay entry of P is d_P plus the largest positive late excess, and an early entry d_P plus the most negative early excess. A late transition is the greatest of t_P and the predicted MIS transitions, and an early one the least. An 'either' half gives L's late transition only the skews at which L's input crosses before the output does, that is where the late excess plus d_L is positive. Once the output has crossed before L's input, the event and its transition are E's, and E's own entries carry them. A conditional group holds its own state's entries. The default group of the late library holds the greatest entry over the pin's side states, and that of the early library the least, so early <= base <= late holds by construction. The library order check in jetty_effort/order.py reads the three libraries back and holds every delay and transition entry to that order. OpenSTA then reads the base library with the early one under ``read_liberty -min`` and the late one under ``-max`` (synth/read_min_max.tcl), and any warning or error fails, as OpenSTA's warning that a base timing group is missing from the early cell does. Yosys maps the comparator with each of the two. ``write`` removes and refuses an early and late library that fail any of these checks. A temperature whose early and late cells hold no two-input NAND or NOR gets no early or late library, because abc cannot map one. tests/test_bounds.py ``test_entries_of_nand2_8_against_a_hand_calculation`` holds the entries of both kinds to a hand calculation with a stand-in model.

The measured MIS cases of tests/cases/mis_measured.toml are held to the written libraries at 27 °C, their temperature, in jetty_effort/held.py. Each case is read from the pin's default group, or from the group of its state where the pin has no default group, by Liberty's bilinear lookup at the case's slew and load. A late analysis times the output from L's arrival and an early one from E's, so a 'both' case holds the late entry of L and an 'either' case the early entry of E, each to the simulated output time from that input's own crossing within the bound. An 'either' case whose output comes after E's arrival, as in the mux2i_1 stall of design-review row 22, must not raise E's late entry above its base entry by more than the bound. That rule reads the group of E's side state in the case's arc, because the default group's late entry also carries the late excess of the pin's other side states. tests/test_held.py holds each rule just past its limit in both directions and the lookup off the grid in both axes and beyond the last interval.

tests/faults/early_late_swapped.patch makes each early library take the late entries and each late library the early ones. signoff's faults check runs ``write`` on the patched copy of CI's build and expects the library order check to fail on a mux2i_1 arc, which the order check reaches before nand2_8 because it takes the cells in name order. In CI's sample mux2i_1 misses its held-out bound and is left out, so the patched copy fails on nand2_8 instead, and signoff/pending keeps the fault open.

The writer passes the library's temperature to the models in °C, and their guard refuses any temperature outside the sample's. tests/faults/kelvin.patch passes it in kelvin, and signoff's faults check runs ``write`` on the patched copy of CI's build, which stops at the guard.

``write`` refuses a library that lacks inv_1 or buf_1, because Yosys cannot map a netlist without them. ``measure`` adds nand2_8 as well when no named cell is a two-input NAND or NOR, judged from each cell's truth table, because abc's genlib reader cannot map without one. After writing each base library, ``write`` maps tests/cases/comparator.v with it, running synth/map.tcl in Yosys (``synth -auto-top -flatten``, then ``abc -liberty``). The library is removed and the command fails when Yosys or abc fails, or when the mapped netlist holds no cell, an internal cell or a cell that the library lacks.

With ``--sample``, ``write`` also writes a library of inv_1, buf_1 and nand3_2 whose first line is a comment naming the command, and signoff compares that library with the one in samples/. The sample is an excerpt for that comparison and is not mapped, since it holds no two-input NAND or NOR.

Written factors
~~~~~~~~~~~~~~~

``jetty-effort factors`` holds the early and late entries to ngspice runs of its own, at the named grid points of every timing group of each early and late library in ``--liberty``. The points are the grid's centre, at index 6 of 13 on both axes, and its four corners, named by slew (fast, slow) and load (light, heavy). The library's index gives the slew and load.

At each point the check runs every single-input side state of the group in the single-input bench, and every arc of every MIS pair of the cell in the MIS bench at arrival skews a of 0, ±0.1, ±0.25, ±0.5, ±1, ±1.5 and ±2, each placed from the point's own single-input runs. An arc counts for a group when its output edge is the group's and the single-input state of the group's pin in the arc is one of the group's states. The simulated delay of an MIS run for pin X is the output's crossing less X's input crossing.

.. list-table::
   :header-rows: 1

   * - Entry
     - Runs that count
     - Held to
   * - late delay of X
     - each state's single-input run, and the MIS runs in which X arrives last
     - the greatest delay
   * - late transition of X
     - the same, less the 'either' runs whose output crosses before X's input
     - the greatest transition
   * - early delay of X
     - each state's single-input run, and the MIS runs in which X arrives first
     - the least delay
   * - early transition of X
     - the same runs
     - the least transition

Two further sets of runs follow the sweep, and every one of them counts like the sweep's. The first is the writer's own extremes. For each half of each arc at the point, jetty_effort/bounds.py ``extreme_skews`` gives the skews g of the writer's grid at which it took the greatest late excess, the greatest late transition, the least early excess and the least transition, each with its two neighbours on the grid. The writer and the check read these from the same function. The check runs them at a = g in the half whose later input is the arc's second and at a = -g in the other, in the same batch as the fixed skews, and a skew that the sweep already holds is not run again.

The second is a bisection in rounds. In each half of each arc at the point, the runs are taken in order of a, with a = 0 in both halves. An interval wider than 0.005 gets its midpoint simulated when its ends differ by more than the bound of either end, or when it is one side of an interior extreme, a run that lies more than 0.1 ps above or below both its neighbours. The difference is read on the transition and on the delay from the input that the output follows, L for 'both' and E for 'either'. The delay from the other input carries the arrival spread g x slew as well, which is linear in a and would bisect every interval at a slow input, so only its interior extremes count. Each round's midpoints of every pair run as one batch, and the rounds end when no interval asks for a midpoint.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - width below which an interval is not split
     - 0.005 in a
   * - resolution of an interior extreme
     - 0.1 ps, the fit's causal-region rule
   * - bisection runs in one half of one arc at one point
     - at most 96

A half whose next round would pass 96 runs stops. Every entry that its runs feed then fails, whatever its share of the bound, and its line names the half. ``factors`` prints the number of runs at the fixed skews, at the writer's extremes and in the bisection at each temperature.

Skew 0 counts for both inputs. Each entry must lie within the larger of 5 % and 2 ps of the value it is held to. ``factors`` prints the worst entry of each group and kind with its share of the bound and the run that set the value, writes every entry into BUILD/factors/report.json, and fails when an entry misses. The report names each cell that missed at each temperature, with the fit's digest. ``write`` leaves such a cell out of that temperature's early and late libraries while BUILD/fit/report.json is unchanged, and a later report of the same fit keeps the cells that an earlier one named. ``make library`` runs ``factors`` after ``write``, and when it fails writes again and runs it once more, which must pass. With no early and late library written, ``make library`` prints that the check has no entry to hold.

The sweep reaches a = ±2 because the writer takes g from 0 to 2, and a model's extreme there is a real one. tests/test_mis_simulations.py ``test_written_factors_of_a22oi_4_a1_rising_at_the_centre_against_plain_decks`` runs the sweep of a22oi_4 A1 rising, with the output falling, at the centre at 27 °C and repeats the run that set each of its early and late delays as three plain decks, within 0.05 ps. CI runs the check at the centre and the slow-heavy corner at 27 °C.
