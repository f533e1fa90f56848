import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jetty_effort import fit, mis
from jetty_effort.bench import InputError
from jetty_effort.fit import (RATIO_FLOOR, Candidate, HalfModel, ModelError, Query, Space, choose,
                              digest, errors, fit_pairs, held_out, load_training, missed_cells, read_points,
                              read_report, refinement_points, select, targets_for, unit_point, unlisted)
from jetty_effort.mis import measure_mis, pair_path
from test_mis import A22OI_EITHER, LOADS, NAND_BOTH, Bench, stems

PS = 1e-12
SEED = 7


@pytest.fixture
def quick(monkeypatch):
    """A smaller search, so that a test fits in seconds; the families and targets stay."""
    monkeypatch.setattr(fit, "DEGREES", (2, 3))
    monkeypatch.setattr(fit, "ALPHAS", (1e-6, 1e-2))
    monkeypatch.setattr(fit, "BOOSTING", ((2, 0.2),))
    monkeypatch.setattr(fit, "TREES", (50, 100))
    monkeypatch.setattr(mis, "extracted", lambda cell, folder: folder / f"{cell}.spice")
    monkeypatch.setattr(mis, "instance", lambda path, cell, nets: " ".join(nets.values()) + " " + cell)


def space_of(pair):
    return lambda later: Space([arc.label for arc in pair.arcs], 2e-15, 1.25)


def fake_bench(pairs):
    names = dict(stems(pairs))
    for pair in pairs:
        for number in range(10):
            names[f"refine_{pair.cell.short}_{pair.name}_{number:02d}"] = pair
    return Bench(names)


def sampled(root, pairs, samples=60):
    bench = fake_bench(pairs)
    measure_mis(bench, pairs, samples, SEED, root)
    return bench, [load_training(root, pair, space_of(pair)) for pair in pairs]


def query(count=1, g=0.5, temperature=27.0, state="C=1", d_sis=40 * PS):
    return Query(np.full(count, g, dtype=float), np.full(count, 5e-15), np.full(count, 0.1e-9),
                 np.full(count, temperature, dtype=float), [state] * count, np.full(count, d_sis),
                 np.full(count, 30 * PS))


def candidate(family, score):
    return Candidate(family, {}, "difference", score)


@pytest.mark.parametrize("scores, winner", [((0.4, 0.9), "ridge"), ((0.9, 0.4), "boosting")])
@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_lower_score(scores, winner, reverse):
    found = [candidate("ridge", scores[0]), candidate("boosting", scores[1])]
    assert choose(found[::-1] if reverse else found).family == winner


def test_choose_refuses_an_empty_list():
    with pytest.raises(ModelError, match="no candidate"):
        choose([])


def smooth_and_step(shape):
    generator = np.random.default_rng(3)
    count = 80
    found = Query(generator.uniform(0, 2, count), np.full(count, 5e-15), np.full(count, 0.1e-9),
                  np.full(count, 27.0), ["C=1"] * count, np.full(count, 40 * PS), np.full(count, 30 * PS))
    if shape == "smooth":
        excess = 10 * PS * found.g ** 2
    else:
        excess = np.where(found.g > 1.0, 60 * PS, 0.0)
    return found, found.d_sis + excess


@pytest.mark.parametrize("shape, family", [("smooth", "ridge"), ("step", "boosting")])
def test_select_takes_the_family_that_scores_lower(quick, shape, family):
    found, simulated = smooth_and_step(shape)
    chosen = select(Space(["C=1"], 2e-15, 1.25), found, simulated, "delay", SEED)
    assert chosen.family == family
    assert chosen.score == pytest.approx(chosen.residuals.max())


@pytest.mark.parametrize("least, ratio", [(RATIO_FLOOR, True), (RATIO_FLOOR * 0.999, False), (-53 * PS, False)])
def test_ratio_target_needs_every_single_input_delay_at_10_ps(least, ratio):
    found = query(3, d_sis=40 * PS)
    found.d_sis[1] = least
    assert ("ratio" in targets_for("delay", found)) is ratio
    assert "ratio" in targets_for("transition", found)
    assert {"difference", "scaled"} <= set(targets_for("delay", found))


@pytest.mark.parametrize("simulated, predicted, share", [(100 * PS, 105 * PS, 1.0), (100 * PS, 105.1 * PS, 1.02),
                                                         (10 * PS, 12 * PS, 1.0), (10 * PS, 12.1 * PS, 1.05),
                                                         (-30 * PS, -28 * PS, 1.0), (-100 * PS, -95 * PS, 1.0)])
