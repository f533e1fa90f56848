import math
from pathlib import Path

import pytest

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue

from jetty_effort.effort import Line, fit_line, gate_error, one_point_check, unseen_gate
from jetty_effort.liberty import slowest
from jetty_effort.nldm import CROSSINGS, grid, nldm_deck, output_settled, state_key, supply_ratio, tables
from jetty_effort.spice.render import Deck, max_step
from jetty_effort.spice.session import DeckError, parse_points

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("measured, error, passes", [
    (100 * PS, 4.99 * PS, True),
    (100 * PS, 5.01 * PS, False),
    (20 * PS, 1.99 * PS, True),
    (20 * PS, 2.01 * PS, False),
])
def test_gate_limit(measured, error, passes):
    assert (gate_error(measured + error, measured) <= 1.0) == passes
    assert (gate_error(measured - error, measured) <= 1.0) == passes


def test_fit_line_is_exact_on_a_line():
    line = fit_line([1, 2, 3, 4], [3.0, 5.0, 7.0, 9.0])
    assert line.slope == pytest.approx(2.0)
    assert line.intercept == pytest.approx(1.0)
    assert max(abs(value) for value in line.residuals) < 1e-12


@pytest.mark.parametrize("h", [[1, 2], [1, 1, 2], [3, 3, 3, 5]])
def test_fit_line_needs_three_distinct_h(h):
    with pytest.raises(ValueError, match="three distinct h"):
        fit_line(h, [float(value) for value in h])


def lines():
    return {"d": Line(12 * PS, 24 * PS, ()), "d_rise": Line(16 * PS, 32 * PS, ()),
            "d_fall": Line(8 * PS, 16 * PS, ())}


def row(h, rise_error=0.0, fall_error=0.0):
    rise = 16 * PS * h + 32 * PS + rise_error
    fall = 8 * PS * h + 16 * PS + fall_error
    return {"h": h, "d_rise": rise, "d_fall": fall, "d": (rise + fall) / 2}


def test_unseen_gate_takes_the_worst_point_in_either_order():
    small, large = row(2.5, rise_error=1 * PS), row(7.0, fall_error=4 * PS)
    for rows in ([small, large], [large, small]):
        gate = unseen_gate(lines(), rows)
        assert gate["worst"]["h"] == 7.0 and gate["worst"]["figure"] == "d_fall"
        assert gate["passed"] is False


def test_unseen_gate_passes_inside_the_bound():
    assert unseen_gate(lines(), [row(2.5, rise_error=1.9 * PS), row(8.0, fall_error=-3 * PS)])["passed"]


@pytest.mark.parametrize("check", [unseen_gate, lambda lines, rows: one_point_check(lines, rows[0])])
@pytest.mark.parametrize("missing", ["d_rise", "d_fall", "h"])
def test_checks_refuse_a_row_without_a_key(check, missing):
    broken = row(3)
    del broken[missing]
    with pytest.raises(KeyError):
        check(lines(), [broken])


@pytest.mark.parametrize("edge, share, passes", [
    ("rise", 0.0499, True), ("rise", -0.0499, True), ("rise", 0.0501, False), ("rise", -0.0501, False),
    ("fall", 0.0499, True), ("fall", -0.0499, True), ("fall", 0.0501, False), ("fall", -0.0501, False),
])
def test_one_point_check_limits(edge, share, passes):
    predicted = lines()[f"d_{edge}"](3)
    assert one_point_check(lines(), row(3, **{f"{edge}_error": share * predicted}))["passed"] is passes


def test_one_point_check_catches_swapped_edges():
    swapped = row(3)
    swapped["d_rise"], swapped["d_fall"] = swapped["d_fall"], swapped["d_rise"]
    assert swapped["d_rise"] / swapped["d_fall"] == pytest.approx(0.5)
    assert not one_point_check(lines(), swapped)["passed"]


def test_slowest_takes_each_entry_from_either_state():
    first = {"tables": {"cell_rise": [[1.0, 4.0], [5.0, 2.0]]}}
    second = {"tables": {"cell_rise": [[3.0, 2.0], [1.0, 6.0]]}}
    assert slowest([first, second], "cell_rise") == [[3.0, 4.0], [5.0, 6.0]]
    assert slowest([second, first], "cell_rise") == [[3.0, 4.0], [5.0, 6.0]]


def deck(points=2):
    return Deck("probe", "", [{}] * points, ["delay", "slew"])


def test_parse_points_reads_every_point():
    output = "jetty-point 0 delay=1e-11 slew=2E-11\nnoise\njetty-point 1 delay=3e-11 slew=4e-11\n"
    assert parse_points(output, deck(), "probe.sp") == [{"delay": 1e-11, "slew": 2e-11},
                                                        {"delay": 3e-11, "slew": 4e-11}]


