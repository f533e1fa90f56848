import math
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest

from jetty_effort.cases import (CHANGEOVER_CROSSINGS, CHANGEOVER_FIGURES, HELD_OUT_CASES, POINT_FIGURES,
                                load_held_out_cases)
from jetty_effort.cells import load_catalogue
from jetty_effort.factors import Group, candidates_of, extreme, grid_indices, mis_runs, single_input_runs
from jetty_effort.fit import simulated_of
from jetty_effort.mis import (SELECT_MEASURES, SLEW_RANGE, STILL_SHARE, changeover, load_range, measure_points,
                              mis_deck, pairs_of, plain_decks, shoulder)
from jetty_effort.nldm import SETTLED_SHARE, grid
from jetty_effort.spice import DeckError
from jetty_effort.spice.render import DECKS, Deck, _environment
from jetty_effort.waveform import derived, figures, targets, threshold_shares

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).resolve().parent / "cases"

SEPARATION = 20.0
FAR_SLEW = 0.05e-9
FAR_LOAD = 5e-15
FAR_SHARE = 0.005
FAR_FLOOR = 0.5e-12

# a 'both' arc does not forget its earlier input at these separations, so this order misses the bound;
# measured at 27 C, 0.05 ns and 5 fF
FAR_MISSES = {
    ("nand3_2", "A_rise_B_rise", "second"): "late excess -1.83 ps at 1 ns apart, -1.08 ps at 20 ns, "
                                            "against a bound of 0.5 ps",
}


def pair_of(short, name):
    cell = load_catalogue()[short]
    return next(pair for pair in pairs_of(cell) if pair.name == name)


def six_digits(value):
    """A value as the looped session prints it, whose $& substitution keeps six significant digits."""
    return float(f"{value:.6g}")


def test_looped_point_equals_plain_decks(bench):
    pair = pair_of("a22oi_4", "A1_fall_A2_fall")
    point = {"origin": "check", "index": 0, "state": "B1=0,B2=1", "a": -0.3, "slew": 0.2e-9, "load": 8e-15,
             "temperature": 90.0}
    looped = measure_points(bench, pair, [point], "looped")[0]
    decks = plain_decks(bench, pair, point, looped, "plain", load_range(bench.kit, pair.cell)[1])
    results = bench.run(decks, "plain MIS decks")

    compared = 0
    for result in results:
        for name, value in result[0].items():
            if name.endswith("start") or name.endswith("end"):
                continue
            assert looped[name] == pytest.approx(six_digits(value), rel=1e-6, abs=0.0), name
            compared += 1
    assert compared == 10

    # the point runs at 90 C, so a session that left the temperature at 27 C would differ
    cold = measure_points(bench, pair, [dict(point, temperature=27.0)], "looped_cold")[0]
    assert abs(cold["mis_delay"] / looped["mis_delay"] - 1) > 0.02


@pytest.mark.parametrize("short, name, later", [
    ("nand3_2", "A_rise_B_rise", "first"),
    ("nand3_2", "A_rise_B_rise", "second"),
    ("nor4_1", "A_rise_B_rise", "first"),
    ("nor4_1", "A_rise_B_rise", "second"),
])
def test_far_apart_inputs_follow_the_reference_arrival(bench, request, short, name, later):
    if (short, name, later) in FAR_MISSES:
        request.applymarker(pytest.mark.xfail(reason=FAR_MISSES[short, name, later], raises=AssertionError,
                                               strict=True))
    pair = pair_of(short, name)
    sigma = SEPARATION if later == "second" else -SEPARATION
    point = {"origin": "check", "index": 0, "state": pair.arc.label, "sigma": sigma, "slew": FAR_SLEW,
             "load": FAR_LOAD, "temperature": 27.0}
    row = measure_points(bench, pair, [point], f"far_{short}_{later}")[0]

    # the output has settled before the later input's ramp begins
    ramp = bench.thresholds.full_ramp(FAR_SLEW)
    earlier_delay = row["first_delay"] if later == "second" else row["second_delay"]
    assert earlier_delay + 3 * max(row["first_transition"], row["second_transition"]) < \
        SEPARATION * FAR_SLEW - ramp / 2

    assert row["late"] == getattr(pair.arc, later)
    reference = "late" if pair.arc.kind == "both" else "early"
    excess = row[f"{reference}_excess"]
    delay = row["first_delay"] if row[reference] == pair.arc.first else row["second_delay"]
    assert abs(excess) <= max(FAR_SHARE * delay, FAR_FLOOR), (reference, excess, delay)


