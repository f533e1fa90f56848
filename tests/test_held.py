import pytest

from jetty_effort.bounds import single_input_state
from jetty_effort.cases import load_mis_cases
from jetty_effort.cells import load_catalogue
from jetty_effort.held import MEASURED_CASES, bound_ps, hold_cases, interpolate
from jetty_effort.kit import open_kit
from jetty_effort.liberty import write_library
from jetty_effort.order import OrderError
from test_liberty import SIZE, measured

CATALOGUE = load_catalogue()
KIT = open_kit()

# an uneven grid and a table that is not bilinear, so that every corner of every cell differs
INDEX_1 = [0.1, 0.2, 0.5, 1.0]
INDEX_2 = [1.0, 3.0, 4.0]
VALUES = [[row * row + 3 * column + 0.5 * row * column for column in range(3)] for row in range(4)]


def by_hand(row, across, column, down):
    """Bilinear value inside the cell whose lower corner is (row, column), at fractions across and down."""
    corner = [[VALUES[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
    top = corner[0][0] + down * (corner[0][1] - corner[0][0])
    bottom = corner[1][0] + down * (corner[1][1] - corner[1][0])
    return top + across * (bottom - top)


@pytest.mark.parametrize("slew, load, expected", [
    (0.15, 2.0, by_hand(0, 0.5, 0, 0.5)),
    (0.8, 3.5, by_hand(2, 0.6, 1, 0.5)),
    (1.0, 4.0, VALUES[3][2]),
    (0.2, 1.0, VALUES[1][0]),
    (1.5, 5.0, by_hand(2, 2.0, 1, 2.0)),
    (0.05, 0.0, by_hand(0, -0.5, 0, -0.5)),
])
def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval(slew, load, expected):
    assert interpolate(INDEX_1, INDEX_2, VALUES, slew, load) == pytest.approx(expected)


def cases_by_row():
    _, cases, _ = load_mis_cases(MEASURED_CASES)
    found = {}
    for case in cases:
        found.setdefault((case.cell.short, case.row), case)
    return found


def libraries(tmp_path, cell, pin, kind, value, states=None):
    """Base, early and late libraries of inv_1, buf_1 and cell whose pin's delays in one of them are value ps, or
    states[label] ps in the side state of that label."""
    paths = {}
    for each in ("base", "early", "late"):
        cells = {CATALOGUE[short].name: measured(CATALOGUE[short]) for short in ("inv_1", "buf_1", cell)}
        if each == kind:
            for state in cells[CATALOGUE[cell].name]["pins"][pin]["states"]:
                written = (states or {}).get(state["label"], value)
                for name in ("cell_rise", "cell_fall"):
                    state["tables"][name] = [[written / 1000.0] * SIZE for _ in range(SIZE)]
        paths[each] = write_library(tmp_path / f"{each}.lib", KIT, CATALOGUE, cells, 27.0, kind=each)
    return paths


@pytest.mark.parametrize("step, passed", [(+0.01, True), (-0.01, False)])
def test_a_both_case_needs_the_late_entry_to_reach_the_output_time(tmp_path, step, passed):
    case = cases_by_row()["nand2_8", 4]
    simulated = case.mis_delay_ps - case.skew_ps
    limit = simulated - bound_ps(simulated)
    paths = libraries(tmp_path, "nand2_8", "B", "late", limit + step)
    found = {holding.rule: holding for holding in hold_cases([case], paths, KIT.header())}
    holding = found["late B reaches the output time from B"]
    assert holding.limit == pytest.approx(limit)
    assert holding.passed is passed


@pytest.mark.parametrize("step, passed", [(-0.01, True), (+0.01, False)])
def test_an_either_case_needs_the_early_entry_to_reach_down_to_the_output_time(tmp_path, step, passed):
    case = cases_by_row()["a22oi_4", 20]
    assert case.arc.kind == "either" and case.early == "B1" and case.arc.second == "B1"
    simulated = case.mis_delay_ps - case.skew_ps
    limit = simulated + bound_ps(simulated)
    paths = libraries(tmp_path, "a22oi_4", "B1", "early", limit + step)
    found = {holding.rule: holding for holding in hold_cases([case], paths, KIT.header())}
    assert found["early B1 reaches down to the output time from B1"].passed is passed


@pytest.mark.parametrize("raised, passed", [(1.99, True), (2.01, False)])
def test_the_stall_may_not_raise_the_earlier_input_s_late_entry(tmp_path, raised, passed):
    case = cases_by_row()["mux2i_1", 22]
    assert case.early == "A0" and case.early_excess_ps > 0 and case.late_excess_ps < 0
    paths = libraries(tmp_path, "mux2i_1", "A0", "base", 30.0)
    late = libraries(tmp_path / "late", "mux2i_1", "A0", "late", 30.0 + raised)["late"]
    found = {holding.rule: holding for holding in hold_cases([case], {**paths, "late": late}, KIT.header())}
    holding = found["late A0 is not raised by the stall after its arrival"]
    assert (holding.simulated, holding.limit) == (pytest.approx(30.0), pytest.approx(32.0))
    assert holding.passed is passed


@pytest.mark.parametrize("own, other, passed", [(1.99, 20.0, True), (20.0, 1.99, False), (2.01, 1.0, False)])
def test_the_stall_is_held_in_its_own_side_state(tmp_path, own, other, passed):
    case = cases_by_row()["mux2i_1", 22]
    labels = [state.label for state in CATALOGUE["mux2i_1"].side_states("A0")]
    state = single_input_state(case.cell, case.arc, "A0")
    assert state in labels and len(labels) == 2
    raised = {label: 30.0 + (own if label == state else other) for label in labels}
    paths = libraries(tmp_path, "mux2i_1", "A0", "base", 30.0)
    late = libraries(tmp_path / "late", "mux2i_1", "A0", "late", 0.0, raised)["late"]
    found = {holding.rule: holding for holding in hold_cases([case], {**paths, "late": late}, KIT.header())}
    holding = found["late A0 is not raised by the stall after its arrival"]
    assert holding.written == pytest.approx(raised[state])
    assert holding.passed is passed


def test_a_missing_or_garbled_library_fails_with_its_name(tmp_path):
    case = cases_by_row()["nand2_8", 4]
    paths = libraries(tmp_path, "nand2_8", "B", "late", 100.0)
    paths["late"].write_text(paths["late"].read_text()[:4000])
    with pytest.raises(OrderError, match=str(paths["late"])):
        hold_cases([case], paths, KIT.header())
    paths["late"].unlink()
    with pytest.raises(OrderError, match=f"{paths['late']} is missing"):
        hold_cases([case], paths, KIT.header())