@pytest.mark.parametrize("output, message", [
    ("jetty-point 0 delay=1e-11 slew=2e-11\n", "point 1 printed no result"),
    ("jetty-point 0 delay=1e-11 slew=2e-11\njetty-point 1 delay= slew=4e-11\n", "point 1: measure delay failed"),
    ("jetty-point 0 delay=nan slew=2e-11\njetty-point 1 delay=1e-11 slew=4e-11\n", "point 0: measure delay is not finite"),
    ("jetty-point 0 delay=1e-11 slew=inf\njetty-point 1 delay=1e-11 slew=4e-11\n", "point 0: measure slew is not finite"),
    ("jetty-point 0 delay=1e-11\njetty-point 1 delay=1e-11 slew=4e-11\n", "point 0: measure slew failed"),
])
def test_parse_points_fails_on_a_missing_or_garbled_measure(output, message):
    with pytest.raises(DeckError, match=message) as error:
        parse_points(output, deck(), "build/runs/w00/probe.sp")
    assert "build/runs/w00/probe.sp" in str(error.value)


def test_max_step_is_the_ramp_over_100_between_limits():
    assert max_step(10e-12 / 0.6) == pytest.approx(0.2e-12)
    assert max_step(1.5e-9 / 0.6) == pytest.approx(5e-12)
    assert max_step(100e-12) == pytest.approx(1e-12)
    assert math.isclose(max_step(20e-12), 0.2e-12)
    assert math.isclose(max_step(500e-12), 5e-12)


@pytest.mark.parametrize("ramp, edge, step", [
    (20e-12, 100e-12, 2e-12),
    (300e-12, 100e-12, 3e-12),
    (20e-12, 5e-12, 0.2e-12),
    (20e-12, 1e-9, 5e-12),
    (250e-12, 251e-12, 5e-12),
])
def test_max_step_takes_the_larger_of_ramp_and_output_edge(ramp, edge, step):
    assert max_step(ramp, edge) == pytest.approx(step)


def test_unsettled_point_fails():
    probe = Deck("probe_deck", "", [{}], [])
    output_settled(probe, 3, "rise", 0.9801 * 1.8, 1.8)
    output_settled(probe, 3, "fall", 0.0199 * 1.8, 1.8)
    with pytest.raises(DeckError, match="probe_deck: point 3: output did not settle on its rise edge"):
        output_settled(probe, 3, "rise", 0.9799 * 1.8, 1.8)
    with pytest.raises(DeckError, match="probe_deck: point 3: output did not settle on its fall edge"):
        output_settled(probe, 3, "fall", 0.0201 * 1.8, 1.8)


@pytest.mark.parametrize("current, leakage", [(1e-9, 0.0), (float("nan"), 1e-12), (1e-9, float("inf"))])
def test_supply_ratio_refuses_what_it_cannot_compare(current, leakage):
    with pytest.raises(DeckError, match="cannot be compared"):
        supply_ratio(current, leakage)


def fake_results(ratios, leakage):
    rows = []
    for ratio in ratios:
        row = {}
        for edge, level in (("rise", 1.8), ("fall", 0.0)):
            row.update({f"delay_{edge}": 1e-11, f"slew_{edge}": 2e-11, f"qin_{edge}": -1e-15,
                        f"qsupply_{edge}": -1e-14, f"iend_{edge}": ratio * leakage, f"vend_{edge}": level,
                        f"step_{edge}": 2e-13})
            row.update({f"{name}_{edge}": 1e-12 * number for number, name in enumerate(CROSSINGS, 1)})
        rows.append(row)
    return rows


@pytest.mark.parametrize("ratios", [(3.0, 40.0), (40.0, 3.0)])
def test_tables_keep_the_worst_supply_ratio_in_either_order(tmp_path, ratios):
    bench = Bench.open(jobs=1, build=tmp_path, netlists=ROOT / "build" / "extracted")
    cell = load_catalogue()["inv_1"]
    state = cell.side_states("A")[0]
    slews, loads = grid(bench.kit, cell)
    deck = nldm_deck(bench, cell, state, 27.0, [slews[0]], loads[:2], "ratios")
    leakage = -2e-12
    supply = {state_key({"A": 0}): leakage, state_key({"A": 1}): leakage}
    _, _, _, settle = tables(bench, deck, fake_results(ratios, leakage), [slews[0]], loads[:2], state, supply)
    assert settle["rise"] == {"ratio": pytest.approx(40.0), "point": ratios.index(40.0)}
    assert settle["fall"]["ratio"] == pytest.approx(40.0)
