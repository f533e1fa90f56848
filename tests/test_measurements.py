import json
import math
import random
import shutil
import re

import pytest

from jetty_effort import cli
from jetty_effort.bench import InputError
from jetty_effort.cells import PREFIX, load_catalogue
from jetty_effort.kit import open_kit
from jetty_effort.measurements import Manifest, check_measured
from jetty_effort.netlists import Thresholds
from jetty_effort.nldm import TABLES
from synthetic import calibration_entry, crossings, effort

SIZE = 13
CATALOGUE = load_catalogue()


def synthetic(cell, temperature):
    """A measure result of the right shape; its values are placeholders for the writer's input checks."""
    table = [[1.0 + row + column / 100 for column in range(SIZE)] for row in range(SIZE)]
    pins = {}
    for pin in cell.inputs:
        pins[pin] = {"states": [{"state": dict(state.values), "label": state.label, "sense": state.sense,
                                 "when": state.when, "sdf_cond": state.sdf_cond,
                                 "capacitance": {"rise": 0.002, "fall": 0.0018},
                                 "supply_settle": {"rise": {"ratio": 3.0, "point": 0}, "fall": {"ratio": 2.0, "point": 1}},
                                 "tables": {name: [list(row) for row in table] for name in TABLES},
                                 "crossings": crossings(dict.fromkeys(TABLES, table))}
                                for state in cell.side_states(pin)]}
    leakage = [{"state": state, "output": 0.0, "leakage": 0.01} for state in cell.states()]
    return {"cell": cell.name, "temperature": temperature, "index_1": [0.01 * 1.5 ** i for i in range(SIZE)],
            "index_2": [0.0005 * 1.6 ** i for i in range(SIZE)], "pins": pins, "leakage": leakage}


class Calls(list):
    def __init__(self):
        super().__init__()
        self.mis = []
        self.temperatures = []


def stand_in_measure(patch):
    """measure with ngspice replaced by synthetic results, through patch's setattr; the list it returns holds each
    call's cells and temperatures, and its mis list each MIS call's pairs, sample count and seed."""
    calls = Calls()

    def measure_cells(bench, cells, temperatures, tag):
        calls.append(([cell.short for cell in cells], list(temperatures)))
        return [synthetic(cell, temperature) for temperature in temperatures for cell in cells]

    def measure_effort(bench, cells, temperatures, tag):
        return {(cell.short, temperature): effort(cell) for cell in cells for temperature in temperatures}

    def read_calibration(path, kit, corner, temperatures):
        return {temperature: calibration_entry() for temperature in temperatures}

    def measure_mis(bench, pairs, samples, seed, root, library_temperatures, temperatures):
        calls.mis.append(([f"{pair.cell.short}:{pair.name}" for pair in pairs], samples, seed))
        calls.temperatures.append((list(library_temperatures), tuple(temperatures)))
        return []

    patch.setattr(cli, "measure_cells", measure_cells)
    patch.setattr(cli, "measure_mis", measure_mis)
    patch.setattr(cli, "measure_effort", measure_effort)
    patch.setattr(cli, "read_calibration", read_calibration)
    return calls


@pytest.fixture
def measured(monkeypatch):
    return stand_in_measure(monkeypatch)


def run(capsys, *arguments):
    status = cli.main(list(arguments))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def manifest(build):
    return json.loads((build / "measure" / "manifest.json").read_text())


def cells_in(library):
    text = library.read_text()
    return [name for name in CATALOGUE if f'cell ("{PREFIX}{name}")' in text]


def test_a_second_measure_keeps_the_first(tmp_path, capsys, measured):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--temps", "27", "--build", str(build))[0] == 0
    status, _, error = run(capsys, "measure", "--cells", "nor4_1", "--temps", "27,100", "--build", str(build))
    assert status == 0, error
    assert len(measured) == 2

    cells = manifest(build)["cells"]
    assert cells["nand3_2"] == [27.0]
    assert cells["nor4_1"] == [27.0, 100.0]
    assert cells["inv_1"] == cells["buf_1"] == [27.0, 100.0]

    status, output, _ = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 0
    low, high = out / "jetty_hd__tt_027C_1v80_base.lib", out / "jetty_hd__tt_100C_1v80_base.lib"
    assert {"nand3_2", "nor4_1", "inv_1", "buf_1"} <= set(cells_in(low))
    assert "nand3_2" not in cells_in(high) and "nor4_1" in cells_in(high)
    lines = output.splitlines()
    assert any(line.startswith(f"wrote {low}: ") and "nand3_2" in line and line.endswith("at 27 °C")
               for line in lines)
    assert any(line.startswith(f"wrote {high}: ") and "nand3_2" not in line and line.endswith("at 100 °C")
               for line in lines)


