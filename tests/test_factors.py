import copy
import json
import re
from collections import defaultdict
from types import SimpleNamespace

import numpy as np
import pytest

from jetty_effort import bounds, cli, factors
from jetty_effort.bench import InputError
from jetty_effort.bounds import TIMING_TABLES, single_input_state
from jetty_effort.cells import PREFIX, load_catalogue
from jetty_effort.factors import (Candidate, FactorsError, candidates_of, check_temperature, extreme, grid_index,
                                  grid_indices, groups_of, left_out, midpoints, mis_runs, missed_cells, parse_points,
                                  read_report, report_of, share_of_bound, worst_by_group)
from jetty_effort.kit import open_kit
from jetty_effort.liberty import write_library
from jetty_effort.measurements import Manifest
from jetty_effort.mis import ROLES, pairs_of
from jetty_effort.order import OrderError
from jetty_effort.fit import digest
from synthetic import crossings
from test_bounds import Interior, Model, passing_report, stand_in  # noqa: F401
from test_liberty import measured
from test_measurements import measured as measured_build, run  # noqa: F401

CATALOGUE = load_catalogue()
NAND = CATALOGUE["nand2_8"]
CELLS = ("inv_1", "buf_1", "nand2_8")
PS = 1e-12
NS = 1e-9
# a narrow peak of the sawtooth's shape in B's late excess of A and B rising, in ps. At the centre B's fall delay is
# 170.6 ps on tables a hundredth as long, so the fixed skews read at most 465.6 ps and the peak 540.6 ps.
PEAK = ((0.0, 0.0), (0.1, 90.0), (0.25, 295.0), (0.37, 370.0), (0.385, 60.0), (0.5, 10.0), (2.0, 5.0))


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


def tables_of(cell, scale=1.0):
    """A cell's measurement with its delays and transitions scaled, and the transitions of its first input in every
    pin state, so that an MIS run's transition, which is its followed input's, lies in every group's range."""
    data = measured(cell)
    first = copy.deepcopy(data["pins"][cell.inputs[0]]["states"][0]["tables"])
    for entry in data["pins"].values():
        for state in entry["states"]:
            tables = state["tables"]
            tables.update({name: first[name] for name in ("rise_transition", "fall_transition")})
            tables.update({name: (np.asarray(tables[name]) * scale).tolist() for name in TIMING_TABLES})
            state["crossings"] = crossings(tables)
    return data


def libraries(tmp_path, shift=None, scale=1.0):
    """Early and late libraries of nand2_8, inv_1 and buf_1 equal to the measured tables; shift moves one entry
    of one kind by a number of ns: (kind, pin, table, row, column, ns)."""
    cells = {CATALOGUE[short].name: tables_of(CATALOGUE[short], scale) for short in CELLS}
    paths = {}
    for kind in ("early", "late"):
        tables = copy.deepcopy(cells)
        if shift and shift[0] == kind:
            _, pin, table, row, column, change = shift
            for state in tables[NAND.name]["pins"][pin]["states"]:
                state["tables"][table][row][column] += change
        paths[kind] = write_library(tmp_path / f"{kind}.lib", open_kit(), CATALOGUE, tables, 27.0, kind=kind)
    return paths


def stand_in_bench(scale=1.0, excess=None):
    """A bench whose runs the stand-ins below make from the scaled tables; excess(pair, a) moves an MIS output."""
    return SimpleNamespace(kit=open_kit(), tables={short: tables_of(CATALOGUE[short], scale) for short in CELLS},
                           excess=excess or (lambda pair, a: 0.0), batches=[])


def stand_in_single(bench, groups, points, temperature, tag):
    """Single-input runs equal to the bench's tables."""
    found = {}
    for group in groups:
        for state in group.states:
            data = next(entry for entry in bench.tables[group.cell.short]["pins"][group.pin]["states"]
                        if entry["label"] == state.label)
            for _, slew, load in points[group.cell.short]:
                i, j = group.index_1.index(slew), group.index_2.index(load)
                found[group.cell.short, group.pin, state.label, slew, load] = {
                    edge: (data["tables"][f"cell_{edge}"][i][j] * NS,
                           data["tables"][f"{edge}_transition"][i][j] * NS) for edge in ("rise", "fall")}
    return found


