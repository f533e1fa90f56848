import json

import numpy as np
import pytest
import skops.io

from jetty_effort import fit, waveform
from jetty_effort.cells import load_catalogue
from jetty_effort.fit import (FIGURES, HalfModel, ModelError, Space, changeover_of, digest, errors, query_of,
                              takes_waveform, waveform_fit)
from jetty_effort.mis import pairs_of
from jetty_effort.nldm import LEVELS

PS = 1e-12
SEED = 7
SHARES = (0.2, 0.5, 0.8)
PAIR = next(pair for pair in pairs_of(load_catalogue()["mux2i_1"]) if pair.name == "A1_rise_S_fall")
SPACE = Space(["A0=1"], 2e-15, 1 / 0.6, (27.0, 27.0), SHARES, "fall")


def stand_in_point(index, a, slew, load, shouldered=True):
    """A point of a stand-in mux whose output follows A1's own edge until the select node stops the old path,
    droops by 0.15 of its edge and falls on the new path once it starts; without a shoulder the new path
    starts as the old one stops."""
    ramp = slew / 0.6
    edge = 60 * PS + 2e12 * load * PS + 0.1 * ramp
    delay = 40 * PS + 0.2 * ramp
    late_delay = 300 * PS + 0.5 * ramp
    skew = a * slew + delay - late_delay
    stop = delay + (a - 0.4) * edge
    start = stop + (100 * PS + 0.1 * ramp if shouldered else 0.0)
    rising = np.arange(1, 10) / 10.0
    single = delay + (rising - 0.5) * edge
    level = float(np.clip((stop - delay) / edge + 0.5, 0.0, 1.0))
    later_level = min(level + 0.15, 1.0) if shouldered else level
    new_edge = 50 * PS + 0.5 * edge

    def crossing(share):
        old = delay + (share - 0.5) * edge
        if old <= stop:
            return old
        if share <= later_level:
            return stop + (share - level) / (later_level - level) * (start - stop)
        return start + (share - later_level) * new_edge

    low, middle, high = (crossing(share) for share in SHARES)
    length = start - stop if 0.0 < level < 1.0 else 0.0
    return {"origin": "hypercube", "index": index, "state": "A0=1", "a": a, "slew": slew, "load": load,
            "temperature": 27.0, "kind": "either", "g": a, "first_delay": delay,
            "first_transition": 0.6 * edge, "first_to_last": 0.3 * edge, "second_delay": late_delay,
            "second_transition": 60 * PS, "second_to_last": 18 * PS, "skew": skew, "mis_delay": middle,
            "mis_transition": high - low, "mis_to_last": high - middle, "late": "S", "early": "A1",
            "shoulder_length": length, "shoulder_level": level if length else None,
            "select_stop": stop, "select_start": start, "stop_level": level, "start_level": later_level,
            "first_crossings": single[::-1].tolist(), "second_crossings": [0.0] * len(LEVELS),
            "mis_crossings": [0.0] * len(LEVELS)}


def stand_in_half(count=90, shouldered=True):
    generator = np.random.default_rng(SEED)
    return [stand_in_point(index, float(2 * generator.random() ** 2), float(10 ** generator.uniform(-10.7, -9.0)),
                           float(10 ** generator.uniform(-15.3, -14)), shouldered)
            for index in range(count)]


@pytest.fixture(scope="module")
def fitted():
    points = stand_in_half()
    query, simulated = query_of(points, PAIR.arc.first)
    models, _ = waveform_fit(SPACE, query, changeover_of(points, PAIR.arc.first), SEED)
    return points, query, simulated, models


def test_targets_give_back_the_crossings_at_every_segment():
    points = stand_in_half(60)
    query, simulated = query_of(points, PAIR.arc.first)
    change = changeover_of(points, PAIR.arc.first)
    scale = fit.timescale(SPACE, query)
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    placed = waveform.targets(change["crossings"], single, change["times"], change["levels"], SHARES, scale)
    values = [[value] * 3 for _, value in placed]
    found = waveform.figures(waveform.derived(single, change["times"], change["levels"], SHARES, scale, values))
    assert np.max(np.abs(found["delay"] - simulated["delay"])) <= 0.1 * PS
    assert np.max(np.abs(found["transition"] - simulated["transition"])) <= 0.1 * PS
    segments = {int(segment) for segment, _ in placed for segment in segment}
    assert segments == {0, 1, 2}


def test_level_of_the_single_input_edge_nears_each_rail_and_inverts():
    shares, times = waveform.edge_tenths(np.arange(9)[::-1] * 10 * PS, "fall")
    assert list(shares) == pytest.approx(list(LEVELS))
    probe = np.array([-8 * PS, 0.0, 35 * PS, 80 * PS, 85 * PS])
    levels = waveform.level_at(shares, times, probe)
    assert levels[1] == pytest.approx(0.1) and levels[2] == pytest.approx(0.45) and levels[3] == pytest.approx(0.9)
    assert 0.0 < levels[0] < 0.1 and 0.9 < levels[-1] < 1.0
    assert waveform.time_at(shares, times, levels) == pytest.approx(probe, abs=1e-3 * PS)

    # a level on a rail is held just inside it
    held = waveform.time_at(shares, times, np.array([1.0, 1.0 - waveform.LEVEL_FLOOR]))
    assert held[0] == held[1]