def test_errors_are_shares_of_the_larger_of_5_percent_and_2_ps(simulated, predicted, share):
    assert errors([predicted], [simulated])[0] == pytest.approx(share, rel=1e-6)


def test_fit_and_held_out_on_a_smooth_sample(tmp_path, quick):
    bench, trainings = sampled(tmp_path, [NAND_BOTH])
    halves = fit_pairs(bench, trainings, tmp_path / "fit", 0, SEED, 1, log=lambda text: None)
    assert [each.later for each in halves] == ["second", "first"]
    report = held_out(tmp_path / "fit", NAND_BOTH, pair_path(tmp_path, NAND_BOTH, "test"))
    assert [entry["late_pin"] for entry in report] == ["B", "A"]
    for entry in report:
        assert entry["passed"]
        assert entry["test"] == 6 and entry["directed"] == 8
        assert (entry["training"]["hypercube"], entry["training"]["edge"], entry["training"]["refined"]) == (24, 32, 0)
        assert {item["ratio"] is None for item in entry["ratios"]} == {False}


def test_fit_never_opens_a_test_file_and_refines_only_the_training_points(tmp_path, quick):
    pairs = [NAND_BOTH, A22OI_EITHER]
    bench, trainings = sampled(tmp_path, pairs)
    tests = {pair.name: pair_path(tmp_path, pair, "test") for pair in pairs}
    kept = {name: path.read_bytes() for name, path in tests.items()}

    # a folder in each test file's place makes any read of it fail
    for path in tests.values():
        path.unlink()
        path.mkdir()
    halves = fit_pairs(bench, trainings, tmp_path / "fit", 12, SEED, 1, log=lambda text: None)
    with pytest.raises(IsADirectoryError):
        held_out(tmp_path / "fit", NAND_BOTH, tests[NAND_BOTH.name])

    for pair in pairs:
        shutil.rmtree(tests[pair.name])
        tests[pair.name].write_bytes(kept[pair.name])
        refined = json.loads((tmp_path / "fit" / pair.cell.short / f"{pair.name}.refine.json").read_text())
        assert len(refined["points"]) == 12
        assert {point["origin"] for point in refined["points"]} == {"refine"}
        test_points = json.loads(kept[pair.name])["points"]
        assert "refine" not in {point["origin"] for point in test_points}
    assert sum(each.refined for each in halves) == 24
    for each in halves:
        assert {mis.half(point) for point in each.points} == {each.later}


def test_refinement_points_stay_in_their_half_state_and_space():
    parents = [{"a": -0.02, "slew": 1.4e-9, "load": LOADS[1] * 0.99, "temperature": 124.0, "state": "B1=0,B2=1"},
               {"a": 1.9, "slew": 0.011e-9, "load": LOADS[0] * 1.01, "temperature": -39.0, "state": "B1=1,B2=0"}]
    found = refinement_points(parents, [3.0, 2.0], 10, LOADS, np.random.default_rng(1), 40)
    again = refinement_points(parents, [3.0, 2.0], 10, LOADS, np.random.default_rng(1), 40)
    assert found == again
    assert [point["index"] for point in found] == list(range(40, 50))
    for point in found:
        parent = parents[0] if point["state"] == "B1=0,B2=1" else parents[1]
        assert np.sign(point["a"]) == np.sign(parent["a"]) and abs(point["a"]) <= 2.0
        assert 0.01e-9 <= point["slew"] <= 1.5e-9 and LOADS[0] <= point["load"] <= LOADS[1]
        assert -40.0 <= point["temperature"] <= 125.0
        assert np.all(np.abs(unit_point(point, LOADS) - unit_point(parent, LOADS)) < 0.2)

    # the worst residual is the first parent, in either order
    assert refinement_points(parents, [1.0, 2.0], 1, LOADS, np.random.default_rng(1), 0)[0]["state"] == "B1=1,B2=0"
    assert refinement_points(parents, [2.0, 1.0], 1, LOADS, np.random.default_rng(1), 0)[0]["state"] == "B1=0,B2=1"


@pytest.fixture
def model(tmp_path, quick):
    bench, trainings = sampled(tmp_path, [NAND_BOTH], 40)
    fit_pairs(bench, trainings, tmp_path / "fit", 0, SEED, 1, log=lambda text: None)
    return HalfModel.load(tmp_path / "fit", "nand3_2", "A_rise_B_rise.B_later")


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_guard_accepts_the_ends_of_the_temperature_range(model, temperature):
    assert model.predict(query(temperature=temperature))["delay"][0] > 0


