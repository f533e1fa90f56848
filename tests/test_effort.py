import json

import pytest

from jetty_effort import effort
from jetty_effort.bench import InputError, with_comparison
from jetty_effort.cells import load_catalogue
from jetty_effort.effort import (Fanout, check_effort, effort_table, fanout_deck, pin_entry, pin_runs,
                                 read_calibration)
from synthetic import TAU, calibration_entry, fanout_report, write_calibration

CATALOGUE = load_catalogue()


def state(label, **report):
    return {"label": label, "state": {}, **fanout_report(**report)}


def test_every_pin_state_of_the_seven_cells_gets_a_run():
    runs = pin_runs(list(CATALOGUE.values()), [27.0], "effort")
    assert len(runs) == 36
    assert not [run for run in runs if run.cell.short == "inv_1"]
    assert len([run for run in runs if run.cell.short == "a22oi_4"]) == 12
    assert {run.state.label for run in runs if run.cell.short == "o211ai_1" and run.state.pin == "C1"} == {
        "A1=0,A2=1,B1=1", "A1=1,A2=0,B1=1", "A1=1,A2=1,B1=1"}


@pytest.mark.parametrize("first, second", [(20e-12, 25e-12), (25e-12, 20e-12)])
def test_slowest_side_state_is_the_larger_delay_at_h_4_in_either_order(first, second):
    entry = pin_entry([state("B=0", intercept=first), state("B=1", intercept=second)], TAU)
    assert entry["slowest"] == ("B=0" if first > second else "B=1")
    assert entry["p"]["d"] == pytest.approx(max(first, second) / TAU)
    assert entry["g"]["d"] == pytest.approx(15e-12 / TAU)


def test_g_and_p_are_in_units_of_tau():
    entry = pin_entry([state("none", slope=24e-12, intercept=36e-12)], 12e-12)
    assert entry["g"] == pytest.approx({"d": 2.0, "d_rise": 2.0, "d_fall": 2.0})
    assert entry["p"] == pytest.approx({"d": 3.0, "d_rise": 3.0, "d_fall": 3.0})


@pytest.mark.parametrize("error, one_point, passed", [(1.0, True, True), (1.001, True, False), (0.5, False, False)])
def test_a_state_past_its_gate_leaves_the_pin_out(error, one_point, passed):
    found = {("nand2_8", 27.0): {"A": [state("B=1", error=error, one_point=one_point)], "B": [state("A=1")]}}
    table = effort_table(found, {27.0: calibration_entry()})
    assert table["cells"]["nand2_8"]["A"]["27"]["passed"] is passed
    assert table["cells"]["nand2_8"]["B"]["27"]["passed"]
    assert [miss["pin"] for miss in table["misses"]] == ([] if passed else ["A"])
    assert "inv_1" in table["cells"]


@pytest.mark.parametrize("nand, nor, holds", [(10e-12, 30e-12, True), (30e-12, 10e-12, False)])
def test_ordering_compares_the_highest_nand_with_the_lowest_nor(nand, nor, holds):
    found = {("nand3_2", 27.0): {"A": [state("B=1,C=1", slope=nand)], "B": [state("A=1,C=1", slope=nand / 2)]},
             ("nor4_1", 27.0): {"A": [state("B=0,C=0,D=0", slope=nor)], "B": [state("A=0,C=0,D=0", slope=2 * nor)]}}
    check = effort_table(found, {27.0: calibration_entry()})["ordering"][0]
    assert check["compared"] and check["holds"] is holds
    assert check["highest_nand"] == {"pin": "nand3_2 A", "g": pytest.approx(nand / TAU)}
    assert check["lowest_nor"] == {"pin": "nor4_1 A", "g": pytest.approx(nor / TAU)}


def test_ordering_without_a_nor_cell_is_not_compared():
    found = {("nand3_2", 27.0): {"A": [state("B=1,C=1")]}}
    check = effort_table(found, {27.0: calibration_entry()})["ordering"][0]
    assert not check["compared"]


@pytest.mark.parametrize("asked, expected, added", [
    ([-40.0, 27.0, 125.0], [-40.0, 27.0, 100.0, 125.0], True),
    ([27.0, 125.0], [27.0, 100.0, 125.0], True),
    ([27.0], [27.0], False),
    ([27.0, 99.0], [27.0, 99.0], False),
    ([-40.0, 100.0, 125.0], [-40.0, 100.0, 125.0], False),
    ([-40.0, 99.8, 125.0], [-40.0, 99.8, 125.0], False),
])
def test_the_comparison_corner_is_added_where_the_temperatures_span_it(asked, expected, added):
    assert with_comparison(asked) == (expected, added)


def test_calibration_gives_tau_at_each_temperature(tmp_path):
    path = write_calibration(tmp_path, (27.0, 100.0))
    entries = read_calibration(path, "sky130A", "tt", [100.0])
    assert list(entries) == [100.0] and entries[100.0]["tau"] == TAU


def garble(path):
    path.write_text("{ not json")


def without_temperature(path):
    data = json.loads(path.read_text())
    del data["temperatures"]["27"]
    path.write_text(json.dumps(data))


