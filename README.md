# jetty-effort

jetty-effort characterises sky130_fd_sc_hd cells by the method of logical effort and writes Liberty that OpenSTA and Yosys read. It simulates the cells' Magic-extracted netlists in ngspice with the kit's combined device models at the tt corner. `calibrate` runs the fanout bench of the Logical effort lab report (question 2) on inv_1 and fits tau and p_inv at each temperature. `measure` runs the same bench on every pin of the other cells in every side state that sensitises it, for g and p, and builds 13 by 13 NLDM tables of every pin state, with pin capacitance, leakage in every input state and internal energy. `measure` also samples multiple-input switching (MIS) on every pair of inputs that switch together, on a seeded Latin hypercube, and writes training and test files for the fit. `fit` models the MIS delay and output transition of every pair with scikit-learn, chooses each model by cross-validation, and judges it once on the held-out test points. `write` turns the single-input measurements into a base library per temperature, and the MIS models into an early and a late library beside it. `factors` holds the early and late entries to direct ngspice sweeps of arrival skew. SDF, specify blocks and the datasheet are not built yet, and signoff/pending lists them.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Python environment it needs into .venv and keeps pip's output in .venv/install.log, which it prints only when the install fails.

| command | what it does |
|---|---|
| `make library` | extracts the netlists, runs `calibrate` and `measure` on all eight cells at -40, 27, 100 and 125 °C with 400 MIS points of every pair, runs `fit` with 200 refinement points of every pair, writes the four base libraries with their early and late libraries in out/lib and the sample in build/sample, and runs `factors` at every grid corner and centre |
| `make check` | extracts the netlists and runs the tests |

`make library CELLS=nand3_2 LIBRARY_TEMPS=27 SAMPLES=150 PAIRS=nand3_2:A:B JOBS=8` sets the cells, the library temperatures, the MIS points of each pair, the MIS pairs and the number of ngspice runs at once. FACTOR_POINTS=centre,slow-heavy sets the grid points of `factors`. SEED sets the seed of the MIS sample and the fit, 7 by default, REFINE the refinement points of each pair, 200 by default, and MIS_TEMPERATURE narrows the MIS sample to one temperature, as `measure --mis-temperature` does. `make signoff` runs `make library` and then `signoff run signoff/jetty.toml` on the four libraries. `make check` runs the tests with pytest-xdist, a test file to each of TEST_WORKERS workers, which defaults to JOBS, and `make check JOBS=2` passes the number of ngspice runs at once on to each test. JOBS defaults to the number of cores. EFFORT_CELLS narrows the fanout sweep to some of the cells, as `measure --effort-cells` does.

After `make`, the command is .venv/bin/jetty-effort, and the five steps can also be run one at a time in the order below.

```
.venv/bin/jetty-effort calibrate --kit sky130A --corner tt --temps -40,27,125
.venv/bin/jetty-effort measure --cells nand3_2,nor4_1 --temps 27
.venv/bin/jetty-effort fit --refine 200
.venv/bin/jetty-effort write --liberty out/lib --sample build/sample
.venv/bin/jetty-effort factors --liberty out/lib --points all
```

Each reads the files of the one before it from build/, so a run can stop and resume between them. ngspice results are cached in build/cache.sqlite. `--help` lists every option of a command with its default, and `--version` prints the version.

## Commands

| command | reads | writes |
|---|---|---|
| `calibrate` | BUILD/extracted | BUILD/calibrate/CORNER.json |
| `measure` | BUILD/extracted, BUILD/calibrate/CORNER.json | BUILD/measure/CELL/TAG.json, the g and p table in BUILD/measure/effort_TAG.json, BUILD/measure/manifest.json, the MIS training and test files in BUILD/measure/mis/CELL/, and their summary BUILD/measure/mis/summary.json |
| `fit` | BUILD/measure/mis/CELL/PAIR.train.json, and then PAIR.test.json once | the models and the refinement points in BUILD/fit/CELL/, and the held-out report BUILD/fit/report.json |
| `write` | BUILD/measure, BUILD/fit/report.json, the models in BUILD/fit/CELL/ and BUILD/factors/report.json | one base, early and late library per temperature in `--liberty`, and the sample in `--sample` |
| `factors` | BUILD/measure, BUILD/fit/report.json, BUILD/extracted and the early and late libraries in `--liberty` | the written-factors report BUILD/factors/report.json |

