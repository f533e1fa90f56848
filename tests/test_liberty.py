import os
import re
import subprocess
from pathlib import Path

import pytest

from jetty_effort.bench import temperature_tag
from jetty_effort.cells import load_catalogue
from jetty_effort.kit import open_kit
from jetty_effort.liberty import LibertyError, library_name, timing_groups, write_library
from synthetic import crossings

SIZE = 13
CASES = Path(__file__).resolve().parent / "cases"


def table(offset):
    return [[offset + row + column / 100 for column in range(SIZE)] for row in range(SIZE)]


def measured(cell):
    pins = {}
    for number, pin in enumerate(cell.inputs):
        states = []
        for state in cell.side_states(pin):
            tables = {name: table(10 * number + index) for index, name in enumerate(
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"))}
            states.append({"state": dict(state.values), "label": state.label, "sense": state.sense,
                           "when": state.when, "sdf_cond": state.sdf_cond,
                           "capacitance": {"rise": 0.002, "fall": 0.0018}, "tables": tables,
                           "crossings": crossings(tables)})
        pins[pin] = {"states": states}
    leakage = [{"state": state, "output": 0.0, "leakage": 0.01 + index} for index, state in enumerate(cell.states())]
    return {"cell": cell.name, "index_1": [0.01 * 1.5 ** i for i in range(SIZE)],
            "index_2": [0.0005 * 1.6 ** i for i in range(SIZE)], "pins": pins, "leakage": leakage}


@pytest.mark.parametrize("temperature, tag", [(-40, "n40C"), (27, "027C"), (100, "100C"), (125, "125C")])
def test_names(temperature, tag):
    assert temperature_tag(temperature) == tag
    assert library_name("tt", temperature, 1.8) == f"jetty_hd__tt_{tag}_1v80_base"


def test_timing_groups_of_unate_and_non_unate_pins():
    catalogue = load_catalogue()
    assert len(timing_groups("A", measured(catalogue["nand3_2"])["pins"]["A"])) == 1
    groups = timing_groups("S", measured(catalogue["mux2i_1"])["pins"]["S"])
    assert sorted(group["sense"] for group in groups) == ["negative_unate", "positive_unate"]
    assert all(group["when"] and group["sdf_cond"] for group in groups)


@pytest.mark.parametrize("missing", ["inv_1", "buf_1"])
def test_library_without_a_support_cell_is_refused(tmp_path, missing):
    catalogue = load_catalogue()
    cells = {catalogue[name].name: measured(catalogue[name]) for name in ("inv_1", "buf_1", "nand3_2")
             if name != missing}
    with pytest.raises(LibertyError, match=missing):
        write_library(tmp_path / "lib.lib", open_kit(), catalogue, cells, 27.0)


def test_written_library_reads_back(tmp_path):
    catalogue = load_catalogue()
    cells = {catalogue[name].name: measured(catalogue[name]) for name in ("inv_1", "buf_1", "mux2i_1")}
    path = write_library(tmp_path / "lib.lib", open_kit(), catalogue, cells, 27.0)
    text = path.read_text()

    assert text.count("{") == text.count("}")
    assert 'function : "(!A)";' in text
    assert 'function : "(!((A0&!S)|(A1&S)))";' in text
    assert "nom_temperature : 27;" in text
    timing = re.findall(r"timing \(\) \{(.*?)cell_rise", text, flags=re.S)
    # inv_1 A, buf_1 A, mux2i_1 A0 and A1 with a default group and two states each, and S with its two states
    assert len(timing) == 1 + 1 + 3 + 3 + 2
    assert sum("when :" in group for group in timing) == 2 + 2 + 2
    assert all(("when :" in group) == ("sdf_cond :" in group) for group in timing)

    # the entry at the fourth slew and fifth load of inv_1's cell_fall
    inverter = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):text.index('cell ("sky130_fd_sc_hd__buf_1")')]
    block = re.search(r"cell_fall \(\w+\) \{\s*index_1\(\"([^\"]+)\"\);\s*index_2\(\"([^\"]+)\"\);\s*values\((.*?)\);",
                      inverter, flags=re.S)
    index_1 = [float(value) for value in block.group(1).split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", block.group(3))]
    assert index_1[3] == pytest.approx(0.01 * 1.5 ** 3)
    assert rows[3][4] == pytest.approx(1 + 3 + 4 / 100)
    assert 'related_pin : "A";' in inverter and "timing_sense : negative_unate;" in inverter


def test_a_unate_pin_with_side_states_has_a_default_group_and_one_group_per_state():
    cell = load_catalogue()["a22oi_4"]
    pin = measured(cell)["pins"]["A1"]
    for number, state in enumerate(pin["states"]):
        state["tables"] = {name: table(number) for name in state["tables"]}
    groups = timing_groups("A1", pin)
    assert [group["when"] for group in groups] == [None] + [state.when for state in cell.side_states("A1")]
    assert [group["sdf_cond"] for group in groups] == [None] + [state.sdf_cond for state in cell.side_states("A1")]
    assert groups[0]["states"] == pin["states"]
    assert [group["states"] for group in groups[1:]] == [[state] for state in pin["states"]]


def a22oi_4_with_a_delay_per_state(path):
    """A library whose a22oi_4 arcs take 0.1 ns in their first side state, 0.2 ns in the second and so on."""
    catalogue = load_catalogue()
    cells = {}
    for short in ("inv_1", "buf_1", "a22oi_4"):
        data = measured(catalogue[short])
        for pin in data["pins"].values():
            for number, state in enumerate(pin["states"]):
                state["tables"] = {name: [[0.1 * (number + 1) + 0.001 * column for column in range(SIZE)]
                                          for _ in range(SIZE)] for name in state["tables"]}
        cells[catalogue[short].name] = data
    return write_library(path, open_kit(), catalogue, cells, 27.0)


def test_opensta_takes_the_conditional_arc_of_tied_side_inputs_and_the_slowest_of_free_ones(tmp_path):
    states = [state.label for state in load_catalogue()["a22oi_4"].side_states("A1")]
    assert states == ["A2=1,B1=0,B2=0", "A2=1,B1=0,B2=1", "A2=1,B1=1,B2=0"]
    library = a22oi_4_with_a_delay_per_state(tmp_path / "lib.lib")
    found = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "conditional_arcs.tcl")], capture_output=True,
                           text=True, env={**os.environ, "LIBERTY": str(library)}, timeout=120)
    assert found.returncode == 0, found.stderr
    arrivals = dict(line.split() for line in found.stdout.splitlines() if line.startswith(("tied ", "free ")))

    # held has B1 = 0 and B2 = 1, the second state; open leaves B1 free with B2 = 0, the first and third states
    assert float(arrivals["tied"]) == pytest.approx(0.2, abs=0.005)
    assert float(arrivals["free"]) == pytest.approx(0.3, abs=0.005)