def stand_in_row(bench, pair, point):
    """An MIS run whose output follows the later arrival of a 'both' arc and the earlier of an 'either' arc, moved
    by the bench's excess, with the transition of the input it follows."""
    cell, arc = pair.cell, pair.state(point["state"])
    data = bench.tables[cell.short]
    i = grid_index(data["index_1"], point["grid"][0], cell.short, "slew")
    j = grid_index(data["index_2"], point["grid"][1], cell.short, "load")
    edge = arc.output_edge
    single = {}
    for role in ROLES:
        pin = getattr(arc, role)
        label = single_input_state(cell, arc, pin)
        tables = next(state["tables"] for state in data["pins"][pin]["states"] if state["label"] == label)
        single[role] = (tables[f"cell_{edge}"][i][j] * NS, tables[f"{edge}_transition"][i][j] * NS)
    skew = point["a"] * point["slew"] - single["second"][0] + single["first"][0]
    arrival = {"first": single["first"][0], "second": skew + single["second"][0]}
    later = "second" if point["a"] >= 0 else "first"
    earlier = "first" if later == "second" else "second"
    followed = later if arc.kind == "both" else earlier
    return {**point, "skew": skew, "mis_delay": arrival[followed] + bench.excess(pair, point["a"]),
            "mis_transition": single[followed][1], "late": getattr(arc, later), "early": getattr(arc, earlier)}


def stand_in_mis(bench, jobs, label):
    """Rows of every job's points, each batch of points kept on the bench."""
    bench.batches.append([(job.pair.name, point["state"], tuple(point["grid"]), point["a"])
                          for job in jobs for point in job.points])
    return [[stand_in_row(bench, job.pair, point) for point in job.points] for job in jobs]


def peak(pair, a):
    if pair.name != "A_rise_B_rise" or a <= 0.0:
        return 0.0
    skews, values = np.array(PEAK).T
    return float(np.interp(a, skews, values)) * PS


@pytest.fixture
def simulated(monkeypatch):
    """Stand-ins for ngspice and for the writer's models."""
    monkeypatch.setattr(factors, "single_input_runs", stand_in_single)
    monkeypatch.setattr(factors, "run_jobs", stand_in_mis)
    monkeypatch.setattr(bounds, "half_model", lambda out, pair, later: Model())
    return stand_in_bench()


def check(bench, paths, names):
    return check_temperature(bench, CATALOGUE, paths, 27.0, names, "fit", bench.tables)


def test_libraries_equal_to_their_runs_pass(tmp_path, simulated):
    entries = check(simulated, libraries(tmp_path), parse_points("all")).entries
    assert entries and not missed_cells(entries)
    assert {entry.cell for entry in entries} == {"inv_1", "buf_1", "nand2_8"}
    assert {entry.point for entry in entries} == set(parse_points("all"))


def test_the_arrival_spread_alone_asks_no_bisection(tmp_path, simulated):
    # at the slowest input E's delay in a 'both' arc grows by 0.65 ns for each half slew of a, on delays near 0.2 ns
    bench = stand_in_bench(0.01)
    checked = check(bench, libraries(tmp_path, scale=0.01), parse_points("all"))
    assert not missed_cells(checked.entries)
    assert checked.runs["bisection"] == 0 and len(bench.batches) == 1


@pytest.mark.parametrize("written, passed", [(370.0, True), (296.0, False)])
def test_bisection_finds_a_peak_between_the_fixed_skews(tmp_path, simulated, written, passed):
    pair = pairs_of(NAND)[0]
    assert max(peak(pair, skew) for skew in factors.SKEWS) == pytest.approx(295.0 * PS)
    paths = libraries(tmp_path, ("late", "B", "cell_fall", 6, 6, written / 1000), scale=0.01)
    checked = check(stand_in_bench(0.01, peak), paths, ["centre"])
    entry = next(entry for entry in checked.entries
                 if (entry.cell, entry.pin, entry.kind, entry.table) == ("nand2_8", "B", "late", "cell_fall"))
    assert entry.simulated == pytest.approx(540.6 * PS, abs=2 * PS)
    assert entry.source.startswith("A_rise_B_rise (none) a = +0.3")
    assert entry.passed is passed
    assert ("nand2_8" in missed_cells(checked.entries)) is not passed