def test_failed_single_input_delay_fails_the_deck(bench):
    pair = pair_of("nand3_2", "A_rise_B_rise")
    point = {"origin": "check", "index": 0, "state": pair.arc.label, "a": 0.1, "slew": 0.1e-9, "load": 2e-15,
             "temperature": 27.0}
    deck = mis_deck(bench, pair, [point], "unreachable", load_range(bench.kit, pair.cell)[1])
    deck.text, count = re.subn(r"(meas tran first_delay .* targ v\(y\) val=)\S+", r"\g<1>2.5", deck.text)
    assert count == 1
    with pytest.raises(DeckError, match=r"point 0: measure first_delay failed"):
        bench.run([deck], "unreachable first delay")


@pytest.mark.parametrize("short, name", [("a22oi_4", "A1_fall_A2_fall"), ("nand2_8", "A_rise_B_rise")])
def test_step_and_window_rules_hold_against_a_finer_run(bench, short, name):
    pair = pair_of(short, name)
    low, high = load_range(bench.kit, pair.cell)
    corners = [(slew, load) for slew in SLEW_RANGE for load in (low, high)]
    corners.append((math.sqrt(SLEW_RANGE[0] * SLEW_RANGE[1]), math.sqrt(low * high)))
    points = [{"origin": "check", "index": index, "state": pair.arc.label, "a": 0.05, "slew": slew, "load": load,
               "temperature": 27.0} for index, (slew, load) in enumerate(corners)]
    chosen = mis_deck(bench, pair, points, f"chosen_{short}", high)
    finer = mis_deck(bench, pair, points, f"finer_{short}", high, step_scale=4.0, window_scale=2.0)
    results = bench.run([chosen, finer], "MIS step and window")

    for point, coarse, fine in zip(points, *results):
        assert fine["step"] == pytest.approx(coarse["step"] / 4, rel=1e-5)
        for figure in ("first_delay", "first_transition", "second_delay", "second_transition", "mis_delay",
                       "mis_transition"):
            bound = max(0.005 * abs(fine[figure]), 0.2e-12)
            assert abs(coarse[figure] - fine[figure]) <= bound, (point["slew"], point["load"], figure)


def test_shoulder_of_hand_made_waveforms(bench):
    environment = _environment.overlay(loader=jinja2.FileSystemLoader([str(DECKS), str(CASES)]))
    vdd = bench.kit.vdd
    points = [{"first": 0.15, "second": 0.15}, {"first": 0.6 * vdd, "second": 0.2 * vdd}]
    text = environment.get_template("shoulder_waveforms.sp.j2").render(
        points=points, vdd=vdd, low=SETTLED_SHARE * vdd, high=(1 - SETTLED_SHARE) * vdd, share=STILL_SHARE)
    held, straight = bench.run([Deck("shoulder_waveforms", text, points, ["shoulder_length", "shoulder_area"])],
                               "shoulder waveforms")[0]

    # the first output waits at 0.15 V from 1.2 ns to 1.4 ns, on a 1 ps step
    found = shoulder(held, vdd)
    assert found["shoulder_length"] == pytest.approx(200e-12, abs=2e-12)
    assert found["shoulder_level"] == pytest.approx(0.15 / vdd, abs=0.002)
    assert shoulder(straight, vdd) == {"shoulder_length": 0.0, "shoulder_level": None}


# the input crosses 0.9 V at 1 ns and the select node its 10 % and 50 % at 1.24 ns and 1.4 ns; each output follows
# its old path of the given slope to 1.24 ns, droops 0.04 V to 1.4 ns and then falls at 10.8 V/ns
NEW_PATH_SLOPE = 10.8e9
CHANGEOVERS = {"above 50 %": (3e9, (0, 2, 2)), "between the slew thresholds": (5e9, (0, 0, 2)),
               "below the lower threshold": (6.5e9, (0, 0, 0)), "none": (3e9, (0, 1, 2))}