BUILD is `--build`, build by default, and the netlists are read from BUILD/extracted unless `--netlists` names another folder. Every command checks all of its options before it prints a line or starts a run.

`calibrate` takes -40, 27 and 125 °C by default and `measure` takes 27 °C. Both add 100 °C, the comparison corner at which the kit ships its other tt tables, when the temperatures lie on both sides of it, and say so. Both refuse a temperature outside -40 to 125 °C, a temperature named twice, and two temperatures that share a Liberty tag such as 027C. `measure` needs tau at each of its temperatures from `calibrate`, and refuses to start without it.

`measure --samples 400 --seed 7` draws 400 Latin hypercube points for each pair of inputs with an edge each, over arrival skew, slew, load and temperature, and deals the side states out in equal shares. It adds 16 directed points for every arc and side state to the test file and 40 edge points, at a = ±0.02, ±0.15, ±0.6, ±1.8 and ±2 and the slew and load corners, for each of -40 °C, 125 °C and every library temperature to the training file, runs each point's two single-input transients and its MIS transient in one ngspice session, and moves a fifth of each half of the sample into the test file. It prints the seed, a table of each pair's largest late excess and most negative early excess, and the time the sample took. `--pairs` names the pairs to sample, as `all` (the default), `none`, or a comma list of cells and CELL:X:Y pairs such as `a22oi_4:A1:A2`, and `--samples 0` samples none. The same seed gives the same files. `--mis-temperature 27` puts the whole MIS sample at one temperature, as CI does, and the models fitted to it then refuse any other. Each MIS point also records the shoulder of its MIS output, where the output stops between its rails before it moves on, and each transient the time from the output's 50 % crossing to its last slew threshold crossing. The single-input tables keep the output's crossing of every tenth of the supply beside them, which Liberty does not carry.

`fit --refine 200 --seed 7` fits a delay model and a transition model to each half of every pair in the MIS sample, the half being the points whose later input is the same. It chooses between polynomial ridge, gradient boosting and a Gaussian process, their settings, feature sets and three targets by cross-validation, leave-one-out in closed form for ridge and the Gaussian process and five folds for boosting, adds up to 200 refinement points to each pair near the worst cross-validation errors, and chooses again. The delay model of an 'either' half predicts the single-input delay where the later input starts after the output's single-input crossing, and its transition model the single-input transition where the later input starts after the output's last slew threshold crossing, each when every training point there shows it. It then reads each test file once, and a second or third test file where `python scripts/second_test.py` wrote one, and prints, for each half, the chosen delay model, its cross-validation scores before and after refinement, the point counts and the worst test errors as shares of the bound, the larger of 5 % and 2 ps. It checks that every test file exists and parses before the fit starts. It judges the held-out cases of tests/cases/mis_held_out.toml as test points of their halves, prints how often each family, setting, feature set and target was chosen, and names each half whose cross-validation score stays above 5 with the shoulders of its worst points. A half that misses does not fail `fit`. It prints the cells with such a half, and with `--pending signoff/pending` it fails unless each has a row `jetty-effort:fit:CELL`. `fit --judge` fits nothing and judges the saved models again, with `--jobs` pairs at once, failing when a half misses. `--pairs` narrows the pairs as for `measure`, and both `fit` and `fit --judge` print the pairs they take and the pairs they skip. The models are saved with skops, whose loader builds only scikit-learn's types and the tree and kernel types that jetty_effort/fit.py names, so loading a model runs no code from the file.

`measure` prints the g and p table, each pin in its slowest side state. A pin state whose line misses the unseen-h check or the one-point deck is left out of the table, and `measure` fails after it has written everything else.

`measure` adds inv_1 and buf_1 to the named cells, because abc cannot map a library without an inverter and a buffer. It also adds nand2_8 when no named cell is a two-input NAND or NOR, because abc's genlib reader needs one. It prints one line naming the cells it added and why.

