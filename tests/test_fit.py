import json
import shutil

import numpy as np
import pytest
from sklearn.linear_model import Ridge

from jetty_effort import fit, mis
from jetty_effort.bench import InputError
from jetty_effort.fit import (RATIO_FLOOR, Candidate, HalfModel, ModelError, Query, Space, choose,
                              digest, errors, fit_pairs, held_out, load_training, missed_cells, read_points,
                              read_report, refinement_points, select, targets_for, unit_point, unlisted)
from jetty_effort.cases import HELD_OUT_CASES, load_held_out_cases
from jetty_effort.cells import load_catalogue
from jetty_effort.mis import measure_mis, pair_path, pairs_of
from patched import patched_copy, run_in
from test_mis import A22OI_EITHER, LOADS, MUX_S_BOTH, NAND_BOTH, Bench, stems

PS = 1e-12
SEED = 7


def quick_search(patch):
    """A smaller search, so that a test fits in seconds; the families and targets stay."""
    patch.setattr(fit, "DEGREES", (2, 3))
    patch.setattr(fit, "ALPHAS", (1e-6, 1e-2))
    patch.setattr(fit, "BOOSTING", ((2, 0.2),))
    patch.setattr(fit, "TREES", (50, 100))
    patch.setattr(fit, "FEATURE_SETS", {"ridge": ("plain", "extended"), "boosting": ("plain",), "gp": ("causal",)})
    patch.setattr(mis, "extracted", lambda cell, folder: folder / f"{cell}.spice")
    patch.setattr(mis, "instance", lambda path, cell, nets: " ".join(nets.values()) + " " + cell)


@pytest.fixture
def quick(monkeypatch):
    quick_search(monkeypatch)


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
                 np.full(count, 30 * PS), np.full(count, 35 * PS), np.zeros(count, dtype=bool),
                 np.full(count, 20 * PS))


def candidate(family, score):
    return Candidate(family, {}, "difference", score)


@pytest.mark.parametrize("scores, winner", [((0.4, 0.9, 0.7), "ridge"), ((0.9, 0.4, 0.7), "boosting"),
                                            ((0.9, 0.7, 0.4), "gp")])
@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_lower_score(scores, winner, reverse):
    found = [candidate(family, score) for family, score in zip(("ridge", "boosting", "gp"), scores)]
    assert choose(found[::-1] if reverse else found).family == winner


def test_choose_refuses_an_empty_list():
    with pytest.raises(ModelError, match="no candidate"):
        choose([])


def shaped(shape):
    """Excess over g on which one family wins: a quadratic on few points, a step with a gap, and a wave."""
    generator = np.random.default_rng(3)
    ends = [0.0, 0.0, 0.0, 2.0, 2.0, 2.0]
    if shape == "quadratic":
        g = np.concatenate([ends, generator.uniform(0, 2, 14)])
    elif shape == "step":
        g = np.concatenate([generator.uniform(0, 0.8, 40), generator.uniform(1.2, 2, 40)])
    else:
        g = np.concatenate([ends, generator.uniform(0, 2, 60)])
    count = len(g)
    found = Query(g, np.full(count, 5e-15), np.full(count, 0.1e-9), np.full(count, 27.0), ["C=1"] * count,
                  np.full(count, 40 * PS), np.full(count, 30 * PS), np.full(count, 35 * PS),
                  np.zeros(count, dtype=bool), np.full(count, 20 * PS))
    excess = {"quadratic": 10 * PS * g ** 2, "step": np.where(g > 1.0, 60 * PS, 0.0),
              "wave": 20 * PS * np.sin(3 * g)}[shape]
    return found, found.d_sis + excess


@pytest.mark.parametrize("shape, family", [("quadratic", "ridge"), ("step", "boosting"), ("wave", "gp")])
def test_select_takes_the_family_that_scores_lower(quick, shape, family):
    found, simulated = shaped(shape)
    chosen = select(Space(["C=1"], 2e-15, 1.25), found, simulated, "delay", SEED)
    assert chosen.family == family
    assert chosen.score == pytest.approx(chosen.residuals.max())


