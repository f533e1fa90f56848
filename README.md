# jetty-effort

jetty-effort characterises sky130_fd_sc_hd cells by the method of logical effort and writes Liberty that OpenSTA and Yosys read. It simulates the cells' Magic-extracted netlists in ngspice with the kit's combined device models at the tt corner. `calibrate` runs the fanout bench of the Logical effort lab report (question 2) on inv_1 and fits tau and p_inv at each temperature. `measure` builds 13 by 13 NLDM tables of every pin in every side state that sensitises it, with pin capacitance, leakage in every input state and internal energy. `write` turns them into a base library per temperature. Multiple-input switching, the early and late libraries, SDF, specify blocks and the datasheet are not built yet; signoff/pending lists them.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Python environment it needs into .venv.

| command | what it does |
|---|---|
| `make library` | extracts the netlists, runs `calibrate` at -40, 27 and 125 °C, measures nand3_2 with the support cells inv_1 and buf_1 at 27 °C, and writes out/lib and the sample in build/sample |
| `make check` | extracts the netlists and runs the tests |

`make library CELLS=nand3_2 LIBRARY_TEMPS=27 JOBS=8` sets the cells, the library temperatures and the number of ngspice runs at once.

The commands can also be run one at a time.

```
jetty-effort calibrate --kit sky130A --corner tt --temps -40,27,125
jetty-effort measure --cells nand3_2 --temps 27
jetty-effort write --liberty out/lib
```

Each reads the files of the one before it from build/, so a run can stop and resume between them. ngspice results are cached in build/cache.sqlite.

## Sign-off

The project needs the command `signoff`, which is installed on the machine. `signoff extract` writes the netlists that the project characterises, and `signoff run signoff/ci.toml` judges the written library against fresh ngspice runs and the kit's own tables. Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, a row each.

## Documents

| document | contents |
|---|---|
| doc/method.rst | the benches and measurements as built |
| doc/results.rst | tau, p_inv, the kit median, costs and times, each with the run that made it |
| doc/design_review.rst | the design review's findings with their fixes and covering tests |