The manifest records the kit, the corner, and every cell with the temperatures at which it was measured. A new `measure` adds its cells and temperatures to the manifest and keeps what was measured before. It refuses a build folder whose manifest holds another kit or corner, and a temperature whose tag an earlier temperature already has.

`write` takes the kit and corner from the manifest and runs no ngspice. It writes one base library per temperature from the cells measured at that temperature, and prints each library's path with its cells. It checks every measurement file before it writes anything, so a truncated or edited file stops it with the file's name and the key at fault. Beyond the structure, it refuses an index_1 or index_2 that does not rise strictly through positive values, a pin capacitance or transition that is zero or negative, and a cell_rise or cell_fall entry below minus half the full ramp of its input edge at that row's slew, because the output cannot cross before its input starts to move. Any other wrong value, such as an energy, a leakage or a delay that is too large, goes into the library unchecked. It also refuses a measurement file in a cell folder that the manifest does not list, and names the `measure` commands that list it again. It maps the comparator in tests/cases with Yosys and abc on every base library it writes, and removes and refuses a library that cannot be mapped, quoting Yosys's error lines.

Beside each base library, `write` writes jetty_hd__tt_TEMP_1v80_early and _late, from the cells whose every MIS pair of the catalogue has models that met their held-out bound in BUILD/fit/report.json, and inv_1 and buf_1, which have no MIS pair. It prints every other cell with its reason. A late entry is the greatest, over the side states of its group, of the single-input delay and that delay plus the positive late excess that the models predict over arrival skews g from 0 to 2. An early entry is the least, with the negative early excess. Transitions take the greatest and the least of the single-input and the predicted MIS transitions, except that an 'either' half gives its later input's late transition only the skews at which that input crosses before the output does. A missing model of such a cell, or a library temperature outside a model's, stops `write` with the arc's name. Every early and late library is held to the library order check, early <= base <= late on every delay and transition entry. OpenSTA must read it beside the base library, early with `read_liberty -min` and late with `-max`, with no warning or error, and Yosys must map the comparator with it. An early and late library that fails any of these is removed and refused. At the temperature of tests/cases/mis_measured.toml, `write` holds each measured MIS case of a written cell to the libraries at the case's slew and load. A 'both' case's late entry of L must reach the simulated output time from L's crossing, less the bound, an 'either' case's early entry of E must reach down to the output time from E's crossing, plus the bound, and an 'either' case whose output comes after E's arrival must not raise E's late entry above its base entry by more than the bound. Each case prints a line, and a case that misses is printed as MISS and does not fail `write`. When no cell of the early and late libraries is a two-input NAND or NOR, abc could not map them, so `write` writes none at that temperature and says so. Without BUILD/fit/report.json, `write` writes base libraries alone and says so.

`factors --liberty out/lib` is the written-factors check. At each named grid point of every timing group of every early and late library, it runs each single-input side state of the group and every MIS arc of the group's pin on the group's output edge at arrival skews 0, ±0.1, ±0.25, ±0.5, ±1, ±1.5 and ±2, placed from the point's own single-input runs. It also runs each half at the skews where the writer took its extremes, with their neighbours on the writer's grid, and bisects down to 0.005 every interval whose ends differ by more than the bound or that brackets an interior extreme (doc/method.rst, Written factors). A late entry is held to the greatest simulated delay or transition from the pin's own input crossing over the runs where the pin arrives last, and an early entry to the least over those where it arrives first. Skew 0 counts for both, and an 'either' run whose output crosses before the later input does gives that input's late transition nothing. Each entry must lie within the larger of 5 % and 2 ps. `--points` takes all, the default, or a comma list of centre, fast-light, fast-heavy, slow-light and slow-heavy. The command prints the worst entry of each group with the run that set its extreme, and writes every entry into BUILD/factors/report.json. It fails when an entry misses, and the next `write` leaves that cell out of that temperature's early and late libraries as long as the fit is the same. `make library` then writes again and runs the check once more. With `--pending signoff/pending`, every cell that misses needs a row jetty-effort:factors:CELL.

With `--sample`, `write` also writes a library of inv_1, buf_1 and nand3_2 whose first line gives the whole command, `--build` included. The sample needs a folder other than `--liberty`, where it would replace the library of the same temperature. When one of these cells was not measured at a temperature, it prints one line that says so, writes no sample for that temperature and removes an earlier one, and still exits with 0.