def left_out_sample(count=40, noise=0.5):
    generator = np.random.default_rng(11)
    matrix = np.column_stack([generator.uniform(0, 2, count), generator.uniform(-1, 1, count),
                              generator.uniform(-40, 125, count)])
    values = 30 * np.sin(2 * matrix[:, 0]) + 5 * matrix[:, 1] ** 2 + 0.1 * matrix[:, 2]
    return matrix, values + generator.normal(0, noise, count)


def held_kernel_left_out(model, matrix, values):
    """Brute-force leave-one-out with the scaler, the target's normalisation and the kernel of the full fit held."""
    scaler, regressor = model[0], model[-1]
    scaled = scaler.transform(matrix)
    normal = (values - regressor._y_train_mean) / regressor._y_train_std
    covariance = regressor.kernel_(scaled) + regressor.alpha * np.eye(len(values))
    predicted = np.empty(len(values))
    for index in range(len(values)):
        kept = np.arange(len(values)) != index
        weights = np.linalg.solve(covariance[np.ix_(kept, kept)], normal[kept])
        cross = regressor.kernel_(scaled[index:index + 1], scaled[kept])
        predicted[index] = (cross @ weights)[0] * regressor._y_train_std + regressor._y_train_mean
    return predicted


def test_gaussian_process_left_out_equals_a_brute_force_one_with_the_kernel_held():
    matrix, values = left_out_sample()
    model = fit.gaussian_process(matrix.shape[1], SEED, 0).fit(matrix, values)
    closed = fit.gaussian_process_left_out(model)
    assert np.max(np.abs(closed - held_kernel_left_out(model, matrix, values))) < 1e-6 * np.ptp(values)
    assert np.max(np.abs(closed - values)) > 1e-3 * np.ptp(values)


@pytest.mark.parametrize("degree", [2, 4])
def test_ridge_left_out_equals_refits_without_each_point(degree):
    matrix, values = left_out_sample()
    terms = fit.polynomial_terms(matrix, degree)
    for alpha, closed in fit.ridge_left_out(terms, values, (1e-2, 1e1)).items():
        brute = np.empty(len(values))
        for index in range(len(values)):
            kept = np.arange(len(values)) != index
            brute[index] = Ridge(alpha=alpha).fit(terms[kept], values[kept]).predict(terms[index:index + 1])[0]
        assert np.max(np.abs(closed - brute)) < 1e-6 * np.ptp(values)


def test_ridge_left_out_takes_the_slower_svd_where_the_fast_one_fails(monkeypatch):
    matrix, values = left_out_sample()
    terms = fit.polynomial_terms(matrix, 3)
    expected = fit.ridge_left_out(terms, values, (1e-2,))[1e-2]

    def fails(*arguments, **options):
        raise np.linalg.LinAlgError("SVD did not converge")

    monkeypatch.setattr(fit.np.linalg, "svd", fails)
    assert np.allclose(fit.ridge_left_out(terms, values, (1e-2,))[1e-2], expected, rtol=0.0, atol=1e-9 * np.ptp(values))


def test_a_duplicated_training_point_scores_near_zero():
    matrix, values = left_out_sample(noise=0.0)
    twin = np.vstack([matrix, matrix[:1]]), np.append(values, values[0])
    alone = np.abs(fit.gaussian_process_left_out(fit.gaussian_process(3, SEED, 0).fit(matrix, values)) - values)
    doubled = fit.gaussian_process_left_out(fit.gaussian_process(3, SEED, 0).fit(*twin))
    assert abs(doubled[0] - values[0]) < 0.05 * alone[0]
    assert abs(doubled[0] - values[0]) < 1e-2 * np.ptp(values)


@pytest.mark.parametrize("least, ratio", [(RATIO_FLOOR, True), (RATIO_FLOOR * 0.999, False), (-53 * PS, False)])
def test_ratio_target_needs_every_single_input_delay_at_10_ps(least, ratio):
    found = query(3, d_sis=40 * PS)
    found.d_sis[1] = least
    assert ("ratio" in targets_for("delay", found)) is ratio
    assert "ratio" in targets_for("transition", found)
    assert {"difference", "scaled"} <= set(targets_for("delay", found))


