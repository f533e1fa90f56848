import copy
import json
from collections import defaultdict
from types import SimpleNamespace

import pytest

from jetty_effort import factors
from jetty_effort.bench import InputError
from jetty_effort.cells import PREFIX, load_catalogue
from jetty_effort.factors import (Candidate, FactorsError, candidates_of, check_temperature, extreme, grid_indices,
                                  groups_of, left_out, missed_cells, parse_points, read_report, report_of,
                                  share_of_bound, worst_by_group)
from jetty_effort.kit import open_kit
from jetty_effort.liberty import write_library
from jetty_effort.mis import pairs_of
from jetty_effort.order import OrderError
from jetty_effort.fit import digest
from test_bounds import passing_report, stand_in  # noqa: F401
from test_liberty import measured
from test_measurements import measured as measured_build, run  # noqa: F401

CATALOGUE = load_catalogue()
NAND = CATALOGUE["nand2_8"]
PS = 1e-12
NS = 1e-9


@pytest.mark.parametrize("written, simulated, passed", [
    (105.01, 100.0, False), (104.99, 100.0, True), (94.99, 100.0, False), (95.01, 100.0, True),
    (12.01, 10.0, False), (11.99, 10.0, True), (7.99, 10.0, False), (8.01, 10.0, True),
])
def test_an_entry_just_past_the_bound_misses_in_each_direction(written, simulated, passed):
    assert (share_of_bound(written * PS, simulated * PS) <= 1.0) is passed


@pytest.mark.parametrize("values", [(50.0, 60.0), (60.0, 50.0)])
def test_late_takes_the_greatest_and_early_the_least_in_either_order(values):
    candidates = [Candidate(value * PS, f"run {index}") for index, value in enumerate(values)]
    assert extreme("late", candidates).value == 60.0 * PS
    assert extreme("early", candidates).value == 50.0 * PS
    with pytest.raises(FactorsError, match="no simulated value"):
        extreme("late", [])
    with pytest.raises(FactorsError, match="neither early nor late"):
        extreme("base", candidates)


def test_points_and_their_indices():
    assert parse_points("all") == ["centre", "fast-light", "fast-heavy", "slow-light", "slow-heavy"]
    assert parse_points("centre, slow-heavy") == ["centre", "slow-heavy"]
    for text in ("middle", "centre,centre", ""):
        with pytest.raises(InputError, match="--points"):
            parse_points(text)
    assert grid_indices("centre", 13, 13) == (6, 6)
    assert grid_indices("centre", 12, 7) == (5, 3)
    assert grid_indices("fast-heavy", 13, 11) == (0, 10)
    assert grid_indices("slow-light", 13, 11) == (12, 0)


def libraries(tmp_path, shift=None):
    """Early and late libraries of nand2_8, inv_1 and buf_1 equal to the measured tables; shift moves one entry
    of one kind by a number of ns: (kind, pin, table, row, column, ns)."""
    cells = {CATALOGUE[short].name: measured(CATALOGUE[short]) for short in ("inv_1", "buf_1", "nand2_8")}
    paths = {}
    for kind in ("early", "late"):
        tables = copy.deepcopy(cells)
        if shift and shift[0] == kind:
            _, pin, table, row, column, change = shift
            for state in tables[NAND.name]["pins"][pin]["states"]:
                state["tables"][table][row][column] += change
        paths[kind] = write_library(tmp_path / f"{kind}.lib", open_kit(), CATALOGUE, tables, 27.0, kind=kind)
    return paths