def changeover_waveform(vdd, slope, name):
    first = vdd - slope * 0.24e-9
    if name == "none":
        return [(1e-9, vdd), (1.24e-9, first), (1.4e-9, vdd - slope * 0.4e-9), (1e-9 + vdd / slope, 0.0)]
    second = first - 0.04
    return [(1e-9, vdd), (1.24e-9, first), (1.4e-9, second), (1.4e-9 + second / NEW_PATH_SLOPE, 0.0)]


def falling_crossing(corners, level):
    for (early, high), (late, low) in zip(corners, corners[1:]):
        if low <= level <= high:
            return early + (high - level) * (late - early) / (high - low)
    raise ValueError(f"{level} V is never crossed")


def test_changeover_of_hand_made_waveforms(bench):
    environment = _environment.overlay(loader=jinja2.FileSystemLoader([str(DECKS), str(CASES)]))
    vdd = bench.kit.vdd
    thresholds = bench.thresholds
    slew_from, slew_to = thresholds.slew_points("fall")
    mid = thresholds.output_mid("fall")
    corners = {name: changeover_waveform(vdd, slope, name) for name, (slope, _) in CHANGEOVERS.items()}
    points = [{"v1": corner[1][1], "v2": corner[2][1], "t3": corner[3][0]} for corner in corners.values()]
    measures = SELECT_MEASURES + ["delay", "transition", "to_last"]
    text = environment.get_template("changeover_waveforms.sp.j2").render(
        points=points, vdd=vdd, mid=mid, slew_from=slew_from, slew_to=slew_to, stop=0.1 * vdd, start=0.5 * vdd,
        measures=measures)
    results = bench.run([Deck("changeover_waveforms", text, points, measures)], "changeover waveforms")[0]

    shares = threshold_shares(thresholds, "fall")
    for (name, (slope, segments)), corner, result in zip(CHANGEOVERS.items(), corners.values(), results):
        found = changeover(result, "fall", vdd)
        assert found["select_stop"] == pytest.approx(0.24e-9, abs=0.1e-12), name
        assert found["select_start"] == pytest.approx(0.4e-9, abs=0.1e-12), name
        assert found["stop_level"] == pytest.approx(1 - corner[1][1] / vdd, abs=1e-4), name
        assert found["start_level"] == pytest.approx(1 - corner[2][1] / vdd, abs=1e-4), name

        # crossings derived from the hand quantities against the waveform's own
        times = (np.array([0.24e-9]), np.array([0.4e-9]))
        levels = (np.array([1 - corner[1][1] / vdd]), np.array([1 - corner[2][1] / vdd]))
        single = np.array([[(vdd - level) / slope] for level in (slew_from, mid, slew_to)])
        crossings = np.array([[falling_crossing(corner, level) - 1e-9] for level in (slew_from, mid, slew_to)])
        placed = targets(crossings, single, times, levels, shares, 1e-9)
        assert tuple(int(segment[0]) for segment, _ in placed) == segments, name
        values = [[value if number == segment else np.full(1, np.nan) for number in range(3)]
                  for segment, value in placed]
        derived_figures = figures(derived(single, times, levels, shares, 1e-9, values))
        assert abs(derived_figures["delay"][0] - result["delay"]) <= 0.1e-12, name
        assert abs(derived_figures["transition"][0] - result["transition"]) <= 0.1e-12, name


def test_held_out_cases_simulate_again(bench):
    cases = load_held_out_cases(HELD_OUT_CASES)
    assert [case.name for case in cases] == ["transition_cold", "delay_hot", "delay_warm", "causal_region",
                                             "transition_region", "edge_end", "shoulder_peak", "shoulder_drop",
                                             "shoulder_low"]
    for case in cases:
        pair = pair_of(case.cell.short, case.pair)
        point = {key: case.point[key] for key in ("origin", "index", "state", "a", "slew", "load", "temperature")}
        found = measure_points(bench, pair, [point], f"held_out_{case.name}")[0]
        for key in POINT_FIGURES + (CHANGEOVER_FIGURES + CHANGEOVER_CROSSINGS if case.cell.select_node else ()):
            assert found[key] == pytest.approx(case.point[key], rel=1e-6, abs=1e-18), (case.name, key)
        values = simulated_of([found], pair.arc.first)

        # the review gives the last case's inputs rounded, and 199.65 ps for both of its delays
        if case.name == "causal_region":
            assert abs(values["delay"][0] - values["d_sis"][0]) <= 0.1e-12
            continue
        assert abs(values[case.figure][0] - case.probe_simulated_ps * 1e-12) <= 0.05e-12, case.name


