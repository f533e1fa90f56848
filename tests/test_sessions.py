import io
import re
import shutil
from pathlib import Path

import pytest

from jetty_effort.effort import fanout_deck
from jetty_effort.nldm import grid, nldm_deck
from jetty_effort.spice import Cache, Deck, DeckError, deck_key, run_decks

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).resolve().parent / "cases"


def test_looped_session_equals_one_point_decks(bench, inverter):
    cell, state = inverter
    points = [{"params": {"cextra": load}, "temp": temperature}
              for temperature in (-40.0, 125.0) for load in (0.0, 5e-15)]
    looped = fanout_deck(bench, cell, state, 2, points, "looped")
    single = [fanout_deck(bench, cell, state, 2, [point], f"single{index}", plain=True)
              for index, point in enumerate(points)]
    results = bench.run([looped] + single, "loop against one-point decks")

    for index, result in enumerate(results[1:]):
        for name, value in result[0].items():
            assert results[0][index][name] == pytest.approx(value, rel=1e-6), (points[index], name)

    # the two temperatures must differ, or the test would pass on a deck that ignores them
    assert abs(results[0][0]["d_fall"] / results[0][2]["d_fall"] - 1) > 0.05


def test_measure_that_cannot_trigger_fails_the_deck(bench, inverter, tmp_path):
    cell, state = inverter
    deck = fanout_deck(bench, cell, state, 1, [{"params": {"cextra": 0.0}, "temp": 27.0}], "unreachable")
    deck.text = re.sub(r"(targ v\(y\) val=)\S+( fall=1)", r"\g<1>2.5\g<2>", deck.text)
    cache = Cache(tmp_path / "cache.sqlite")
    with pytest.raises(DeckError, match=r"unreachable\.sp: point 0: measure d_fall failed"):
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


def finer(deck, factor=4):
    def scale(match):
        step, stop, start, limit = (float(value) for value in match.groups())
        return f"tran {step / factor:.6g} {stop:.6g} {start:.6g} {limit / factor:.6g}"

    text = re.sub(r"^tran (\S+) (\S+) (\S+) (\S+)$", scale, deck.text, flags=re.M)
    assert text != deck.text
    return Deck(deck.name + "_fine", text, deck.points, deck.measures)


def test_ramp_scaled_step_against_a_step_four_times_finer(bench, inverter):
    cell, state = inverter
    slews, loads = grid(bench.kit, cell)
    deck = nldm_deck(bench, cell, state, 27.0, [slews[0], slews[-1]], [loads[0], loads[-1]], "step")
    chosen, fine = bench.run([deck, finer(deck)], "step")
    for point, (coarse, reference) in enumerate(zip(chosen, fine)):
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
            bound = max(0.005 * abs(reference[name]), 0.2e-12)
            assert abs(coarse[name] - reference[name]) <= bound, (point, name)