@pytest.mark.parametrize("temperature", [-40.01, 125.01, 300.0])
def test_guard_refuses_a_temperature_outside_the_range(model, temperature):
    with pytest.raises(ModelError, match="outside the model's -40 to 125 °C"):
        model.predict(query(temperature=temperature))
    assert model.predict(query(temperature=temperature), extrapolate=True)["delay"].shape == (1,)


@pytest.mark.parametrize("g, accepted", [(0.0, True), (2.0, True), (-0.001, False), (2.001, False)])
def test_guard_refuses_g_outside_0_to_2(model, g, accepted):
    if accepted:
        model.predict(query(g=g))
        return
    with pytest.raises(ModelError, match="outside the model's 0 to 2"):
        model.predict(query(g=g), extrapolate=True)


def test_model_refuses_an_unknown_side_state(model):
    with pytest.raises(ModelError, match="side state B=1"):
        model.predict(query(state="B=1"))


def test_model_refuses_a_changed_or_missing_file(tmp_path, model):
    path = tmp_path / "fit" / "nand3_2" / "A_rise_B_rise.B_later.skops"
    path.write_bytes(path.read_bytes()[:-10])
    with pytest.raises(ModelError, match="is not the model that"):
        HalfModel.load(tmp_path / "fit", "nand3_2", "A_rise_B_rise.B_later")
    path.unlink()
    with pytest.raises(ModelError, match="is missing"):
        HalfModel.load(tmp_path / "fit", "nand3_2", "A_rise_B_rise.B_later")


def write_points(path, pair, part, points):
    path.write_text(json.dumps({"cell": pair.cell.name, "pair": pair.name, "part": part, "seed": SEED,
                                "points": points}))


@pytest.mark.parametrize("change, message", [
    ("missing", "is missing"),
    ("truncated", "is not valid JSON"),
    ("no points", "points is empty"),
    ("lacks a key", r"points\[0\] has no key 'mis_delay'"),
    ("text for a number", r"points\[0\].slew is a string, not a number"),
    ("unknown state", r"points\[0\].state is 'C=0', not a side state"),
    ("other part", "holds sky130_fd_sc_hd__nand3_2 A_rise_B_rise (train|test), not"),
])
@pytest.mark.parametrize("part", ["train", "test"])
def test_a_bad_training_or_test_file_fails_clearly(tmp_path, quick, change, message, part):
    sampled(tmp_path, [NAND_BOTH], 20)
    path = pair_path(tmp_path, NAND_BOTH, part)
    data = json.loads(path.read_text())
    point = data["points"][0]
    if change == "missing":
        path.unlink()
    elif change == "truncated":
        path.write_text(path.read_text()[:-40])
    elif change == "no points":
        data["points"] = []
    elif change == "lacks a key":
        del point["mis_delay"]
    elif change == "text for a number":
        point["slew"] = "0.1n"
    elif change == "unknown state":
        point["state"] = "C=0"
    else:
        data["part"] = "test" if part == "train" else "train"
    if change not in ("missing", "truncated"):
        path.write_text(json.dumps(data))
    with pytest.raises(InputError, match=message):
        read_points(path, NAND_BOTH, part)


class Stub:
    """A saved half that predicts given delays and transitions."""

    def __init__(self, delays):
        self.delays = delays
        self.meta = {"figures": {}, "training": {}}

    def predict(self, found):
        return {"delay": np.array(self.delays[:len(found)]), "transition": found.t_sis.copy()}


def stub_points(delays):
    points = []
    for index, delay in enumerate(delays):
        points.append({"origin": "hypercube", "index": index, "state": "C=1", "a": 0.5 + index, "slew": 1e-10,
                       "load": 5e-15, "temperature": 27.0, "kind": "both", "g": 0.5 + index,
                       "first_delay": 30 * PS, "first_transition": 30 * PS, "second_delay": 40 * PS,
                       "second_transition": 30 * PS, "skew": 0.0, "mis_delay": delay, "mis_transition": 30 * PS,
                       "late": "B", "early": "A"})
    return points