# skew, then t_MIS, t_SIS and, where the review gives them, d_MIS and d_SIS in ps, from the design review's fourth
# round, cases 41 and 42
REVIEW_SWEEPS = {
    ("o211ai_1", "A1_fall_B1_fall", "A2=0,C1=1", 1.21e-9, 3.9e-15, 115.0): [
        (1.0, 308.9, 309.0, None), (1.25, 309.0, 309.0, 446.5), (1.5, 309.0, 309.0, 446.5),
        (1.9, 309.0, 309.0, 446.5), (2.0, 309.0, 309.0, 446.5)],
    ("nand2_8", "A_fall_B_fall", "none", 0.257e-9, 400.7e-15, 7.8): [
        (-1.9, 454.1, 561.5, None), (-1.99, 465.7, 561.5, None), (-2.0, 467.0, 561.5, None)],
}


@pytest.mark.parametrize("key", list(REVIEW_SWEEPS), ids=[key[0] for key in REVIEW_SWEEPS])
def test_fourth_round_figures_simulate_again(bench, key):
    short, name, state, slew, load, temperature = key
    pair = pair_of(short, name)
    points = [{"origin": "check", "index": index, "state": state, "a": a, "slew": slew, "load": load,
               "temperature": temperature} for index, (a, *_) in enumerate(REVIEW_SWEEPS[key])]
    rows = measure_points(bench, pair, points, f"review_{short}")
    values = simulated_of(rows, pair.arc.first)
    for index, (a, t_mis, t_sis, delay) in enumerate(REVIEW_SWEEPS[key]):
        assert round(values["transition"][index] * 1e12, 1) == t_mis, a
        assert round(values["t_sis"][index] * 1e12, 1) == t_sis, a
        if delay is not None:
            assert round(values["delay"][index] * 1e12, 1) == round(values["d_sis"][index] * 1e12, 1) == delay, a


def test_written_factors_of_a22oi_4_a1_rising_at_the_centre_against_plain_decks(bench):
    cell = load_catalogue()["a22oi_4"]
    slews, loads = grid(bench.kit, cell)
    centre = grid_indices("centre", len(slews), len(loads))
    slew, load = slews[centre[0]], loads[centre[1]]
    group = Group(cell, "A1", "", cell.side_states("A1"), list(slews), list(loads), {})
    points = {cell.short: [("centre", slew, load)]}
    pairs = [pair for pair in pairs_of(cell) if "A1" in (pair.arc.first, pair.arc.second)
             and pair.arc.output_edge == "fall"]
    single = single_input_runs(bench, [group], points, 27.0, "hand")
    mis = mis_runs(bench, pairs, points, 27.0, "hand")
    found = candidates_of(group, "fall", slew, load, single, mis)

    # each extreme of A1's fall delay again from the three plain transients of the run that set it
    by_name = {pair.name: pair for pair in pairs}
    by_source = {f"{name} ({row['state']}) a = {row['a']:+g}": (by_name[name], row)
                 for (_, name, _, _, _), rows in mis.items() for row in rows}
    for kind in ("early", "late"):
        chosen = extreme(kind, found[kind]["delay"])
        assert chosen.source in by_source, f"{kind}: {chosen.source} is not an MIS run"
        pair, row = by_source[chosen.source]
        point = {name: row[name] for name in ("origin", "index", "state", "a", "slew", "load", "temperature")}
        decks = plain_decks(bench, pair, point, row, f"hand_{kind}", load_range(bench.kit, cell)[1])
        together = bench.run(decks, f"hand {kind}")[2][0]
        crossing = together["skew"] if pair.arc.second == "A1" else 0.0
        assert chosen.value == pytest.approx(together["mis_delay"] - crossing, abs=0.05e-12)

    # A1 alone is the slowest of its states, and both extremes lie on their own side of it
    alone = [single[cell.short, "A1", state.label, slew, load]["fall"][0] for state in cell.side_states("A1")]
    assert extreme("early", found["early"]["delay"]).value < min(alone)
    assert extreme("late", found["late"]["delay"]).value > max(alone)