@pytest.fixture
def simulated(monkeypatch):
    """Single-input runs equal to the measured tables and no MIS run beside them, in place of ngspice."""
    def single_input_runs(bench, groups, points, temperature, tag):
        found = {}
        for group in groups:
            for state in group.states:
                data = next(entry for entry in measured(group.cell)["pins"][group.pin]["states"]
                            if entry["label"] == state.label)
                for _, slew, load in points[group.cell.short]:
                    i, j = group.index_1.index(slew), group.index_2.index(load)
                    found[group.cell.short, group.pin, state.label, slew, load] = {
                        edge: (data["tables"][f"cell_{edge}"][i][j] * NS,
                               data["tables"][f"{edge}_transition"][i][j] * NS) for edge in ("rise", "fall")}
        return found

    def mis_runs(bench, pairs, points, temperature, tag):
        return {(pair.cell.short, pair.name, arc.label, slew, load): []
                for pair in pairs for arc in pair.arcs for _, slew, load in points[pair.cell.short]}

    monkeypatch.setattr(factors, "single_input_runs", single_input_runs)
    monkeypatch.setattr(factors, "mis_runs", mis_runs)
    return SimpleNamespace(kit=open_kit())


def test_libraries_equal_to_their_runs_pass(tmp_path, simulated):
    entries = check_temperature(simulated, CATALOGUE, libraries(tmp_path), 27.0, parse_points("all"))
    assert entries and not missed_cells(entries)
    assert {entry.cell for entry in entries} == {"inv_1", "buf_1", "nand2_8"}
    assert {entry.point for entry in entries} == set(parse_points("all"))


@pytest.mark.parametrize("kind, change, passed", [
    # the centre entry of B's cell_fall is 17.06 ns here, so its bound is 0.853 ns
    ("late", 0.854, False), ("late", 0.852, True), ("early", -0.854, False), ("early", -0.852, True),
])
def test_one_entry_just_past_the_bound_leaves_its_cell_out(tmp_path, simulated, kind, change, passed):
    paths = libraries(tmp_path, (kind, "B", "cell_fall", 6, 6, change))
    entries = check_temperature(simulated, CATALOGUE, paths, 27.0, ["centre"])
    assert ("nand2_8" in missed_cells(entries)) is not passed
    worst = next(entry for entry in worst_by_group(entries)
                 if (entry.cell, entry.pin, entry.kind) == ("nand2_8", "B", kind))
    assert worst.table == "cell_fall" and worst.point == "centre"


def test_a_missing_or_garbled_library_fails_with_its_name(tmp_path, simulated):
    paths = libraries(tmp_path)
    paths["late"].unlink()
    with pytest.raises(OrderError, match="late.lib is missing"):
        check_temperature(simulated, CATALOGUE, paths, 27.0, ["centre"])
    paths = libraries(tmp_path)
    paths["early"].write_text(paths["early"].read_text()[:5000])
    with pytest.raises(OrderError, match="early.lib"):
        check_temperature(simulated, CATALOGUE, paths, 27.0, ["centre"])


def test_a_group_in_only_one_library_fails(tmp_path):
    paths = libraries(tmp_path)
    text = paths["late"].read_text()
    paths["late"].write_text(text.replace('related_pin : "B";', 'related_pin : "C";', 1))
    with pytest.raises(FactorsError, match="is in only one of"):
        groups_of(paths, CATALOGUE)


def row(a, skew, mis_delay, mis_transition, arc):
    later = "second" if a >= 0 else "first"
    earlier = "first" if later == "second" else "second"
    return {"a": a, "skew": skew, "mis_delay": mis_delay, "mis_transition": mis_transition,
            "late": getattr(arc, later), "early": getattr(arc, earlier)}


def nand_group(pin):
    return factors.Group(NAND, pin, "", NAND.side_states(pin), [0.1], [0.01], {})