def test_cells_with_blanks_are_two_names(tmp_path, capsys, measured):
    build = tmp_path / "build"
    assert run(capsys, "measure", "--cells", "nand3_2, nor4_1", "--build", str(build))[0] == 0
    assert {"nand3_2", "nor4_1"} <= set(measured[0][0])
    assert {"nand3_2", "nor4_1"} <= set(manifest(build)["cells"])


def test_added_cells_are_reported_in_one_line(tmp_path, capsys, measured):
    _, output, _ = run(capsys, "measure", "--cells", "nand3_2", "--build", str(tmp_path / "build"))
    added = [line for line in output.splitlines() if line.startswith("added ")]
    assert len(added) == 1
    assert added[0].startswith("added inv_1 and buf_1 because abc cannot map")


@pytest.mark.parametrize("kit, corner", [("nokit", "tt"), ("sky130A", "ff")])
def test_measure_refuses_to_mix_kits_or_corners(tmp_path, capsys, measured, kit, corner):
    build = tmp_path / "build"
    path = build / "measure" / "manifest.json"
    path.parent.mkdir(parents=True)
    text = json.dumps({"kit": kit, "corner": corner, "cells": {"nand3_2": [27.0]}})
    path.write_text(text)
    status, _, error = run(capsys, "measure", "--cells", "nor4_1", "--build", str(build))
    assert status == 1
    assert f"{path} holds cells measured on kit {kit} at corner {corner}, not kit sky130A at corner tt" in error
    assert path.read_text() == text and not measured


def test_measure_refuses_a_tag_that_an_earlier_temperature_has(tmp_path, capsys, measured):
    build = tmp_path / "build"
    assert run(capsys, "measure", "--cells", "nand3_2", "--temps", "27", "--build", str(build))[0] == 0
    status, _, error = run(capsys, "measure", "--cells", "nand3_2", "--temps", "27.2", "--build", str(build))
    assert status == 1
    assert "27.2 °C takes the Liberty tag 027C, which 27 °C already has" in error
    assert len(measured) == 1 and manifest(build)["cells"]["nand3_2"] == [27.0]


def test_sample_needs_its_three_cells_and_never_crashes(tmp_path, capsys, measured):
    build, out, sample = tmp_path / "build", tmp_path / "out", tmp_path / "sample"
    stale = sample / "jetty_hd__tt_027C_1v80_base.lib"
    stale.parent.mkdir()
    stale.write_text("earlier sample\n")
    assert run(capsys, "measure", "--cells", "inv_1", "--build", str(build))[0] == 0
    status, output, error = run(capsys, "write", "--liberty", str(out), "--sample", str(sample),
                                "--build", str(build))
    assert status == 0 and error == ""
    assert (out / "jetty_hd__tt_027C_1v80_base.lib").exists()
    assert not stale.exists()
    notes = [line for line in output.splitlines() if not line.startswith(("added ", "wrote ", "mapped ", "stage "))]
    assert notes == [f"did not write the sample {stale}: nand3_2 was not measured at 27 °C; "
                     f"removed the earlier {stale}"]


def test_sample_names_the_command_that_wrote_it(tmp_path, capsys, measured):
    build, out, sample = tmp_path / "build", tmp_path / "out", tmp_path / "sample"
    assert run(capsys, "measure", "--cells", "nand3_2,nor4_1", "--build", str(build))[0] == 0
    assert run(capsys, "write", "--liberty", str(out), "--sample", str(sample), "--build", str(build))[0] == 0
    library = sample / "jetty_hd__tt_027C_1v80_base.lib"
    assert library.read_text().splitlines()[0] == \
        f"/* Generated by `jetty-effort write --liberty {out} --sample {sample} --build {build}`; do not edit. */"
    assert cells_in(library) == ["inv_1", "buf_1", "nand3_2"]


