import json

import numpy as np
import pytest

from jetty_effort import fit
from jetty_effort.fit import Query, Space, errors, fit_pairs, half_model, load_training
from jetty_effort.mis import load_range, measure_points, pair_path, plain_decks
from test_mis_simulations import pair_of

pytestmark = pytest.mark.ngspice

SLEW = 0.1e-9
LOAD = 5e-15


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
                  np.array([first["first_delay"]]), np.array([False]))
    predicted = half_model(tmp_path / "fit", pair, "second").predict(query)
    for figure in ("delay", "transition"):
        assert errors(predicted[figure], [fresh[figure]])[0] <= 1.0, figure