def test_candidates_follow_the_later_and_earlier_input():
    rising, falling = pairs_of(NAND)
    single = {("nand2_8", pin, state.label, 0.1, 0.01): {"rise": (40 * PS, 30 * PS), "fall": (50 * PS, 20 * PS)}
              for pin in "AB" for state in NAND.side_states(pin)}
    # B second and later at a = +0.5, its input 10 ps after A's; A later at a = -0.5, 10 ps before
    mis = {("nand2_8", rising.name, "none", 0.1, 0.01): [row(0.5, 10 * PS, 70 * PS, 25 * PS, rising.arc),
                                                         row(-0.5, -10 * PS, 65 * PS, 22 * PS, rising.arc)],
           ("nand2_8", falling.name, "none", 0.1, 0.01): [row(0.5, 10 * PS, 30 * PS, 35 * PS, falling.arc),
                                                          row(-0.5, -10 * PS, 25 * PS, 26 * PS, falling.arc)]}

    found = candidates_of(nand_group("B"), "fall", 0.1, 0.01, single, mis)
    assert extreme("late", found["late"]["delay"]).value == pytest.approx(60 * PS)
    assert "a = +0.5" in extreme("late", found["late"]["delay"]).source
    assert extreme("early", found["early"]["delay"]).value == pytest.approx(50 * PS)
    assert extreme("late", found["late"]["transition"]).value == pytest.approx(25 * PS)
    assert extreme("early", found["early"]["transition"]).value == pytest.approx(20 * PS)

    found = candidates_of(nand_group("B"), "rise", 0.1, 0.01, single, mis)
    assert extreme("early", found["early"]["delay"]).value == pytest.approx(35 * PS)
    assert extreme("late", found["late"]["transition"]).value == pytest.approx(35 * PS)


def test_an_either_run_whose_output_crosses_before_the_later_input_keeps_its_transition_from_it():
    _, falling = pairs_of(NAND)
    single = {("nand2_8", pin, state.label, 0.1, 0.01): {"rise": (40 * PS, 30 * PS), "fall": (50 * PS, 20 * PS)}
              for pin in "AB" for state in NAND.side_states(pin)}
    mis = {("nand2_8", falling.name, "none", 0.1, 0.01): [row(0.5, 40 * PS, 38 * PS, 45 * PS, falling.arc)]}
    found = candidates_of(nand_group("B"), "rise", 0.1, 0.01, single, mis)
    assert extreme("late", found["late"]["transition"]).value == pytest.approx(30 * PS)
    assert extreme("late", found["late"]["delay"]).value == pytest.approx(40 * PS)

    mis = {("nand2_8", falling.name, "none", 0.1, 0.01): [row(0.5, 30 * PS, 38 * PS, 45 * PS, falling.arc)]}
    found = candidates_of(nand_group("B"), "rise", 0.1, 0.01, single, mis)
    assert extreme("late", found["late"]["transition"]).value == pytest.approx(45 * PS)


def test_a_missing_run_fails():
    with pytest.raises(FactorsError, match="no single-input run"):
        candidates_of(nand_group("B"), "rise", 0.1, 0.01, {}, {})
    single = {("nand2_8", pin, state.label, 0.1, 0.01): {"rise": (40 * PS, 30 * PS), "fall": (50 * PS, 20 * PS)}
              for pin in "AB" for state in NAND.side_states(pin)}
    with pytest.raises(FactorsError, match="no MIS run"):
        candidates_of(nand_group("B"), "rise", 0.1, 0.01, single, {})


def test_the_report_names_missed_cells_and_write_follows_only_the_same_fit(tmp_path, simulated):
    paths = libraries(tmp_path, ("late", "B", "cell_fall", 6, 6, 1.0))
    entries = check_temperature(simulated, CATALOGUE, paths, 27.0, ["centre"])
    path = tmp_path / "build" / "factors" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(report_of("fit-one", ["centre"], {"027C": entries})))
    assert set(read_report(path)["temperatures"]["027C"]["missed"]) == {"nand2_8"}
    assert set(left_out(tmp_path / "build", "fit-one", 27.0)) == {"nand2_8"}
    assert left_out(tmp_path / "build", "fit-two", 27.0) is None
    assert left_out(tmp_path / "build", "fit-one", 100.0) is None


@pytest.mark.parametrize("text", ["", "{", json.dumps({"fit": "x", "points": []}),
                                  json.dumps({"fit": "x", "points": [], "temperatures": {"027C": {"missed": {
                                      "nand2_8": "much"}, "entries": []}}})])