## Failures and interruption

A failed ngspice run stops the command with a message that quotes ngspice's first error line and names the log. The deck and its log stay in its run folder, build/runs/wNN. No failed run is retried.

Ctrl-C (SIGINT) and SIGTERM end every running ngspice, leave no log of the decks they ended, print one line and exit with 128 plus the signal's number. Only the parent process writes the cache, in one transaction per finished deck, so every finished deck is kept and the next run takes it from the cache.

Every command that simulates checks the cache when it opens it. A cache that is cut short or overwritten stops the command with a message that names it. Remove the file or move it aside, and the next run starts a new cache and simulates every deck that it needs again.

A command that runs on part of a build, some temperatures, cells or pairs, keeps what it does not run.

| command | keeps | replaces |
|---|---|---|
| `calibrate` | tau at every temperature of CORNER.json that it does not run | tau at the temperatures it runs |
| `measure` | the manifest's other cells and temperatures, and the other pairs of the MIS summary | the files of the cells and temperatures it runs, and the training and test files of the pairs it samples |
| `fit --pairs` | the saved models of the other pairs of the MIS summary, which it judges again into the report | the models of the pairs it fits |
| `write` | nothing | every base, early and late library and sample of the manifest's temperatures |
| `factors --temps` | the cells that an earlier report of the same fit left out | the entries of the temperatures it checks |

`fit` saves its models in BUILD/fit.partial and moves that folder into the place of BUILD/fit only once the report is complete, so a fit that stops leaves the models and the report that were there before. When a manifest is lost or garbled, its message names the `measure --samples 0` commands that list every cell of BUILD/measure again from the cache, and `write` refuses measurement files that the manifest does not list until that is done.

## Sign-off

The project needs the command `signoff`, which is installed on the machine. `signoff extract` writes the netlists that the project characterises, and `signoff run` judges the written libraries against fresh ngspice runs and the kit's own tables.

| configuration | corners | cells | run by |
|---|---|---|---|
| signoff/jetty.toml | tt at -40, 27, 100 and 125 °C | all eight | `make signoff` |
| signoff/ci.toml | tt at 27 °C | all eight | CI, whole |
| signoff/extraction.toml | tt at 27 and 100 °C | all eight | the extraction choice, with `-D parasitics=rc -D lib=FOLDER` |

Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, a row each.

## CI

`.ci/run` installs what it needs, runs `make check`, builds CI's sample afresh and runs `signoff run signoff/ci.toml` on it whole. It prints signoff/pending and the wall time of each stage: tests, calibrate, logical effort, NLDM, MIS sample, fit, write, written factors and signoff. CI's sample holds what its gates and faults need.

| part | CI's sample | what needs it |
|---|---|---|
| NLDM tables | all eight cells at 27 °C | the kit median, which signoff takes over the whole library |
| fanout sweep | nand3_2 and nor4_1 | the unseen-h gate and the one-point deck, and the order of NAND and NOR g |
| MIS sample | 150 points a pair at 27 °C, the eight pairs of mux2i_1, both pairs of nand2_8 and a22oi_4 A1 and A2 | the held-out gate, the swapped-library fault on mux2i_1, abc's mapping of the early and late libraries, and the lead-flip fault on a22oi_4 |
| fit | 200 refinement points a pair | the held-out gate |
| written factors | the centre and the slow-heavy corner of every group at 27 °C | the written-factors gate |

The fanout sweep leaves out buf_1, a22oi_4, o211ai_1, mux2i_1 and nand2_8 in CI, because no gate or fault of CI's needs their g and p and a22oi_4 alone took more than half of the sweep's time. The release run, `make signoff`, sweeps every cell. At commit 1068c3c CI took 2772 s on two idle cores, and Results, section CI on two cores, gives each stage.

## Documents

| document | contents |
|---|---|
| doc/method.rst | the benches and measurements as built |
| doc/results.rst | tau, p_inv, the kit median, costs and times, each with the run that made it |
| doc/design_review.rst | the design review's findings with their fixes and covering tests |
