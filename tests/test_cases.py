import random
import re
from pathlib import Path

import pytest

from jetty_effort.bench import InputError
from jetty_effort.cases import extremes, load_cases
from jetty_effort.cells import CellError

REVIEW_CASES = Path(__file__).resolve().parent / "cases" / "review_side_states.toml"


def test_review_cases_hold_their_marks():
    temperature, cases = load_cases(REVIEW_CASES)
    assert temperature == 27.0
    assert [(case.row, case.cell.short, case.pin, case.output_edge) for case in cases] == \
        [(3, "o211ai_1", "C1", "fall"), (4, "nand2_8", "A", "fall")]
    for case in cases:
        assert case.review == "Design review of the architecture"
        assert [state.side_state for state in case.states] == case.cell.side_states(case.pin)
        assert extremes(case.delays()) == (case.slowest, case.fastest)


@pytest.mark.parametrize("delays, slowest, fastest", [
    ({"A=0": 80.0, "A=1": 95.0}, "A=1", "A=0"),
    ({"A=1": 95.0, "A=0": 80.0}, "A=1", "A=0"),
    ({"A=0": -14.0, "A=1": -53.0}, "A=0", "A=1"),
    ({"A=1": -53.0, "A=0": -14.0}, "A=0", "A=1"),
])
def test_extremes_pick_by_delay_in_either_order(delays, slowest, fastest):
    assert extremes(delays) == (slowest, fastest)


def test_extremes_tie_goes_to_the_state_listed_first():
    assert extremes({"A=0": 90.0, "A=1": 90.0, "B=1": 70.0}) == ("A=0", "B=1")
    assert extremes({"B=1": 70.0, "A=1": 90.0, "A=0": 70.0}) == ("A=1", "B=1")
    assert extremes({"B=1": 5.0}) == ("B=1", "B=1")
    with pytest.raises(ValueError):
        extremes({})


def drop_state(label):
    return lambda text: re.sub(rf'\n\[\[case\.state\]\]\nlabel = "{re.escape(label)}"\n[^\[]*', "\n", text)


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


CASE_EDITS = [
    (replace('cell = "o211ai_1"', 'cell = "nosuch"'), CellError,
     "case[0].cell: unknown cell 'nosuch'; known cells: inv_1, buf_1"),
    (replace('pin = "C1"', 'pin = "D"'), CellError,
     "case[0].pin: o211ai_1 has no input D; its inputs are A1, A2, B1, C1"),
    (replace('label = "A1=0,A2=1,B1=1"', 'label = "A1=0,A2=0,B1=1"'), CellError,
     "case[0].state[0].label: o211ai_1: side state A1=0,A2=0,B1=1 does not sensitise pin C1; its side states are "
     "'A1=0,A2=1,B1=1', 'A1=1,A2=0,B1=1', 'A1=1,A2=1,B1=1'"),
    (replace('label = "B=1"', 'label = "B=0"'), CellError,
     "case[1].state[0].label: nand2_8: side state B=0 does not sensitise pin A; its side states are 'B=1'"),
    (replace('label = "A1=1,A2=0,B1=1"', 'label = "A1=0,A2=1,B1=1"'), InputError,
     "case[0].state[1].label repeats the side state A1=0,A2=1,B1=1"),
    (drop_state("A1=1,A2=1,B1=1"), CellError, "case[0].state lacks the side state A1=1,A2=1,B1=1 of o211ai_1 C1"),
    (replace('output_edge = "fall"\n', ""), InputError, "case[0] has no key 'output_edge'"),
    (replace("temperature = 27.0\n", ""), InputError, "the top level has no key 'temperature'"),
    (replace("load_ff = 0.5", 'load_ff = "0.5"'), InputError, "case[1].load_ff is a string, not a number"),
    (replace("slew_ns = 0.1", "slew_ns = 0.0"), InputError, "case[0].slew_ns is 0, not above zero"),
    (replace('output_edge = "fall"', 'output_edge = "up"'), InputError,
     "case[0].output_edge is 'up', not one of rise, fall"),
    (replace('fastest = "B=1"', 'fastest = "B=0"'), InputError,
     "case[1].fastest is 'B=0', not one of the case's states B=1"),
    (replace("transition_ps = ", "transition = "), InputError, "case[0].state[0].rise has no key 'transition_ps'"),
    (replace("row = 3", "row = "), InputError, "is not valid TOML (Invalid value (at line"),
]


@pytest.mark.parametrize("edit, error, message", CASE_EDITS)
def test_bad_review_case_is_refused_with_the_file_named(tmp_path, edit, error, message):
    path = tmp_path / "cases.toml"
    path.write_text(edit(REVIEW_CASES.read_text()))
    with pytest.raises(error) as raised:
        load_cases(path)
    assert str(raised.value).startswith(str(path))
    assert message in str(raised.value)


def test_missing_review_case_file_is_named(tmp_path):
    path = tmp_path / "cases.toml"
    with pytest.raises(InputError, match=re.escape(f"{path} is missing; run `python scripts/review_cases.py`")):
        load_cases(path)


def test_review_case_file_of_random_bytes_is_named(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(InputError, match=re.escape(f"{path} is not text")):
        load_cases(path)