@pytest.mark.parametrize("simulated, predicted, share", [(100 * PS, 105 * PS, 1.0), (100 * PS, 105.1 * PS, 1.02),
                                                         (100 * PS, 95 * PS, 1.0), (100 * PS, 94.9 * PS, 1.02),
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
        assert (entry["training"]["hypercube"], entry["training"]["edge"], entry["training"]["refined"]) == (24, 40, 0)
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


def test_refinement_points_do_not_depend_on_the_other_pairs(tmp_path, quick, monkeypatch):
    monkeypatch.setattr(fit, "FEATURE_SETS", {"ridge": ("plain",)})
    found = []
    for pairs in ([NAND_BOTH, A22OI_EITHER], [A22OI_EITHER]):
        folder = tmp_path / str(len(pairs))
        bench, trainings = sampled(folder, pairs)
        fit_pairs(bench, trainings, folder / "fit", 6, SEED, 1, log=lambda text: None)
        path = folder / "fit" / A22OI_EITHER.cell.short / f"{A22OI_EITHER.name}.refine.json"
        found.append(json.loads(path.read_text())["points"])
    assert found[0] == found[1]


def test_only_halves_that_gained_points_choose_again(tmp_path, quick, monkeypatch):
    calls = []
    select_all = fit.select_all

    def counted(halves, seed, jobs, chosen=False):
        calls.append((chosen, [each.name for each in halves]))
        return select_all(halves, seed, jobs, chosen)
    monkeypatch.setattr(fit, "select_all", counted)
    monkeypatch.setattr(fit, "REFINE_ROUND", 5)
    bench, trainings = sampled(tmp_path, [NAND_BOTH])
    halves = fit_pairs(bench, trainings, tmp_path / "fit", 10, SEED, 1, log=lambda text: None)
    assert calls[0] == (False, [each.name for each in halves])
    assert calls[-1] == (False, [each.name for each in halves if each.refined])
    assert sum(each.refined for each in halves) == 10

    # one parent gives each round's five points, so one half gains them and computes its residuals again
    assert [len(names) for chosen, names in calls if chosen] == [1]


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
def model(tmp_path, quick, monkeypatch):
    # the guards and file checks need any model, so ridge alone keeps the fixture fast
    monkeypatch.setattr(fit, "FEATURE_SETS", {"ridge": ("plain",)})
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
    ("lacks the time to the last threshold", r"points\[0\] has no key 'second_to_last'.*`jetty-effort measure`"),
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
    elif change == "lacks the time to the last threshold":
        del point["second_to_last"]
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
        self.meta = {"figures": {}, "training": {}, "shoulders": []}
        self.space = Space(["C=1"], 2e-15, 1.25)

    def predict(self, found):
        return {"delay": np.array(self.delays[:len(found)]), "transition": found.t_sis.copy()}


def stub_points(delays):
    points = []
    for index, delay in enumerate(delays):
        points.append({"origin": "hypercube", "index": index, "state": "C=1", "a": 0.5 + index, "slew": 1e-10,
                       "load": 5e-15, "temperature": 27.0, "kind": "both", "g": 0.5 + index,
                       "first_delay": 30 * PS, "first_transition": 30 * PS, "first_to_last": 12 * PS,
                       "second_delay": 40 * PS, "second_transition": 30 * PS, "second_to_last": 12 * PS, "skew": 0.0,
                       "mis_delay": delay, "mis_transition": 30 * PS,
                       "late": "B", "early": "A", "shoulder_length": 0.0, "shoulder_level": None})
    return points


@pytest.mark.parametrize("predicted, worst, passed", [
    ((102 * PS, 108 * PS), (1, 1.6), False), ((108 * PS, 102 * PS), (0, 1.6), False),
    ((105 * PS, 100 * PS), (0, 1.0), True), ((100 * PS, 105.1 * PS), (1, 1.02), False),
    ((95.01 * PS, 100 * PS), (0, 0.998), True), ((100 * PS, 94.9 * PS), (1, 1.02), False),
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


@pytest.mark.parametrize("second, case", [(2.65, 1.2), (1.2, 2.65)])
def test_missed_cells_take_the_second_file_and_the_cases(second, case):
    half = entry("nand2_8", 0.94, False)
    half["second"] = {"worst": {"delay": {"error": second}, "transition": {"error": 0.2}}}
    half["cases"] = [{"name": "delay_hot", "judged": True, "worst": {"delay": {"error": case},
                                                                      "transition": {"error": 0.1}}},
                     {"name": "cold", "judged": False, "reason": "outside"}]
    assert missed_cells({"halves": [half]}) == {"nand2_8": 2.65}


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
    script = ("from jetty_effort import fit\n"
              "from test_mis import A22OI_BOTH, A22OI_EITHER, NAND_BOTH\n"
              "fit.HalfModel.load = classmethod(lambda cls, out, cell, name: name)\n"
              "for pair in (A22OI_BOTH, A22OI_EITHER, NAND_BOTH):\n"
              "    print(fit.half_model('out', pair, 'second'), fit.half_model('out', pair, 'first'))\n")
    found = run_in(patched_copy(tmp_path, "lead_flip"), script)
    assert found.returncode == 0, found.stderr
    assert found.stdout.split("\n")[:3] == ["A1_rise_A2_rise.A1_later A1_rise_A2_rise.A2_later",
                                            "A1_fall_A2_fall.A1_later A1_fall_A2_fall.A2_later",
                                            "A_rise_B_rise.B_later A_rise_B_rise.A_later"]


@pytest.mark.parametrize("passed", [(True, True), (True, False), (False, True)])
def test_judge_fails_when_any_half_misses(monkeypatch, capsys, passed):
    from jetty_effort import cli
    halves = [{**entry("a22oi_4", 0.5 if ok else 1.5, ok), "late_pin": pin, "directed": 24, "test": 40,
               "figures": {figure: {"family": "ridge", "settings": {"degree": 3, "alpha": 1e-3},
                                    "target": "scaled", "features": "plain", "region": False, "score": 0.4,
                                    "before": 0.6}
                           for figure in ("delay", "transition")},
               "training": {"hypercube": 160, "edge": 80, "refined": 100, "in_region": 0, "in_transition_region": 0},
               "test_in_region": 0, "test_in_transition_region": 0, "shoulders": [], "cases": []}
              for ok, pin in zip(passed, ("A2", "A1"))]
    monkeypatch.setattr(cli, "held_out", lambda out, pair, path, further, cases: halves)
    if all(passed):
        cli.judge("fit", "measure", [A22OI_EITHER])
        assert "every one of the 2 halves met the held-out bound" in capsys.readouterr().out
        return
    with pytest.raises(InputError, match="missed the held-out bound"):
        cli.judge("fit", "measure", [A22OI_EITHER])


def one_point(g, d_sis, d_other, either, slew=0.1e-9, to_last=20 * PS):
    return Query(np.array([g]), np.array([5e-15]), np.array([slew]), np.array([27.0]), ["C=1"], np.array([d_sis]),
                 np.array([30 * PS]), np.array([d_other]), np.array([either]), np.array([to_last]))


@pytest.mark.parametrize("g, d_sis, d_other, either, m, o", [
    (0.5, 40 * PS, 70 * PS, True, 82.5 * PS, 105 * PS),
    (1.2, 60 * PS, 30 * PS, False, 2.5 * PS, 35 * PS),
])
def test_margin_and_overlap_at_hand_worked_points(g, d_sis, d_other, either, m, o):
    # ramp 125 ps and g x slew = 100 g ps; L is the other input of an 'either' point and the reference of a 'both'
    found = one_point(g, d_sis, d_other, either)
    space = Space(["C=1"], 2e-15, 1.25)
    assert fit.margin(space, found)[0] == pytest.approx(m, abs=1e-18)
    assert fit.overlap(space, found)[0] == pytest.approx(o, abs=1e-18)


def test_transition_margin_at_a_hand_worked_point():
    # ramp 125 ps; L arrives 70 ps after its ramp's middle, E 50 ps later, and E's output takes 20 ps from 50 %
    # to its last slew threshold, so L starts 102.5 ps before that crossing
    found = one_point(0.5, 40 * PS, 70 * PS, True, to_last=20 * PS)
    space = Space(["C=1"], 2e-15, 1.25)
    assert fit.transition_margin(space, found)[0] == pytest.approx(102.5 * PS, abs=1e-18)
    assert fit.transition_margin(space, found)[0] - fit.margin(space, found)[0] == pytest.approx(20 * PS, abs=1e-18)


def test_overlap_falls_as_the_ramps_move_apart_where_the_later_arrival_crosses_first():
    # mux2i_1 A0 rising with S falling at 0.01 ns: S arrives through the cell's inverter, d_S 130 ps and d_A0 60 ps
    assert MUX_S_BOTH.arc.kind == "both"
    space = Space(["A1=0"], 2e-15, 1.25)
    found = [fit.overlap(space, one_point(g, 130 * PS, 60 * PS, False, 0.01e-9))[0] for g in (2.0, 1.0, 0.0)]
    assert found == pytest.approx([-37.5 * PS, -47.5 * PS, -57.5 * PS], abs=1e-18)


def region_points(offsets=(0.0, 0.0), transition_offsets=(0.0, 0.0)):
    """'either' points with E's delay 40 ps and L's 70 ps at 0.1 ns, and 20 ps from E's 50 % crossing to its last
    slew threshold: g beyond 1.325 lies in the delay's causal region and g beyond 1.525 in the transition's."""
    g = np.array([1.6, 1.8, 1.45, 0.5, 0.9])
    count = len(g)
    found = Query(g, np.full(count, 5e-15), np.full(count, 0.1e-9), np.full(count, 27.0), ["C=1"] * count,
                  np.full(count, 40 * PS), np.full(count, 30 * PS), np.full(count, 70 * PS), np.ones(count, dtype=bool),
                  np.full(count, 20 * PS))
    delay = found.d_sis + np.array([*offsets, 0.0, -20 * PS, -10 * PS])
    transition = found.t_sis + np.array([*transition_offsets, -5 * PS, -8 * PS, -4 * PS])
    return found, delay, transition


SPACE = Space(["C=1"], 2e-15, 1.25)
TOLERANCE_CASES = [((0.0, 0.09 * PS), True), ((0.0, 0.11 * PS), False), ((-0.09 * PS, 0.0), True),
                   ((-0.11 * PS, 0.0), False)]


@pytest.mark.parametrize("offsets, used", TOLERANCE_CASES)
def test_causal_region_needs_every_training_point_in_it_within_0_1_ps(offsets, used):
    found, delay, transition = region_points(offsets)
    assert list(fit.in_region(SPACE, found)) == [True, True, True, False, False]
    assert fit.uses_region("delay", SPACE, found, delay) is used
    assert fit.uses_region("transition", SPACE, found, transition) is True


@pytest.mark.parametrize("offsets, used", TOLERANCE_CASES)
def test_transition_region_needs_every_training_point_in_it_within_0_1_ps(offsets, used):
    found, delay, transition = region_points(transition_offsets=offsets)
    assert list(fit.in_region(SPACE, found, "transition")) == [True, True, False, False, False]
    assert fit.uses_region("transition", SPACE, found, transition) is used
    assert fit.uses_region("delay", SPACE, found, delay) is True


def test_causal_regions_are_not_used_without_a_point_in_them_or_on_a_both_arc():
    found, delay, transition = region_points()
    kept = [2, 3, 4]
    assert fit.uses_region("delay", SPACE, found.take(kept), delay[kept])
    assert not fit.uses_region("transition", SPACE, found.take(kept), transition[kept])
    assert not fit.uses_region("delay", SPACE, found.take([3, 4]), delay[[3, 4]])
    found.either[:] = False
    assert not fit.in_region(SPACE, found, "transition").any()
    assert not fit.uses_region("delay", SPACE, found, delay)
    assert not fit.uses_region("transition", SPACE, found, transition)


def either_points(count, seed=5, pins=("A", "B"), state="none"):
    """Points of an 'either' pair whose MIS delay and transition are E's own past their causal edges and faster
    before them; E's output takes 0.4 of its transition from 50 % to its last slew threshold."""
    generator = np.random.default_rng(seed)
    points = []
    for index in range(count):
        a = generator.uniform(-2.0, 2.0)
        slew = 10 ** generator.uniform(-11, np.log10(1.5e-9))
        load = 10 ** generator.uniform(np.log10(0.5e-15), np.log10(30e-15))
        first_delay = 20 * PS + 0.1 * slew + 4e3 * load
        second_delay = first_delay + 12 * PS
        skew = a * slew + first_delay - second_delay
        early, late = ("first", "second") if a >= 0 else ("second", "first")
        d_early = first_delay if early == "first" else second_delay
        d_late = second_delay if early == "first" else first_delay
        margin = d_late + slew / 1.2 - abs(a) * slew
        delay = d_early - 0.4 * max(margin, 0.0) * np.exp(-abs(a))
        t_early = 30 * PS if early == "first" else 32 * PS
        transition = t_early - 0.2 * max(margin + 0.4 * t_early, 0.0) * np.exp(-abs(a))
        crossing = 0.0 if early == "first" else skew
        names = dict(zip(("first", "second"), pins))
        points.append({"origin": "hypercube", "index": index, "state": state, "a": a, "slew": slew, "load": load,
                       "temperature": 27.0, "kind": "either", "g": abs(a), "first_delay": first_delay,
                       "first_transition": 30 * PS, "first_to_last": 12 * PS, "second_delay": second_delay,
                       "second_transition": 32 * PS, "second_to_last": 12.8 * PS, "skew": skew,
                       "mis_delay": delay + crossing, "mis_transition": transition, "late": names[late],
                       "early": names[early], "shoulder_length": 0.0, "shoulder_level": None})
    return points


def test_causal_region_predicts_the_single_input_delay_at_the_review_point(tmp_path, quick):
    cases = [case for case in load_held_out_cases(HELD_OUT_CASES) if case.name == "causal_region"]
    pair = pairs_of(load_catalogue()["nand2_8"])[1]
    assert pair.name == cases[0].pair == "A_fall_B_fall"
    path = pair_path(tmp_path, pair, "train")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": pair.cell.name, "pair": pair.name, "part": "train", "seed": SEED,
                                "space": {"load": [0.5e-15, 30e-15], "temperature": [-40.0, 125.0]},
                                "points": either_points(120)}))
    training = load_training(tmp_path, pair, lambda later: Space(["none"], 2e-15, 1 / 0.6))
    fit_pairs(None, [training], tmp_path / "fit", 0, SEED, 1, log=lambda text: None)
    model = fit.half_model(tmp_path / "fit", pair, "second")
    assert model.meta["figures"]["delay"]["region"] and model.meta["figures"]["transition"]["region"]
    found, simulated = fit.query_of([cases[0].point], pair.arc.first)
    assert fit.in_region(model.space, found)[0]
    assert model.predict(found)["delay"][0] == found.d_sis[0] == pytest.approx(simulated["delay"][0], abs=0.1 * PS)


def test_transition_region_predicts_the_single_input_transition_at_the_review_point(tmp_path, quick):
    case = next(case for case in load_held_out_cases(HELD_OUT_CASES) if case.name == "transition_region")
    pair = next(pair for pair in pairs_of(load_catalogue()["o211ai_1"]) if pair.name == case.pair)
    path = pair_path(tmp_path, pair, "train")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": pair.cell.name, "pair": pair.name, "part": "train", "seed": SEED,
                                "space": {"load": [0.5e-15, 30e-15], "temperature": [-40.0, 125.0]},
                                "points": either_points(120, pins=("A1", "B1"), state="A2=0,C1=1")}))
    training = load_training(tmp_path, pair, lambda later: Space(["A2=0,C1=1"], 2e-15, 1 / 0.6))
    fit_pairs(None, [training], tmp_path / "fit", 0, SEED, 1, log=lambda text: None)
    model = fit.half_model(tmp_path / "fit", pair, "second")
    assert model.meta["figures"]["transition"]["region"]

    # the case lies past the output's last slew threshold in A1's own run, where t_MIS and t_SIS are 309.0 ps
    found, simulated = fit.query_of([case.point], pair.arc.first)
    assert fit.transition_margin(model.space, found)[0] < 0.0
    predicted = model.predict(found)["transition"][0]
    assert predicted == found.t_sis[0] == pytest.approx(simulated["transition"][0], abs=0.1 * PS)
    assert predicted == pytest.approx(309.0 * PS, abs=0.05 * PS)


