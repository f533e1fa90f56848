import io
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from jetty_effort.cells import load_catalogue
from jetty_effort.effort import Fanout, fanout_deck
from jetty_effort.nldm import grid, nldm_deck
from jetty_effort.spice.render import max_step
from jetty_effort.spice import Cache, Deck, DeckError, deck_key, run_decks
from step_check import step_decks, step_errors

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_looped_session_equals_one_point_decks(bench, inverter):
    cell, state = inverter
    fanouts = [Fanout(2.5)]
    points = [{"params": {"cextra_h2p5": load}, "temp": temperature}
              for temperature in (-40.0, 125.0) for load in (0.0, 5e-15)]
    looped = fanout_deck(bench, cell, state, fanouts, points, "looped")
    single = [fanout_deck(bench, cell, state, fanouts, [point], f"single{index}", plain=True)
              for index, point in enumerate(points)]
    results = bench.run([looped] + single, "loop against one-point decks")

    for index, result in enumerate(results[1:]):
        for name, value in result[0].items():
            assert results[0][index][name] == pytest.approx(value, rel=1e-6), (points[index], name)

    # the two temperatures must differ, or the test would pass on a deck that ignores them
    assert abs(results[0][0]["d_fall_h2p5"] / results[0][2]["d_fall_h2p5"] - 1) > 0.05


def test_the_one_section_model_file_gives_the_whole_library_s_figures(bench):
    cell = load_catalogue()["a22oi_4"]
    state = cell.side_state("A1", "A2=1,B1=0,B2=0")
    slews, loads = grid(bench.kit, cell)
    whole = replace(bench, models=bench.kit.models)
    decks = [nldm_deck(each, cell, state, 27.0, [slews[3]], [loads[5]], f"models_{name}")
             for each, name in ((bench, "section"), (whole, "whole"))]
    assert f".lib {bench.models} tt" in decks[0].text and f".lib {bench.kit.models} tt" in decks[1].text
    section, library = bench.run(decks, "one section against the whole library")
    assert section == library


def test_measure_that_cannot_trigger_fails_the_deck(bench, inverter, tmp_path):
    cell, state = inverter
    deck = fanout_deck(bench, cell, state, [Fanout(1)], [{"params": {}, "temp": 27.0}], "unreachable")
    deck.text = re.sub(r"(targ v\(y_h1_rise\) val=)\S+( fall=1)", r"\g<1>2.5\g<2>", deck.text)
    cache = Cache(tmp_path / "cache.sqlite")
    with pytest.raises(DeckError, match=r"unreachable\.sp: point 0: measure d_fall_h1 failed"):
        run_decks([deck], cache, tmp_path / "runs", jobs=1, stream=io.StringIO())
    assert cache.get(deck_key(deck)) is None
    assert (tmp_path / "runs" / "w00" / "unreachable.log").exists()


def minikit_deck(kit):
    text = (f"cache probe\n.lib {kit / 'models.lib'} tt\nvdd vdd 0 1.8\n"
            "vin in 0 pulse(0 1.8 10p 10p 10p 1n 2n)\n"
            "m1 out in 0 0 nmini w=1u l=0.15u\nm2 out in vdd vdd pmini w=2u l=0.15u\nc1 out 0 5f\n"
            ".control\ntran 1p 1n\n"
            "meas tran d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1\n"
            'echo "jetty-point 0 d=$&d"\n.endc\n.end\n')
    return Deck("probe", text, [{}], ["d"])


def runs(deck, cache, folder):
    stream = io.StringIO()
    result = run_decks([deck], cache, folder, jobs=1, stream=stream)
    return result, "1 of 1 decks from the cache" not in stream.getvalue()


def test_cache_follows_every_file_the_deck_reads(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    shutil.copytree(CASES / "minikit", first)
    shutil.copytree(CASES / "minikit", second)
    cache = Cache(tmp_path / "cache.sqlite")

    result, simulated = runs(minikit_deck(first), cache, tmp_path / "runs")
    assert simulated and result[0][0]["d"] > 0

    # an unchanged copy hits
    assert deck_key(minikit_deck(second)) == deck_key(minikit_deck(first))
    assert runs(minikit_deck(second), cache, tmp_path / "runs") == (result, False)

    # one changed model file misses
    model = second / "nmos.mod"
    model.write_text(model.read_text().replace("kp=100u", "kp=120u"))
    changed, simulated = runs(minikit_deck(second), cache, tmp_path / "runs")
    assert simulated and changed[0][0]["d"] < result[0][0]["d"]

    # a changed .spiceinit misses
    deck = minikit_deck(first)
    deck.spiceinit += "set ngdebug\n"
    assert deck_key(deck) != deck_key(minikit_deck(first))


STEP_CASES = (("inv_1", "A", "none"), ("a22oi_4", "A1", "A2=1,B1=0,B2=0"), ("nand2_8", "A", "B=1"))


def test_step_and_window_against_finer_and_longer(bench):
    decks = [deck for case in STEP_CASES for deck in step_decks(bench, *case)]
    results = bench.run(decks, "step and window")

    errors = {}
    for index, case in enumerate(STEP_CASES):
        count = len(decks) // len(STEP_CASES)
        errors[case[0]] = step_errors(decks[index * count:(index + 1) * count],
                                      results[index * count:(index + 1) * count])
    assert sorted(len(points) for points in errors.values()) == [5, 5, 5]
    worst = {cell: max(points.values()) for cell, points in errors.items()}
    assert max(worst.values()) <= 1.0, worst

    # the step each point reports follows the rule, with its smaller-load neighbour's output edge
    thresholds = bench.thresholds
    for deck, result in zip(decks[::2], results[::2]):
        for previous, (point, values) in zip([None] + result[:-1], zip(deck.points, result)):
            for edge in point["edges"]:
                out = edge["out"]
                expected = max_step(point["params"]["ramp"], 0.0 if previous is None else
                                    thresholds.full_ramp(previous[f"slew_{out}"], out))
                assert values[f"step_{out}"] == pytest.approx(expected, rel=1e-5), (deck.name, out)


def test_old_rule_misses_at_the_a22oi_4_point(tmp_path, jobs):
    copy = tmp_path / "copy"
    for name in ("jetty_effort", "decks"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "cells.toml", copy / "cells.toml")
    subprocess.run(["git", "apply", "-p1", str(CASES / "first_build_settle_rule.patch")], cwd=copy, check=True)

    # smallest slew and load of a22oi_4 A1 with B1 and B2 low, under the patched rule
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(copy), str(ROOT / "tests")]))
    completed = subprocess.run(
        [sys.executable, "-m", "step_check", str(ROOT / "build" / "extracted"), str(tmp_path / "build"), str(jobs),
         "a22oi_4", "A1", "A2=1,B1=0,B2=0", json.dumps([[0, [0]]])],
        cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    errors = json.loads(completed.stdout.splitlines()[-1])
    assert errors["0,0"] > 1.0