def negative_tau(path):
    data = json.loads(path.read_text())
    data["temperatures"]["27"]["tau"] = -1e-12
    path.write_text(json.dumps(data))


def without_one_point(path):
    data = json.loads(path.read_text())
    del data["temperatures"]["27"]["one_point"]
    path.write_text(json.dumps(data))


def other_kit(path):
    data = json.loads(path.read_text())
    data["kit"] = "nokit"
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("edit, message", [
    (lambda path: path.unlink(), "tt.json is missing; run `jetty-effort calibrate --corner tt` first"),
    (garble, "tt.json is not valid JSON"),
    (without_temperature, "has no tau at 27 °C; run `jetty-effort calibrate --temps 27`"),
    (negative_tau, "temperatures.27.tau is -1e-12 s, not a positive time"),
    (other_kit, "holds kit nokit at corner tt, not kit sky130A at corner tt"),
    (without_one_point, "temperatures.27 has no key 'one_point'"),
])
def test_calibration_that_cannot_give_tau_is_refused(tmp_path, edit, message):
    path = write_calibration(tmp_path, (27.0,))
    edit(path)
    with pytest.raises(InputError) as refusal:
        read_calibration(path, "sky130A", "tt", [27.0])
    assert message in str(refusal.value)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("effort"), "the top level has no key 'effort'"),
    (lambda data: data["effort"].pop("B"), "effort has no key 'B'"),
    (lambda data: data["effort"]["A"][0]["lines"].pop("d_rise"), "effort.A[0].lines has no key 'd_rise'"),
    (lambda data: data["effort"].update(A=[]), "effort.A is empty"),
    (lambda data: data["effort"]["B"][0]["rows"][3].update(d="fast"), "effort.B[0].rows[3].d is a string"),
    (lambda data: data["effort"]["A"][0]["unseen"].update(passed="yes"), "effort.A[0].unseen.passed is 'yes'"),
    (lambda data: data["effort"]["A"][0]["unseen"]["worst"].pop("error"),
     "effort.A[0].unseen.worst has no key 'error'"),
    (lambda data: data["effort"]["A"][0]["one_point"].pop("passed"), "effort.A[0].one_point has no key 'passed'"),
])
def test_measured_file_without_its_effort_is_refused(edit, message):
    cell = CATALOGUE["nand2_8"]
    data = {"effort": {pin: [state(f"{pin} state")] for pin in cell.inputs}}
    check_effort(data, "nand2_8.json", cell)
    edit(data)
    with pytest.raises(InputError) as refusal:
        check_effort(data, "nand2_8.json", cell)
    assert str(refusal.value).startswith(f"nand2_8.json: {message}")


def test_a_measured_file_without_a_sweep_says_so_and_an_absent_key_is_refused():
    cell = CATALOGUE["nand2_8"]
    assert check_effort({"effort": None}, "nand2_8.json", cell) is None
    with pytest.raises(InputError, match="nand2_8.json: the top level has no key 'effort'"):
        check_effort({}, "nand2_8.json", cell)


def test_fanout_deck_gives_each_edge_its_own_source(bench):
    cell = CATALOGUE["nor4_1"]
    side = cell.side_states("A")[0]
    deck = fanout_deck(bench, cell, side, [Fanout(1), Fanout(2.5)], [{"params": {}, "temp": 27.0}], "sources")
    assert "vsrc_rise src_rise 0 pwl(0 0 " in deck.text and "vsrc_fall src_fall 0 pwl(0 1.8 " in deck.text
    assert deck.text.count(".param cextra_h2p5=0") == 1
    assert "trig v(dut_in_h1_rise) val=0.9 rise=1 targ v(y_h1_rise) val=0.9 fall=1" in deck.text
    assert "trig v(dut_in_h1_fall) val=0.9 fall=1 targ v(y_h1_fall) val=0.9 rise=1" in deck.text


@pytest.mark.ngspice
def test_edges_do_not_depend_on_the_window_or_a_finer_step(bench, monkeypatch):
    # nor4_1's stack made a chained second edge 5 ps short after a 1 ns window; each edge now starts from DC
    cell = CATALOGUE["nor4_1"]
    side = cell.side_states("A")[0]
    fanouts = [Fanout(1), Fanout(8)]
    points = [{"params": {}, "temp": 27.0}]
    decks = [fanout_deck(bench, cell, side, fanouts, points, "window")]
    monkeypatch.setattr(effort, "WINDOW", 2 * effort.WINDOW)
    decks.append(fanout_deck(bench, cell, side, fanouts, points, "longer"))
    monkeypatch.setattr(effort, "WINDOW", effort.WINDOW / 2)
    monkeypatch.setattr(effort, "MAX_STEP", effort.MAX_STEP / 4)
    decks.append(fanout_deck(bench, cell, side, fanouts, points, "finer"))
    base, longer, finer = (results[0] for results in bench.run(decks, "window and step"))
    for name in base:
        if name.startswith("d_"):
            assert longer[name] == pytest.approx(base[name], abs=0.01e-12), name
            assert abs(finer[name] - base[name]) <= max(0.005 * abs(finer[name]), 0.2e-12), name