@pytest.fixture
def gaussian(monkeypatch, quick):
    monkeypatch.setattr(fit, "FEATURE_SETS", {"gp": ("causal",)})


def test_a_saved_gaussian_process_loads_from_the_trusted_types_and_predicts_the_same(tmp_path, gaussian,
                                                                                     monkeypatch):
    saved = []
    dump = fit.skops.io.dump
    monkeypatch.setattr(fit.skops.io, "dump", lambda models, path: (saved.append(models), dump(models, path)))
    bench, trainings = sampled(tmp_path, [NAND_BOTH], 40)
    fit_pairs(bench, trainings, tmp_path / "fit", 0, SEED, 1, log=lambda text: None)
    model = HalfModel.load(tmp_path / "fit", "nand3_2", "A_rise_B_rise.B_later")
    assert {model.meta["figures"][figure]["family"] for figure in ("delay", "transition")} == {"gp"}
    path = tmp_path / "fit" / "nand3_2" / "A_rise_B_rise.B_later.skops"
    assert set(fit.skops.io.get_untrusted_types(file=path)) == set(fit.TRUSTED[1:])

    found, _ = fit.query_of(trainings[0].halves[0].points[:7], NAND_BOTH.arc.first)
    for figure in ("delay", "transition"):
        matrix = fit.features(model.space, found, model.meta["figures"][figure]["target"], "causal")
        matrix = np.clip(matrix, model.meta["figures"][figure]["range"]["low"],
                         model.meta["figures"][figure]["range"]["high"])
        assert np.array_equal(model.models[figure].predict(matrix), saved[0][figure].predict(matrix))

    monkeypatch.setattr(fit, "TRUSTED", [])
    with pytest.raises(ModelError, match="A_rise_B_rise.B_later.skops does not load"):
        HalfModel.load(tmp_path / "fit", "nand3_2", "A_rise_B_rise.B_later")


