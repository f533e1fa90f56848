import json

import numpy as np
import pytest

from jetty_effort import bounds, fit
from jetty_effort.bounds import mis_entries
from jetty_effort.cells import load_catalogue
from jetty_effort.fit import Query, Space, errors, fit_pairs, half_model, load_training
from jetty_effort.mis import load_range, measure_points, pair_path, plain_decks
from jetty_effort.nldm import grid, nldm_deck, state_key, states_deck, tables
from test_mis_simulations import pair_of

pytestmark = pytest.mark.ngspice

SLEW = 0.1e-9
LOAD = 5e-15
PS = 1e-12


def test_prediction_at_a_test_point_matches_a_fresh_one_point_deck(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "BOOSTING", ((2, 0.2),))
    monkeypatch.setattr(fit, "TREES", (100,))
    pair = pair_of("nand2_8", "A_rise_B_rise")
    state = pair.arc.label

    # one slew, load and temperature, so that 24 points a half pin the model down
    skews = np.linspace(0.0, 2.0, 24)
    points = [{"origin": "hypercube", "index": index, "state": state, "a": float(sign * skew), "slew": SLEW,
               "load": LOAD, "temperature": 27.0}
              for index, (sign, skew) in enumerate((sign, skew) for sign in (1.0, -1.0) for skew in skews)
              if sign > 0 or skew > 0]
    rows = measure_points(bench, pair, points, "fit_training")
    path = pair_path(tmp_path, pair, "train")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": pair.cell.name, "pair": pair.name, "part": "train", "seed": 7,
                                "space": {"load": list(load_range(bench.kit, pair.cell)),
                                          "temperature": [-40.0, 125.0]},
                                "points": rows}))
    space = Space([state], 2e-15, bench.thresholds.full_ramp(1.0))
    training = load_training(tmp_path, pair, lambda later: space)
    fit_pairs(bench, [training], tmp_path / "fit", 0, 7, 1, log=lambda text: None)

    # the fresh decks measure from the crossing of B, the later input and the reference of this 'both' half
    point = {"origin": "check", "index": 0, "state": state, "a": 0.37, "slew": SLEW, "load": LOAD,
             "temperature": 27.0}
    looped = measure_points(bench, pair, [point], "fit_check")[0]
    decks = plain_decks(bench, pair, point, looped, "fit_plain", load_range(bench.kit, pair.cell)[1])
    first, second, both = (result[0] for result in bench.run(decks, "plain MIS decks"))
    fresh = {"delay": both["mis_delay"] - both["skew"], "transition": both["mis_transition"]}
    query = Query(np.array([abs(looped["arrival_skew"])]), np.array([LOAD]), np.array([SLEW]), np.array([27.0]),
                  [state], np.array([second["second_delay"]]), np.array([second["second_transition"]]),
                  np.array([first["first_delay"]]), np.array([False]), np.array([second["second_to_last"]]))
    predicted = half_model(tmp_path / "fit", pair, "second").predict(query)
    for figure in ("delay", "transition"):
        assert errors(predicted[figure], [fresh[figure]])[0] <= 1.0, figure


def test_writer_causal_features_equal_the_mis_bench_at_one_grid_point(bench, monkeypatch):
    cell = load_catalogue()["nand2_8"]
    pair = pair_of("nand2_8", "A_fall_B_fall")
    slews, loads = grid(bench.kit, cell)
    header = bench.kit.header()
    decks = [nldm_deck(bench, cell, state, 27.0, [slews[6]], [loads[6]], f"writer_{pin}", load_max=loads[-1])
             for pin in cell.inputs for state in cell.side_states(pin)]
    results = bench.run(decks + [states_deck(bench, cell, 27.0, "writer_states")], "writer grid point")
    supply = {state_key(levels): result["supply"] for levels, result in zip(cell.states(), results[-1])}
    measured = {"index_1": [slews[6]], "index_2": [loads[6]], "pins": {}}
    for deck, result in zip(decks, results):
        state = cell.side_states(deck.name.split("_")[1])[0]
        table, crossings, _, _ = tables(bench, deck, result, [slews[6]], [loads[6]], state, supply)
        measured["pins"][state.pin] = {"states": [{"label": state.label, "tables": table, "crossings": crossings}]}

    # the writer's query of B later, taken where the stand-in model receives it
    queries = {}

    class Recorder:
        def __init__(self, later):
            self.later = later

        def predict(self, query):
            queries[self.later] = query
            return {"delay": query.d_sis, "transition": query.t_sis}

    monkeypatch.setattr(bounds, "half_model", lambda out, found, later: Recorder((found.name, later)))
    mis_entries("fit", cell, measured, 27.0, header)
    written = queries[pair.name, "second"]
    index = int(np.flatnonzero(np.isclose(written.g, 0.5))[0])

    point = {"origin": "check", "index": 0, "state": pair.arc.label, "a": 0.5, "slew": slews[6] * header.time,
             "load": loads[6] * header.capacitance, "temperature": 27.0}
    simulated, _ = fit.query_of(measure_points(bench, pair, [point], "writer_bench"), pair.arc.first)
    space = Space([pair.arc.label], 2e-15, bench.thresholds.full_ramp(1.0))
    for name, function in (("m", fit.margin), ("m_t", fit.transition_margin), ("o", fit.overlap),
                           ("n", fit.timescale)):
        assert function(space, written)[index] == pytest.approx(function(space, simulated)[0], abs=0.1 * PS), name
    for name in ("d_sis", "t_sis", "d_other", "to_last"):
        assert getattr(written, name)[index] == pytest.approx(getattr(simulated, name)[0], abs=0.1 * PS), name