def test_a_half_without_shoulders_never_takes_the_waveform_model(monkeypatch):
    points = stand_in_half(60, shouldered=False)
    assert not takes_waveform(SPACE, points)
    assert takes_waveform(SPACE, stand_in_half(60))

    def refused(*arguments):
        raise AssertionError("the waveform model was built for a half without shoulders")

    monkeypatch.setattr(fit, "waveform_candidates", refused)
    monkeypatch.setattr(fit, "FEATURE_SETS", {"ridge": ("plain",)})
    monkeypatch.setattr(fit, "DEGREES", (2,))
    found = fit._select_half((SPACE, points, PAIR.arc.first, SEED, None))
    assert {found[figure].family for figure in FIGURES} == {"ridge"}


def saved_waveform_half(tmp_path, fitted):
    points, query, _, models = fitted
    folder = tmp_path / "fit" / "mux2i_1"
    folder.mkdir(parents=True)
    chosen = fit.Candidate("waveform", {}, "crossings", 0.0, None, "causal", False, models)
    _, ranges, _ = fit.waveform_refit(SPACE, query, points, PAIR.arc.first, chosen, SEED)
    model_path = folder / "A1_rise_S_fall.S_later.skops"
    skops.io.dump({figure: models for figure in FIGURES}, model_path)
    described = {"family": "waveform", "settings": {}, "target": "crossings", "features": "causal",
                 "region": False, "range": ranges}
    meta = {"space": SPACE.as_dict(), "late_pin": "S", "model_digest": digest(model_path),
            "figures": {figure: described for figure in FIGURES}}
    (folder / "A1_rise_S_fall.S_later.json").write_text(json.dumps(meta))
    return model_path


def test_candidate_meets_the_bound_at_training_points_with_and_without_a_shoulder(tmp_path, fitted):
    points, query, simulated, _ = fitted
    saved_waveform_half(tmp_path, fitted)
    model = HalfModel.load(tmp_path / "fit", "mux2i_1", "A1_rise_S_fall.S_later")
    found = model.predict(query)
    shouldered = np.array([point["shoulder_length"] > 0 for point in points])
    assert shouldered.sum() >= 10 and (~shouldered).sum() >= 10
    for figure in FIGURES:
        shares = errors(found[figure], simulated[figure])
        assert shares[shouldered].max() <= 1.0, figure
        assert shares[~shouldered].max() <= 1.0, figure


def test_model_file_without_a_quantity_fails_with_its_name(tmp_path, fitted):
    model_path = saved_waveform_half(tmp_path, fitted)
    models = skops.io.load(model_path, trusted=fit.TRUSTED)
    for figure in FIGURES:
        models[figure].pop("start_level", None)
    skops.io.dump(models, model_path)
    meta_path = model_path.with_suffix(".json")
    meta = json.loads(meta_path.read_text())
    meta["model_digest"] = digest(model_path)
    meta_path.write_text(json.dumps(meta))
    with pytest.raises(ModelError, match=r"A1_rise_S_fall\.S_later\.skops lacks the waveform model's quantity "
                                         r"start_level"):
        HalfModel.load(tmp_path / "fit", "mux2i_1", "A1_rise_S_fall.S_later")


def test_waveform_model_refuses_a_query_without_the_tenths(tmp_path, fitted):
    _, query, _, _ = fitted
    saved_waveform_half(tmp_path, fitted)
    model = HalfModel.load(tmp_path / "fit", "mux2i_1", "A1_rise_S_fall.S_later")
    part = query.take(np.arange(3))
    part.tenths = None
    with pytest.raises(ModelError, match="crossing of every tenth"):
        model.predict(part)


def with_region_points(points):
    """The half with three points whose later input starts after the output has crossed every threshold."""
    return points + [stand_in_point(len(points) + index, a, 1.5e-9, 1e-15) for index, a in enumerate((1.8, 1.9, 2.0))]


def test_threshold_regions_hold_only_within_the_tolerance():
    points = with_region_points(stand_in_half(60))
    query, _ = query_of(points, PAIR.arc.first)
    change = changeover_of(points, PAIR.arc.first)
    inside = fit.threshold_regions(SPACE, query)
    assert inside.any() and (~inside).any()
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    change["crossings"] = np.where(inside, single, change["crossings"])
    assert fit.uses_threshold_regions(SPACE, query, change)

    threshold, point = np.argwhere(inside)[0]
    change["crossings"][threshold, point] += 0.09 * PS
    assert fit.uses_threshold_regions(SPACE, query, change)
    change["crossings"][threshold, point] += 0.02 * PS
    assert not fit.uses_threshold_regions(SPACE, query, change)


def test_a_threshold_in_its_region_is_crossed_at_the_single_input_crossing():
    points = with_region_points(stand_in_half(60))
    query, simulated = query_of(points, PAIR.arc.first)
    change = changeover_of(points, PAIR.arc.first)
    quantities = {name: values for name, (values, _) in fit.waveform_values(SPACE, query, change).items()}
    assert fit.waveform_figures(SPACE, query, quantities)["delay"] == pytest.approx(simulated["delay"], abs=0.1 * PS)

    # move every old-path crossing well away from the single-input one
    quantities["old"] = quantities["old"] + 0.5
    inside = fit.threshold_regions(SPACE, query)[1]
    plain = fit.waveform_figures(SPACE, query, quantities)["delay"]
    held = fit.waveform_figures(SPACE, query, quantities, region=True)["delay"]
    assert inside.any()
    assert held[inside] == pytest.approx(query.d_sis[inside], abs=1e-3 * PS)
    assert np.all(np.abs(plain[inside] - query.d_sis[inside]) > 10 * PS)
    assert held[~inside] == pytest.approx(plain[~inside])