def test_a_search_that_hits_its_limit_fails_every_entry_it_feeds(tmp_path, simulated, monkeypatch):
    monkeypatch.setattr(factors, "SEARCH_LIMIT", 4)
    bench = stand_in_bench(0.01, peak)
    checked = check(bench, libraries(tmp_path, ("late", "B", "cell_fall", 6, 6, 0.370), scale=0.01), ["centre"])

    # the half with B later also feeds A's early entries, which its runs leave at A's own delay
    entry = next(entry for entry in checked.entries
                 if (entry.cell, entry.pin, entry.kind, entry.table) == ("nand2_8", "A", "early", "cell_fall"))
    assert entry.share == 0.0 and not entry.passed
    assert "the search of nand2_8 A_rise_B_rise (none) with B later" in entry.line()
    assert "stopped at its limit of 4 runs" in entry.line()
    assert "nand2_8" in missed_cells(checked.entries)

    group = groups_of(libraries(tmp_path / "again", scale=0.01), CATALOGUE)[0]
    centre = grid_indices("centre", len(group.index_1), len(group.index_2))
    points = {"nand2_8": [("centre", group.index_1[centre[0]], group.index_2[centre[1]])]}
    with pytest.raises(FactorsError, match="stopped at its limit of 4 runs"):
        mis_runs(bench, pairs_of(NAND), points, 27.0, "limit")


def test_the_writers_extremes_are_asked_with_their_neighbours_in_the_first_batch(tmp_path, simulated, monkeypatch):
    monkeypatch.setattr(bounds, "half_model", lambda out, pair, later: Interior())
    check(simulated, libraries(tmp_path), ["centre"])
    skews = bounds.SKEWS
    writer = [skews[index] for index in (0, 1, 79, 80, 81, 139, 140, 141, 319, 320, 321)]
    asked = {a for name, _, _, a in simulated.batches[0] if name == "A_rise_B_rise"}
    assert asked == set(factors.SKEWS) | set(writer) | {0.0 - skew for skew in writer}


@pytest.mark.parametrize("ends, split", [
    ((100.0, 105.01), True), ((105.01, 100.0), True), ((100.0, 104.99), False), ((104.99, 100.0), False),
    ((10.0, 12.01), True), ((12.01, 10.0), True), ((10.0, 11.99), False), ((11.99, 10.0), False),
])
def test_an_interval_is_bisected_when_its_ends_differ_by_more_than_the_bound(ends, split):
    values = [value * PS for value in ends]
    flat = [50.0 * PS] * 2
    for stepped in ([values], [flat, values]):
        assert midpoints([0.25, 0.5], stepped, []) == ([0.375] if split else [])

    # the interior-extreme rule alone does not split a monotone interval
    assert midpoints([0.25, 0.5], [], [values]) == []


@pytest.mark.parametrize("values, split", [
    ((100.0, 103.0, 100.0), [0.375, 0.625]), ((103.0, 100.0, 103.0), [0.375, 0.625]),
    ((100.0, 101.5, 103.0), []), ((103.0, 101.5, 100.0), []), ((100.0, 103.0, 103.0), []),
])
def test_an_interior_extreme_is_bisected_on_both_sides(values, split):
    values = [value * PS for value in values]
    assert midpoints([0.25, 0.5, 0.75], [values], [values]) == split
    assert midpoints([0.25, 0.5, 0.75], [], [values]) == split


def test_intervals_of_0_005_or_less_are_not_split():
    step = [100.0 * PS, 200.0 * PS]
    assert midpoints([0.25, 0.2578125], [step], []) == [0.25390625]
    assert midpoints([0.25, 0.25390625], [step], []) == []
    assert midpoints([bounds.SKEWS[140], bounds.SKEWS[141]], [step], []) == []


