import pytest

from jetty_effort.cells import PREFIX, Cell, CellError, Function, is_nand2_or_nor2, load_catalogue, resolve


@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A*B + C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A | B & C", {"A": 0, "B": 1, "C": 1}, 1),
    ("!(A&B&C)", {"A": 1, "B": 1, "C": 1}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("(A+B)(C|D)", {"A": 0, "B": 1, "C": 0, "D": 1}, 1),
    ("!A B'", {"A": 0, "B": 1}, 0),
    ("(A&B)'", {"A": 1, "B": 1}, 0),
    ("!((A0&!S)|(A1&S))", {"A0": 1, "A1": 0, "S": 0}, 0),
])
def test_function_syntax(text, state, value):
    assert Function(text)(state) == value


@pytest.mark.parametrize("text", ["A & (B", "A &", "A $ B", "A B)", "", "&A", "A | | B"])
def test_garbled_function_is_refused(text):
    with pytest.raises(CellError):
        Function(text)


def test_catalogue_holds_the_eight_cells():
    catalogue = load_catalogue()
    assert sorted(catalogue) == sorted(["inv_1", "buf_1", "nand3_2", "nor4_1", "a22oi_4", "o211ai_1",
                                        "mux2i_1", "nand2_8"])
    assert catalogue["buf_1"].output == "X"
    assert catalogue["a22oi_4"].drive == 4


def test_side_states_and_senses():
    catalogue = load_catalogue()
    nand = catalogue["nand3_2"]
    assert [state.label for state in nand.side_states("A")] == ["B=1,C=1"]
    assert len(catalogue["a22oi_4"].side_states("A1")) == 3

    mux = catalogue["mux2i_1"]
    senses = {state.label: state.sense for state in mux.side_states("S")}
    assert senses == {"A0=0,A1=1": "negative_unate", "A0=1,A1=0": "positive_unate"}
    assert mux.timing_sense("S") == "non_unate"
    assert mux.timing_sense("A0") == "negative_unate"
    assert catalogue["buf_1"].timing_sense("A") == "positive_unate"

    state = mux.side_state("S", "A0=1,A1=0")
    assert state.when == "A0&!A1"
    assert state.sdf_cond == "A0 == 1'b1 && A1 == 1'b0"


def test_bad_pin_and_side_state_are_refused():
    nand = load_catalogue()["nand3_2"]
    with pytest.raises(CellError, match="no input D"):
        nand.side_states("D")
    with pytest.raises(CellError, match="side state B=0,C=1 does not sensitise pin A; its side states are 'B=1,C=1'"):
        nand.side_state("A", "B=0,C=1")
    with pytest.raises(CellError, match="its side states are 'A1=0,A2=1,B1=1', 'A1=1,A2=0,B1=1', 'A1=1,A2=1,B1=1'"):
        load_catalogue()["o211ai_1"].side_state("C1", "A1=0,A2=0,B1=1")


def test_resolve_adds_support_cells_and_refuses_bad_names():
    cells, added = resolve(["nand3_2", "sky130_fd_sc_hd__nor4_1"])
    assert added == ["inv_1", "buf_1", "nand2_8"]
    assert [cell.short for cell in cells] == ["inv_1", "buf_1", "nand2_8", "nand3_2", "nor4_1"]
    assert resolve(["inv_1", "buf_1", "nand2_8"])[1] == []
    assert resolve(["nand3_2"], add_support=False)[1] == []
    with pytest.raises(CellError, match="known cells: inv_1, buf_1"):
        resolve(["nosuch"])
    with pytest.raises(CellError, match="named twice"):
        resolve(["nand3_2", "sky130_fd_sc_hd__nand3_2"])


@pytest.mark.parametrize("text, expected", [
    ("!(A&B)", True), ("!(A|B)", True), ("!A | !B", True), ("!(A&B&C)", False), ("A&B", False),
    ("A|B", False), ("!(A^B)", False), ("!A", False),
])
def test_two_input_nand_or_nor_is_found_by_function(text, expected):
    assert is_nand2_or_nor2(Function(text)) is expected


def test_resolve_adds_nand2_8_without_a_two_input_nand_or_nor():
    assert resolve(["nand3_2"])[1] == ["inv_1", "buf_1", "nand2_8"]
    assert resolve(["nor4_1"])[1] == ["inv_1", "buf_1", "nand2_8"]
    assert resolve(["nand2_8"])[1] == ["inv_1", "buf_1"]

    catalogue = load_catalogue()
    catalogue["nor2_1"] = Cell(PREFIX + "nor2_1", "Y", Function("!(A|B)"), "")
    cells, added = resolve(["nor2_1", "nand3_2"], catalogue)
    assert added == ["inv_1", "buf_1"]
    assert [cell.short for cell in cells] == ["inv_1", "buf_1", "nor2_1", "nand3_2"]

    del catalogue["nand2_8"]
    with pytest.raises(CellError, match="lacks nand2_8"):
        resolve(["nand3_2"], catalogue)