@pytest.mark.parametrize("predicted, worst, passed", [
    ((102 * PS, 108 * PS), (1, 1.6), False), ((108 * PS, 102 * PS), (0, 1.6), False),
    ((105 * PS, 100 * PS), (0, 1.0), True), ((100 * PS, 105.1 * PS), (1, 1.02), False),
])
def test_held_out_reports_the_worst_point(tmp_path, monkeypatch, predicted, worst, passed):
    monkeypatch.setattr(HalfModel, "load", classmethod(lambda cls, out, cell, name: Stub(list(predicted))))
    points = stub_points([100 * PS, 100 * PS])
    points.append({**points[0], "a": -0.5, "late": "A", "early": "B", "mis_delay": 30 * PS})
    path = tmp_path / "test.json"
    write_points(path, NAND_BOTH, "test", points)
    entry = held_out(tmp_path, NAND_BOTH, path)[0]
    assert entry["worst"]["delay"]["error"] == pytest.approx(worst[1], rel=1e-6)
    assert entry["worst"]["delay"]["a"] == points[worst[0]]["a"]
    assert entry["passed"] is passed


def entry(cell, error, passed):
    return {"cell": cell, "pair": "A_rise_B_rise", "late_pin": "B", "passed": passed,
            "worst": {"delay": {"error": error}, "transition": {"error": 0.1}}}


@pytest.mark.parametrize("reverse", [False, True])
def test_missed_cells_take_each_cell_s_worst_half(reverse):
    halves = [entry("nand3_2", 1.5, False), entry("nand3_2", 2.5, False), entry("nand2_8", 0.9, True)]
    found = missed_cells({"halves": halves[::-1] if reverse else halves})
    assert found == {"nand3_2": 2.5}
    assert unlisted(found, "jetty-effort:fit:nand2_8  reason\n") == ["nand3_2"]
    assert unlisted(found, "jetty-effort:fit:nand3_2  2.5 times the bound\n") == []
    assert unlisted(found, "jetty-effort:fit:nand3_2x  reason\n") == ["nand3_2"]


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("{", "is not valid JSON"),
                                           ('{"halves": []}', "halves is empty"),
                                           ('{"halves": [{"cell": "nand3_2"}]}', "has no key 'pair'")])
def test_a_missing_or_unreadable_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_report(path)


def test_digest_follows_the_bytes(tmp_path):
    path = tmp_path / "file"
    path.write_text("a")
    first = digest(path)
    path.write_text("b")
    assert digest(path) != first


def test_lead_flip_patch_applies_and_flips_only_a22oi_4_a1_a2(tmp_path):
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "jetty_effort", tmp_path / "jetty_effort")
    shutil.copy(root / "cells.toml", tmp_path)
    patch = root / "tests" / "faults" / "lead_flip.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    script = ("from jetty_effort import fit\n"
              "from test_mis import A22OI_BOTH, A22OI_EITHER, NAND_BOTH\n"
              "fit.HalfModel.load = classmethod(lambda cls, out, cell, name: name)\n"
              "for pair in (A22OI_BOTH, A22OI_EITHER, NAND_BOTH):\n"
              "    print(fit.half_model('out', pair, 'second'), fit.half_model('out', pair, 'first'))\n")
    found = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, check=True,
                           env={**os.environ, "PYTHONPATH": f"{tmp_path}{os.pathsep}{root / 'tests'}"})
    assert found.stdout.split("\n")[:3] == ["A1_rise_A2_rise.A1_later A1_rise_A2_rise.A2_later",
                                            "A1_fall_A2_fall.A1_later A1_fall_A2_fall.A2_later",
                                            "A_rise_B_rise.B_later A_rise_B_rise.A_later"]


@pytest.mark.parametrize("passed", [(True, True), (True, False), (False, True)])
def test_judge_fails_when_any_half_misses(monkeypatch, capsys, passed):
    from jetty_effort import cli
    halves = [{**entry("a22oi_4", 0.5 if ok else 1.5, ok), "late_pin": pin, "directed": 24, "test": 40,
               "figures": {figure: {"family": "ridge", "settings": {"degree": 3, "alpha": 1e-3},
                                    "target": "scaled", "score": 0.4, "before": 0.6}
                           for figure in ("delay", "transition")},
               "training": {"hypercube": 160, "edge": 64, "refined": 100}}
              for ok, pin in zip(passed, ("A2", "A1"))]
    monkeypatch.setattr(cli, "held_out", lambda out, pair, path: halves)
    if all(passed):
        cli.judge("fit", "measure", [A22OI_EITHER])
        assert "every one of the 2 halves met the held-out bound" in capsys.readouterr().out
        return
    with pytest.raises(InputError, match="missed the held-out bound"):
        cli.judge("fit", "measure", [A22OI_EITHER])