@pytest.mark.parametrize("kind, change, passed", [
    # the centre entry of B's cell_fall is 17.06 ns here, so its bound is 0.853 ns
    ("late", 0.854, False), ("late", 0.852, True), ("early", -0.854, False), ("early", -0.852, True),
])
def test_one_entry_just_past_the_bound_leaves_its_cell_out(tmp_path, simulated, kind, change, passed):
    paths = libraries(tmp_path, (kind, "B", "cell_fall", 6, 6, change))
    entries = check(simulated, paths, ["centre"]).entries
    assert ("nand2_8" in missed_cells(entries)) is not passed
    worst = next(entry for entry in worst_by_group(entries)
                 if (entry.cell, entry.pin, entry.kind) == ("nand2_8", "B", kind))
    assert worst.table == "cell_fall" and worst.point == "centre"


def test_a_missing_or_garbled_library_fails_with_its_name(tmp_path, simulated):
    paths = libraries(tmp_path)
    paths["late"].unlink()
    with pytest.raises(OrderError, match="late.lib is missing"):
        check(simulated, paths, ["centre"])
    paths = libraries(tmp_path)
    paths["early"].write_text(paths["early"].read_text()[:5000])
    with pytest.raises(OrderError, match="early.lib"):
        check(simulated, paths, ["centre"])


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
    entries = check(simulated, paths, ["centre"]).entries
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


def test_factors_holds_what_write_wrote_to_runs_at_the_writers_extremes(tmp_path, capsys, measured_build, stand_in,
                                                                        monkeypatch):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    passing_report(build, [NAND])
    assert run(capsys, "write", "--liberty", str(out), "--build", str(build))[0] == 0

    manifest = Manifest.load(build / "measure")
    bench = SimpleNamespace(kit=open_kit(), excess=lambda pair, a: 0.0, batches=[], jobs=1,
                            tables={short: manifest.read(CATALOGUE[short], 27.0) for short in CELLS})
    monkeypatch.setattr(factors, "single_input_runs", stand_in_single)
    monkeypatch.setattr(factors, "run_jobs", stand_in_mis)
    monkeypatch.setattr(cli, "_bench", lambda arguments, kit=None, corner=None: bench)
    _, output, _ = run(capsys, "factors", "--liberty", str(out), "--build", str(build), "--points", "centre")

    # the stand-in's runs have no excess, so the writer's entries may miss; the runs are what is held here
    line = re.search(r"written factors at 27 °C: (\d+) MIS runs, (\d+) at the fixed skews, (\d+) at the writer's "
                     r"extremes and (\d+) bisecting", output)
    total, swept, writer, bisecting = map(int, line.groups())
    assert swept == 2 * 13 and writer > 0 and total == swept + writer + bisecting == sum(map(len, bench.batches))
    extra = {abs(a) for _, _, _, a in bench.batches[0]} - {abs(a) for a in factors.SKEWS}
    assert extra and extra <= set(bounds.SKEWS)
    assert read_report(build / "factors" / "report.json")["points"] == ["centre"]


def test_a_report_of_one_temperature_keeps_the_others_of_the_same_fit(tmp_path, simulated):
    paths = libraries(tmp_path, ("late", "B", "cell_fall", 6, 6, 1.0))
    missed = check(simulated, paths, ["centre"]).entries
    passed = check(simulated, libraries(tmp_path / "clean"), ["centre"]).entries
    earlier = report_of("fit-one", ["centre"], {"027C": missed, "100C": passed})
    later = report_of("fit-one", ["centre"], {"100C": passed, "027C": passed}, earlier)
    assert later["temperatures"]["027C"]["missed"] == earlier["temperatures"]["027C"]["missed"]
    assert report_of("fit-one", ["centre"], {"100C": passed}, earlier)["temperatures"]["027C"] == \
        earlier["temperatures"]["027C"]
    assert set(report_of("fit-two", ["centre"], {"100C": passed}, earlier)["temperatures"]) == {"100C"}