def kit_thresholds():
    kit = open_kit()
    return Thresholds.from_header(kit.header(), kit.vdd)


def half_ramp(data, row, edge):
    """Half the full input ramp of the slew index_1[row], by the kit's thresholds."""
    return kit_thresholds().full_ramp(data["index_1"][row], edge) / 2


def put(data, key, value):
    """Sets the entry that a key such as pins.A.states[0].tables.cell_rise[3][2] names."""
    *path, last = [int(part) if part.isdigit() else part for part in re.findall(r"[^.\[\]]+", key)]
    for part in path:
        data = data[part]
    data[last] = value


def truncate(text):
    return text[:len(text) // 2]


def edited(change):
    def edit(text):
        data = json.loads(text)
        change(data)
        return json.dumps(data)
    return edit


def shorten_row(data):
    data["pins"]["A"]["states"][0]["tables"]["cell_rise"][3].pop()


def early_delay(data):
    put(data, "pins.A.states[0].tables.cell_rise[3][2]", -half_ramp(data, 3, "fall") * (1 + 1e-6))


MEASURE_EDITS = [
    (truncate, "is not valid JSON ("),
    (edited(lambda data: data.update(index_1="0.01,0.02")), "index_1 is a string, not a list"),
    (edited(lambda data: data["pins"].pop("B")), "pins has no key 'B'"),
    (edited(lambda data: data["pins"]["A"]["states"][0].pop("tables")), "pins.A.states[0] has no key 'tables'"),
    (edited(shorten_row), "pins.A.states[0].tables.cell_rise[3] has 12 entries, not 13"),
    (edited(lambda data: data["pins"]["C"]["states"][0]["capacitance"].update(fall=None)),
     "pins.C.states[0].capacitance.fall is null, not a number"),
    (edited(lambda data: data.update(temperature=100.0)), "temperature is 100 °C, not 27 °C"),
    (edited(lambda data: data.update(cell=PREFIX + "nor4_1")), "cell is 'sky130_fd_sc_hd__nor4_1'"),
    (edited(lambda data: data["leakage"].pop()), "leakage has 7 entries, not 8"),
    (edited(lambda data: data["leakage"][2].update(leakage=float("nan"))), "leakage[2].leakage is nan"),
    (edited(lambda data: data["pins"]["A"]["states"][0].update(sense="unate")), "sense is 'unate'"),
    (edited(lambda data: data["leakage"][0]["state"].update(A=2)), "leakage[0].state.A is 2, not 0 or 1"),
    (edited(lambda data: data["pins"].update(D=data["pins"]["A"])),
     "pins names 'D', which is not an input of nand3_2 (its inputs are A, B, C)"),
    (edited(lambda data: data["pins"]["A"]["states"][0]["state"].update(B=0)),
     "pins.A.states[0].state is B=0,C=1, which does not sensitise nand3_2 A (its side states are 'B=1,C=1')"),
    (edited(lambda data: data["pins"]["B"]["states"].append(data["pins"]["B"]["states"][0])),
     "pins.B.states[1].state repeats the side state A=1,C=1"),
    (edited(lambda data: data["pins"]["C"]["states"][0].update(sense="positive_unate")),
     "pins.C.states[0].sense is positive_unate, but the function of nand3_2 makes C negative_unate in the state "
     "A=1,B=1"),
    (edited(lambda data: data["pins"]["A"]["states"][0].update(label="B=1")),
     "pins.A.states[0].label is 'B=1', not 'B=1,C=1', which its state gives"),
    (edited(lambda data: data["pins"]["A"]["states"][0].update(when="B&!C")),
     "pins.A.states[0].when is 'B&!C', not 'B&C', which its state gives"),
    (edited(lambda data: data["pins"]["A"]["states"][0].update(sdf_cond="B == 1'b1")),
     "pins.A.states[0].sdf_cond is \"B == 1'b1\", not \"B == 1'b1 && C == 1'b1\", which its state gives"),
    (edited(early_delay), "pins.A.states[0].tables.cell_rise[3][2] is -0.0281"),
    (edited(lambda data: data["pins"]["A"]["states"][0].pop("crossings")), "pins.A.states[0] has no key 'crossings'"),
    (edited(lambda data: data["pins"]["B"]["states"][0]["crossings"]["fall"][2][3].pop()),
     "pins.B.states[0].crossings.fall[2][3] has 8 entries, not 9"),
    (edited(lambda data: data["pins"]["C"]["states"][0]["crossings"].pop("rise")),
     "pins.C.states[0].crossings has no key 'rise'"),
]


@pytest.mark.parametrize("edit, message", MEASURE_EDITS)
def test_garbled_measure_file_is_named_and_nothing_is_written(tmp_path, capsys, measured, edit, message):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--build", str(build))[0] == 0
    path = build / "measure" / "nand3_2" / "027C.json"
    path.write_text(edit(path.read_text()))
    status, _, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 1
    assert error.startswith(f"jetty-effort write: {path}")
    assert message in error and "run `jetty-effort measure` on that cell again" in error
    assert not out.exists()


def test_measure_file_without_a_side_state_is_refused():
    cell = CATALOGUE["o211ai_1"]
    data = synthetic(cell, 27.0)
    data["pins"]["C1"]["states"].pop(1)
    with pytest.raises(InputError, match=r"o211ai_1\.json: pins\.C1\.states lacks the side state A1=1,A2=0,B1=1 of "
                                         r"o211ai_1 C1"):
        check_measured(data, "o211ai_1.json", cell, 27.0, kit_thresholds())
    check_measured(synthetic(cell, 27.0), "o211ai_1.json", cell, 27.0, kit_thresholds())


def crossing(data, pin, edge, row, column, level):
    return data["pins"][pin]["states"][0]["crossings"][edge][row][column][level]


# every arc of nand3_2 is negative unate, so its input falls for cell_rise and rises for cell_fall
LIMITS = [
    ("index_1[4]", lambda data: data["index_1"][3], lambda data: math.nextafter(data["index_1"][3], math.inf),
     "is 0.03375, not above index_1[3] (0.03375)"),
    ("index_2[0]", lambda data: 0.0, lambda data: 1e-12, "is 0.0, not positive"),
    ("pins.C.states[0].capacitance.rise", lambda data: 0.0, lambda data: 1e-12, "is 0.0, not positive"),
    ("pins.B.states[0].capacitance.fall", lambda data: 0.0, lambda data: 1e-12, "is 0.0, not positive"),
    ("pins.A.states[0].tables.rise_transition[5][7]", lambda data: 0.0, lambda data: 1e-12, "is 0.0, not positive"),
    ("pins.B.states[0].tables.fall_transition[0][12]", lambda data: 0.0, lambda data: 1e-12,
     "is 0.0, not positive"),
    ("pins.A.states[0].crossings.rise[3][2][5]", lambda data: crossing(data, "A", "rise", 3, 2, 4),
     lambda data: math.nextafter(crossing(data, "A", "rise", 3, 2, 4), math.inf), "not after"),
    ("pins.B.states[0].crossings.fall[7][0][8]", lambda data: crossing(data, "B", "fall", 7, 0, 7),
     lambda data: math.nextafter(crossing(data, "B", "fall", 7, 0, 7), -math.inf), "not before"),
    ("pins.A.states[0].tables.cell_rise[3][2]", lambda data: -half_ramp(data, 3, "fall") * (1 + 1e-6),
     lambda data: -half_ramp(data, 3, "fall") * (1 - 1e-6),
     "below -0.028125, which is minus half the full ramp of its falling input at index_1[3]"),
    ("pins.C.states[0].tables.cell_fall[12][0]", lambda data: -half_ramp(data, 12, "rise") * (1 + 1e-6),
     lambda data: -half_ramp(data, 12, "rise") * (1 - 1e-6),
     "below -1.08122, which is minus half the full ramp of its rising input at index_1[12]"),
]


def measure_file(root, data):
    manifest = Manifest(root, "sky130A", "tt")
    manifest.add("nand3_2", 27.0, data)
    return manifest, manifest.measured_path("nand3_2", 27.0)


@pytest.mark.parametrize("key, past, inside, message", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_measure_file_just_past_a_limit_is_refused(tmp_path, key, past, inside, message):
    data = synthetic(CATALOGUE["nand3_2"], 27.0)
    put(data, key, past(data))
    manifest, path = measure_file(tmp_path, data)
    with pytest.raises(InputError) as refusal:
        manifest.read(CATALOGUE["nand3_2"], 27.0)
    assert str(refusal.value).startswith(f"{path}: {key} is ")
    assert message in str(refusal.value)


@pytest.mark.parametrize("key, past, inside, message", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_measure_file_just_inside_a_limit_passes(tmp_path, key, past, inside, message):
    data = synthetic(CATALOGUE["nand3_2"], 27.0)
    put(data, key, inside(data))
    manifest, _ = measure_file(tmp_path, data)
    assert manifest.read(CATALOGUE["nand3_2"], 27.0) == data


def test_measure_file_with_negative_energy_and_leakage_passes(tmp_path):
    data = synthetic(CATALOGUE["nand3_2"], 27.0)
    put(data, "pins.A.states[0].tables.rise_energy[0][0]", -0.5)
    put(data, "pins.B.states[0].tables.fall_energy[12][12]", -0.5)
    put(data, "leakage[3].leakage", -0.01)
    manifest, _ = measure_file(tmp_path, data)
    assert manifest.read(CATALOGUE["nand3_2"], 27.0) == data


@pytest.mark.parametrize("short, name, refused", [
    ("nand3_2", "cell_rise", True), ("nand3_2", "cell_fall", False),
    ("buf_1", "cell_rise", False), ("buf_1", "cell_fall", True),
])
def test_delay_floor_takes_the_input_edge_of_the_arc(short, name, refused):
    cell = CATALOGUE[short]
    data = synthetic(cell, 27.0)

    # fall slews from 10 to 90 % make half a falling ramp 0.625 slews and half a rising one 0.833
    thresholds = Thresholds(1.8, 0.9, 0.9, 0.9, 0.36, 1.44, 0.18, 1.62, 1.0)
    key = f"pins.A.states[0].tables.{name}[3][2]"
    put(data, key, -0.7 * data["index_1"][3])
    if refused:
        with pytest.raises(InputError, match=re.escape(f"{short}.json: {key} is ")):
            check_measured(data, f"{short}.json", cell, 27.0, thresholds)
    else:
        check_measured(data, f"{short}.json", cell, 27.0, thresholds)


def test_measure_file_of_random_bytes_is_named(tmp_path, capsys, measured):
    build = tmp_path / "build"
    assert run(capsys, "measure", "--cells", "nand3_2", "--build", str(build))[0] == 0
    path = build / "measure" / "nand3_2" / "027C.json"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, _, error = run(capsys, "write", "--liberty", str(tmp_path / "out"), "--build", str(build))
    assert status == 1 and f"{path} is not text" in error


def test_missing_measure_file_is_named(tmp_path, capsys, measured):
    build = tmp_path / "build"
    assert run(capsys, "measure", "--cells", "nand3_2", "--build", str(build))[0] == 0
    path = build / "measure" / "buf_1" / "027C.json"
    path.unlink()
    status, _, error = run(capsys, "write", "--liberty", str(tmp_path / "out"), "--build", str(build))
    assert status == 1 and f"{path} is missing" in error


MANIFEST_EDITS = [
    (truncate, "is not valid JSON"),
    (edited(lambda data: data.update(cells=["nand3_2"], temperatures=[27.0])), "cells is a list, not an object"),
    (edited(lambda data: data.pop("corner")), "the top level has no key 'corner'"),
    (edited(lambda data: data["cells"].update(nosuch=[27.0])), "cells.nosuch is not a cell of the catalogue"),
    (edited(lambda data: data["cells"].update(nand3_2="27")), "cells.nand3_2 is a string, not a list"),
    (edited(lambda data: data["cells"].update(nand3_2=[150.0])), "cells.nand3_2 holds 150 °C, outside"),
]


@pytest.mark.parametrize("edit, message", MANIFEST_EDITS)
def test_garbled_manifest_is_named_by_write_and_measure(tmp_path, capsys, measured, edit, message):
    build = tmp_path / "build"
    assert run(capsys, "measure", "--cells", "nand3_2", "--build", str(build))[0] == 0
    path = build / "measure" / "manifest.json"
    path.write_text(edit(path.read_text()))
    for arguments in (["write", "--liberty", str(tmp_path / "out")], ["measure", "--cells", "nor4_1"]):
        status, _, error = run(capsys, *arguments, "--build", str(build))
        assert status == 1
        assert f"{path}" in error and message in error
    assert len(measured) == 1


def test_write_refuses_a_library_that_yosys_cannot_map(tmp_path, capsys, measured):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--build", str(build))[0] == 0

    # without nand2_8 the library has no two-input NAND or NOR for abc
    path = build / "measure" / "manifest.json"
    data = json.loads(path.read_text())
    del data["cells"]["nand2_8"]
    path.write_text(json.dumps(data))
    shutil.rmtree(build / "measure" / "nand2_8")
    status, output, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 1
    assert "Yosys and abc cannot map comparator.v" in error and "ABC failed" in error
    assert not (out / "jetty_hd__tt_027C_1v80_base.lib").exists()
    assert not any(line.startswith("mapped ") for line in output.splitlines())


def test_measure_adds_the_comparison_corner_and_writes_the_effort_table(tmp_path, capsys, measured):
    build = tmp_path / "build"
    status, output, _ = run(capsys, "measure", "--cells", "nor4_1", "--temps", "-40,27,125", "--build", str(build))
    assert status == 0
    assert measured == [(["inv_1", "buf_1", "nand2_8", "nor4_1"], [-40.0, 27.0, 100.0, 125.0])]
    assert "added 100 °C, the comparison corner" in output
    table = json.loads((build / "measure" / "effort_100C.json").read_text())
    assert set(table["cells"]) == {"inv_1", "buf_1", "nand2_8", "nor4_1"}
    assert table["misses"] == [] and table["ordering"][0]["compared"]
    assert "nor4_1    D" in output


def test_cells_outside_effort_cells_get_tables_without_a_fanout_sweep(tmp_path, capsys, measured, monkeypatch):
    swept = []

    def measure_effort(bench, cells, temperatures, tag):
        swept.append([cell.short for cell in cells])
        return {(cell.short, temperature): effort(cell) for cell in cells for temperature in temperatures}

    monkeypatch.setattr(cli, "measure_effort", measure_effort)
    build = tmp_path / "build"
    status, output, error = run(capsys, "measure", "--cells", "nand3_2,nor4_1,a22oi_4", "--effort-cells",
                                "nand3_2,sky130_fd_sc_hd__nor4_1", "--samples", "0", "--build", str(build))
    assert status == 0, error
    assert swept == [["nand3_2", "nor4_1"]]
    assert measured == [(["inv_1", "buf_1", "nand2_8", "nand3_2", "nor4_1", "a22oi_4"], [27.0])]
    assert "no fanout sweep of buf_1, nand2_8, a22oi_4, which --effort-cells leaves out" in output
    assert "no fanout sweep, so no g and p: buf_1, a22oi_4, nand2_8" in output

    table = json.loads((build / "measure" / "effort_027C.json").read_text())
    assert set(table["cells"]) == {"inv_1", "nand3_2", "nor4_1"}
    assert table["unswept"] == ["buf_1", "a22oi_4", "nand2_8"]
    assert table["ordering"][0]["compared"]
    data = json.loads((build / "measure" / "a22oi_4" / "027C.json").read_text())
    assert data["effort"] is None and data["pins"]


@pytest.mark.parametrize("cells, message", [
    ("nand3_2,nor4_1", "--effort-cells names nor4_1, which --cells does not measure"),
    ("nand3_2,", "holds an empty name"),
    ("nand3_2,nand3_2", "names a cell twice"),
])
def test_effort_cells_outside_the_measured_ones_are_refused(tmp_path, capsys, measured, cells, message):
    status, output, error = run(capsys, "measure", "--cells", "nand3_2", "--effort-cells", cells,
                                "--build", str(tmp_path / "build"))
    assert status == 1 and message in error
    assert measured == [] and output == ""


def test_a_pin_state_past_its_gate_fails_measure_after_everything_is_written(tmp_path, capsys, measured,
                                                                               monkeypatch):
    def measure_effort(bench, cells, temperatures, tag):
        found = {(cell.short, temperature): effort(cell) for cell in cells for temperature in temperatures}
        found["nand3_2", 27.0]["B"][0]["unseen"].update(passed=False, worst={"h": 7.0, "error": 1.3})
        return found

    monkeypatch.setattr(cli, "measure_effort", measure_effort)
    build = tmp_path / "build"
    status, output, error = run(capsys, "measure", "--cells", "nand3_2", "--build", str(build))
    assert status == 1
    assert "nand3_2 B (A=1,C=1) at 27 °C: worst unseen point 1.30 times its bound" in error
    assert "nand3_2   B    A=1,C=1" in output and "left out" in output
    assert manifest(build)["cells"]["nand3_2"] == [27.0]
    assert json.loads((build / "measure" / "effort_027C.json").read_text())["misses"][0]["pin"] == "B"


def test_measure_samples_every_pair_by_default(tmp_path, capsys, measured):
    status, output, _ = run(capsys, "measure", "--cells", "nand3_2", "--build", str(tmp_path / "build"))
    assert status == 0
    (pairs, samples, seed), = measured.mis
    assert (samples, seed) == (400, 7)
    nand3 = [f"nand3_2:{first}_{edge}_{second}_{edge}" for first, second in (("A", "B"), ("A", "C"), ("B", "C"))
             for edge in ("rise", "fall")]
    assert pairs == ["nand2_8:A_rise_B_rise", "nand2_8:A_fall_B_fall"] + nand3
    assert "MIS sample: seed 7, 400 hypercube points" in output


def test_measure_passes_pairs_samples_and_seed(tmp_path, capsys, measured):
    status, _, _ = run(capsys, "measure", "--cells", "a22oi_4", "--pairs", "a22oi_4:A2:A1", "--samples", "150",
                       "--seed", "11", "--build", str(tmp_path / "build"))
    assert status == 0
    assert measured.mis == [(["a22oi_4:A1_rise_A2_rise", "a22oi_4:A1_fall_A2_fall"], 150, 11)]
    assert measured.temperatures == [([27.0], (-40.0, 125.0))]


@pytest.mark.parametrize("value, temperatures", [("27", (27.0, 27.0)), ("-40", (-40.0, -40.0))])
def test_measure_narrows_the_mis_sample_to_one_temperature(tmp_path, capsys, measured, value, temperatures):
    status, output, _ = run(capsys, "measure", "--cells", "a22oi_4", "--pairs", "a22oi_4:A1:A2", "--temps", "27",
                            "--mis-temperature", value, "--build", str(tmp_path / "build"))
    assert status == 0
    assert measured.temperatures == [([27.0], temperatures)]
    assert f"at {temperatures[0]:g} °C alone" in output


@pytest.mark.parametrize("value", ["126", "nan", "27,100"])
def test_measure_refuses_a_bad_mis_temperature(tmp_path, capsys, measured, value):
    status, _, error = run(capsys, "measure", "--cells", "a22oi_4", "--mis-temperature", value,
                           "--build", str(tmp_path / "build"))
    assert status == 1 and not measured.mis


@pytest.mark.parametrize("arguments, said", [
    (["--cells", "nand3_2", "--samples", "0"], "no MIS sample: --samples is 0"),
    (["--cells", "nand3_2", "--pairs", "none"], "no MIS sample: --pairs is none"),
])
def test_measure_without_mis_says_why(tmp_path, capsys, measured, arguments, said):
    status, output, _ = run(capsys, "measure", *arguments, "--build", str(tmp_path / "build"))
    assert status == 0 and not measured.mis
    assert said in output


@pytest.mark.parametrize("arguments, message", [
    (["--samples", "-1"], "--samples must be 0 or more"),
    (["--pairs", "o211ai_1"], "--pairs names 'o211ai_1', which is not among the measured cells"),
    (["--pairs", "nand3_2:A:D"], "nand3_2 has no input D"),
])
def test_measure_refuses_bad_mis_options_before_any_run(tmp_path, capsys, measured, arguments, message):
    status, _, error = run(capsys, "measure", "--cells", "nand3_2", *arguments, "--build", str(tmp_path / "build"))
    assert status == 1 and message in error
    assert not measured and not measured.mis
