import copy

import pytest

from jetty_effort.cells import load_catalogue
from jetty_effort.kit import open_kit
from jetty_effort.liberty import write_library
from jetty_effort.order import OrderError, check_order, parse_liberty, timing_tables
from test_liberty import measured

CATALOGUE = load_catalogue()
CELLS = ("inv_1", "buf_1", "mux2i_1")

# mux2i_1 A0 rising in its default group, the entry at the fourth slew and the fifth load
ENTRY = ("sky130_fd_sc_hd__mux2i_1", "A0", 3, 4, "cell_rise")


def libraries(tmp_path, early_change=0.0, late_change=0.0):
    """Base, early and late libraries of the same tables, with one entry moved in early and in late."""
    base = {CATALOGUE[short].name: measured(CATALOGUE[short]) for short in CELLS}
    paths = []
    for name, change in (("early", early_change), ("base", 0.0), ("late", late_change)):
        cells = copy.deepcopy(base)
        cell, pin, row, column, table = ENTRY
        for state in cells[cell]["pins"][pin]["states"]:
            state["tables"][table][row][column] += change
        paths.append(write_library(tmp_path / f"{name}.lib", open_kit(), CATALOGUE, cells, 27.0))
    return paths


def test_equal_libraries_are_in_order(tmp_path):
    assert check_order(*libraries(tmp_path)) > 0


def test_unequal_values_in_order_pass_and_swapped_fail(tmp_path):
    early, base, late = libraries(tmp_path, early_change=-0.5, late_change=0.5)
    assert check_order(early, base, late) == check_order(*libraries(tmp_path / "same"))
    with pytest.raises(OrderError, match="early .* lies above base"):
        check_order(late, base, early)


@pytest.mark.parametrize("early_change, late_change, message", [
    (1e-5, 0.0, "early 3.04001 lies above base 3.04"),
    (0.0, -1e-5, "late 3.03999 lies below base 3.04"),
])
def test_an_entry_just_past_the_order_fails(tmp_path, early_change, late_change, message):
    with pytest.raises(OrderError, match=message) as failure:
        check_order(*libraries(tmp_path, early_change, late_change))
    assert "sky130_fd_sc_hd__mux2i_1 A0 to Y, cell_rise [3][4]" in str(failure.value)


def test_a_group_missing_from_the_base_fails(tmp_path):
    early, base, late = libraries(tmp_path)
    text = base.read_text()
    base.write_text(text.replace('when : "!A1&!S";', 'when : "A1&!S&!A0";', 1))
    with pytest.raises(OrderError, match="is not in"):
        check_order(early, base, late)


def test_a_missing_library_fails_with_its_name(tmp_path):
    early, base, late = libraries(tmp_path)
    late.unlink()
    with pytest.raises(OrderError, match=f"{late} is missing"):
        check_order(early, base, late)


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("values(", "values(\"x, ", 1),
    lambda text: "",
])
def test_a_garbled_library_fails_with_its_name(tmp_path, change):
    early, base, late = libraries(tmp_path)
    early.write_text(change(early.read_text()))
    with pytest.raises(OrderError, match=str(early)):
        check_order(early, base, late)


def test_the_reader_gives_back_the_written_tables(tmp_path):
    _, base, _ = libraries(tmp_path)
    assert parse_liberty(base).arguments == ["jetty_hd__tt_027C_1v80_base"]
    tables = timing_tables(base)
    cell, pin, row, column, table = ENTRY
    assert tables[cell, "Y", pin, "", table][row][column] == pytest.approx(3.04)
    assert len([key for key in tables if key[0] == cell and key[4] == table]) == 3 + 3 + 2