@pytest.mark.parametrize("change, message", [
    ("meta missing", r"A_rise_B_rise.B_later.json is missing"),
    ("meta truncated", r"A_rise_B_rise.B_later.json.*not valid JSON"),
    ("meta garbled", r"A_rise_B_rise.B_later.json: the top level has no key 'model_digest'"),
    ("model truncated", r"A_rise_B_rise.B_later.skops is not the model that"),
    ("model garbled", r"A_rise_B_rise.B_later.skops does not load"),
])
def test_a_bad_model_file_fails_with_its_name(tmp_path, model, change, message):
    folder = tmp_path / "fit" / "nand3_2"
    meta_path, model_path = folder / "A_rise_B_rise.B_later.json", folder / "A_rise_B_rise.B_later.skops"
    meta = json.loads(meta_path.read_text())
    if change == "meta missing":
        meta_path.unlink()
    elif change == "meta truncated":
        meta_path.write_text(meta_path.read_text()[:-30])
    elif change == "meta garbled":
        del meta["model_digest"]
        meta_path.write_text(json.dumps(meta))
    elif change == "model truncated":
        model_path.write_bytes(model_path.read_bytes()[:100])
    else:
        model_path.write_bytes(b"PK garbled")
        meta_path.write_text(json.dumps({**meta, "model_digest": digest(model_path)}))
    with pytest.raises((ModelError, InputError), match=message):
        HalfModel.load(tmp_path / "fit", "nand3_2", "A_rise_B_rise.B_later")


def test_features_are_clipped_to_the_training_range_in_both_directions():
    training = np.array([[0.0, 10.0], [2.0, 20.0]])
    held = np.array([[2.5, 5.0], [-1.0, 25.0], [1.0, 15.0]])
    assert np.array_equal(fit.held_to(held, training), [[2.0, 10.0], [0.0, 20.0], [1.0, 15.0]])


@pytest.mark.parametrize("kind, late, early, reference", [("both", "B", "A", "second"), ("both", "A", "B", "first"),
                                                          ("either", "B", "A", "first"),
                                                          ("either", "A", "B", "second")])
def test_reference_input_is_l_for_both_and_e_for_either(kind, late, early, reference):
    assert fit.reference_role({"kind": kind, "late": late, "early": early}, "A") == reference


@pytest.mark.parametrize("least, ratio", [(10e-12, True), (9.99e-12, False), (5e-12, False)])
def test_ratio_floor_is_the_specification_s_10_ps(least, ratio):
    found = query(2, d_sis=40e-12)
    found.d_sis[0] = least
    assert ("ratio" in targets_for("delay", found)) is ratio
