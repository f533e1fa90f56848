Method
======

jetty-effort measures sky130_fd_sc_hd cells in ngspice and writes what it finds as Liberty. ``calibrate`` fits tau and p_inv of inv_1 with the fanout bench of the Logical effort lab report (question 2). ``measure`` builds the single-input tables, pin capacitance, leakage and internal energy of each cell, and ``write`` turns them into a base library per temperature. The sections below describe the benches as they are built.

Netlists and models
-------------------

Every bench simulates the flat netlist that ``signoff extract`` writes to build/extracted, with the port order of the kit's schematic. The extraction is ``parasitics = "c"``, set in signoff/ci.toml, and signoff simulates the same netlist when it judges the library. The device models are the kit's combined library, libs.tech/combined/sky130.lib.spice, section ``tt``. The models under libs.tech/ngspice give other delays and are never used.

The kit's Liberty for the corner, tt_025C_1v80, gives the units, the delay thresholds, the slew thresholds, the slew derate and each cell's index_1 and index_2. The reader stops at the first cell group for the header and takes a cell's two index vectors from its first delay table. It never reads a table's values.

Simulation sessions
-------------------

A deck template in decks/ is a plain ngspice deck with Jinja2 fields. A rendered deck is one circuit and a list of points, and one ngspice session runs all of them. For each point the control block repeats the same steps.

.. code-block:: text

   alterparam NAME = VALUE
   reset
   option temp = T
   tran STEP STOP 0 MAXSTEP
   meas ...
   echo "jetty-point K NAME=$&NAME ..."
   destroy all

``option temp`` follows ``reset``, because ``reset`` restores the netlist's temperature. A point is complete only when every measure of its template is printed and finite. A missing or failed measure fails the deck with its path and the point's index, and the deck and its log stay in the run folder.

Each run folder holds a .spiceinit with ``ngbehavior=hsa``, ``ng_nomodcheck`` and ``num_threads=1``, so that one ngspice run uses one core. Decks run in a thread pool ``--jobs`` wide, and each running deck has a folder of its own, build/runs/wNN. Progress is printed as decks done of the total.

Results are cached in build/cache.sqlite. The key is the SHA-256 of the deck text with every ``.lib`` and ``.include`` line replaced by a digest of the file it reads, followed through each section and include each time. The .spiceinit text and ngspice's version line are part of the key too. Only the parent process writes the cache, one transaction per finished deck.

Fanout bench
------------

A source drives inv_1, which drives inv_k, which drives the device under test. inv_k matches the device's drive (inv_1, inv_2, inv_4 or inv_8), so that its input edge is about the same for every cell. The device drives n copies of itself on the same pin and in the same side state, and the copies' outputs share one fixed capacitor.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - source ramp, full swing
     - 10 ps
   * - first edge (device input rising)
     - 0.1 ns
   * - window of each edge
     - 2 ns
   * - fixed capacitor on the copies' outputs
     - 20 fF
   * - maximum step
     - 0.5 ps
   * - copies for the lines
     - 1 to 6
   * - copies for the one-point deck
     - 3

A 0 V source in series with the first copy's input measures the charge that a copy draws over each edge. The pin capacitance of a copy is the mean of the two charges over VDD. With identical copies h = n. d_rise and d_fall run from the device input's 50 % crossing to the output's, and d is their mean. Lines of d, d_rise and d_fall against h are fitted by least squares. On inv_1 the slope of d is tau and its intercept over tau is p_inv. For any other pin g and p are the slope and intercept over tau.

The unseen points are h = 7 and 8, with more copies, and h = 2.5 and 4.5, with 2 or 4 copies and a linear capacitor of half a copy's pin capacitance measured in the same bench at the same temperature. At every unseen point the error of each line, d, d_rise and d_fall, must be at most the larger of 5 % of the measured delay and 2 ps.

As a second simulation, the bench with 3 copies runs as a plain deck with ``.temp``, ``.param`` and ``.meas`` and no loop. Its d_rise and d_fall must each lie within 5 % of their own fitted line. inv_1's two edges differ by about a factor of two, so a swap of edges fails.

Single-input bench
------------------

A straight ramp drives one input, the other inputs sit in a side state that sensitises it, and a capacitor loads the output. One transient holds both edges, the input rising first.

The grid is the cell's index_1 and index_2 from the kit, each with the geometric midpoint of every interval added, 13 by 13. The ramp's full swing lasts slew / (0.8 - 0.2) x slew_derate, from the kit's slew thresholds. Delays run from 50 % to 50 % and slews from 20 % to 80 %.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - first edge starts
     - 50 ps
   * - window of each edge
     - ramp + 0.5 ns + 6 ns x load / last load of the grid
   * - maximum step
     - ramp / 100, held between 0.2 ps and 5 ps
   * - settled output at a window's end
     - within 2 % of the rail, or the deck fails

A deck holds the 169 points of one pin in one side state at one temperature. Every side state that sensitises the pin is measured.

.. list-table::
   :header-rows: 1

   * - Liberty item
     - Measurement
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - entry by entry, the largest over the side states, so that each entry is the slowest state at that point
   * - rise_capacitance, fall_capacitance
     - charge from the input source over the rising or falling input edge, over VDD, at the grid's middle slew and load, the largest over the side states
   * - capacitance
     - the mean of rise_capacitance and fall_capacitance
   * - rise_power, fall_power
     - supply charge x VDD over the edge's window, less the supply current at the window's end x VDD x the window, less the load's C VDD² on a rising output, the largest over the side states
   * - leakage_power, cell_leakage_power
     - DC operating point in every input state, VDD x I(VPWR), and the mean over the states

The DC states deck that gives leakage also gives each state's output level, and a test holds every level to the cell's function.

Liberty
-------

A base library is named like the kit's, for example jetty_hd__tt_027C_1v80_base. Its header takes the units, thresholds and slew derate from the kit's header, and sets nom_temperature, nom_voltage and the operating conditions to the corner. Tables use 13 by 13 templates with the cell's own index vectors in every table. Every cell has its area from the kit's LEF, pg pins, leakage in every state, pins with direction and capacitance, and an output with its function in full. A unate pin has one timing group and one internal_power group with the slowest state. A non-unate pin, such as mux2i_1 S, has one group per side state, with its ``when`` and a matching ``sdf_cond``. ``write`` refuses a library that lacks inv_1 or buf_1.