def test_a_missing_or_garbled_report_fails_with_its_name(tmp_path, text):
    path = tmp_path / "report.json"
    with pytest.raises(InputError, match="report.json is missing"):
        read_report(path)
    path.write_text(text)
    with pytest.raises(InputError, match="report.json"):
        read_report(path)


def test_every_cell_of_a_group_is_named_by_its_prefix(tmp_path):
    groups = groups_of(libraries(tmp_path), CATALOGUE)
    assert {PREFIX + group.cell.short for group in groups} == {NAND.name, CATALOGUE["inv_1"].name,
                                                                CATALOGUE["buf_1"].name}
    assert all(group.when == "" for group in groups)
    defaults = defaultdict(set)
    for group in groups:
        defaults[group.cell.short].add(group.pin)
    assert defaults["nand2_8"] == {"A", "B"}


def test_factors_refuses_a_build_with_no_fit_or_no_library_before_any_run(tmp_path, capsys, measured_build):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    status, output, error = run(capsys, "factors", "--liberty", str(out), "--build", str(build))
    assert status == 1 and output == ""
    assert "fit/report.json is missing" in error

    passing_report(build, [NAND])
    status, output, error = run(capsys, "factors", "--liberty", str(out), "--build", str(build))
    assert status == 1 and output == ""
    assert f"{out} holds no early and late library of a measured temperature to check" in error
    status, output, error = run(capsys, "factors", "--liberty", str(out), "--build", str(build), "--points",
                                "middle")
    assert status == 1 and output == "" and "--points 'middle' names middle" in error
    assert not (build / "factors").exists()


def test_write_leaves_out_the_cells_that_the_same_fits_check_missed(tmp_path, capsys, measured_build, stand_in):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    passing_report(build, [NAND])
    assert run(capsys, "write", "--liberty", str(out), "--build", str(build))[0] == 0
    early = out / "jetty_hd__tt_027C_1v80_early.lib"
    assert early.exists()
    status, _, error = run(capsys, "factors", "--liberty", str(out), "--build", str(build), "--temps", "100")
    assert status == 1 and f"{out} holds no early and late library at 100 °C" in error

    report = {"fit": digest(build / "fit" / "report.json"), "points": ["centre"],
              "temperatures": {"027C": {"missed": {"nand2_8": 3.55}, "entries": []}}}
    (build / "factors").mkdir()
    (build / "factors" / "report.json").write_text(json.dumps(report))
    status, output, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 0, error
    assert ("left nand2_8 out of the early and late libraries at 27 °C: its written entries missed the "
            "written-factors check by 3.55 times the bound") in output
    assert not early.exists()

    report["fit"] = "another fit"
    (build / "factors" / "report.json").write_text(json.dumps(report))
    assert run(capsys, "write", "--liberty", str(out), "--build", str(build))[0] == 0
    assert early.exists()


def test_a_report_of_one_temperature_keeps_the_others_of_the_same_fit(tmp_path, simulated):
    paths = libraries(tmp_path, ("late", "B", "cell_fall", 6, 6, 1.0))
    missed = check_temperature(simulated, CATALOGUE, paths, 27.0, ["centre"])
    passed = check_temperature(simulated, CATALOGUE, libraries(tmp_path / "clean"), 27.0, ["centre"])
    earlier = report_of("fit-one", ["centre"], {"027C": missed, "100C": passed})
    later = report_of("fit-one", ["centre"], {"100C": passed, "027C": passed}, earlier)
    assert later["temperatures"]["027C"]["missed"] == earlier["temperatures"]["027C"]["missed"]
    assert report_of("fit-one", ["centre"], {"100C": passed}, earlier)["temperatures"]["027C"] == \
        earlier["temperatures"]["027C"]
    assert set(report_of("fit-two", ["centre"], {"100C": passed}, earlier)["temperatures"]) == {"100C"}
