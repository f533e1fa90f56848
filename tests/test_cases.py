import random
import re
from pathlib import Path

import pytest

from jetty_effort.bench import InputError
from jetty_effort.cases import extremes, load_cases, load_mis_cases
from jetty_effort.cells import CellError

REVIEW_CASES = Path(__file__).resolve().parent / "cases" / "review_side_states.toml"
MIS_CASES = Path(__file__).resolve().parent / "cases" / "mis_measured.toml"
REVIEW = "Design review of the architecture"
ROUNDING_PS = 0.005
SKEW_ROUNDING = 0.5e-5
NAND_LOADS = (0.5, 1.0, 2.0, 2.9, 4.6, 8.0)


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


def describe(case):
    return f"{case.cell.short} {case.pair} {case.state} at {case.slew_ns:g} ns, {case.load_ff:g} fF"


def mis_at(short, load):
    _, cases, _ = load_mis_cases(MIS_CASES)
    return next(case for case in cases if case.cell.short == short and case.load_ff == load)


def single_at(state):
    _, _, cases = load_mis_cases(MIS_CASES)
    return next(case for case in cases if case.state == state)


def test_mis_cases_are_the_review_points():
    temperature, mis, single = load_mis_cases(MIS_CASES)
    assert temperature == 27.0
    assert [(case.row, case.cell.short, case.pair, case.state, case.sigma, case.slew_ns, case.load_ff)
            for case in mis] == [
        (22, "mux2i_1", "A0_fall_S_rise", "A1=0", 0.8, 0.1, 2.0),
        (20, "a22oi_4", "A1_rise_B1_rise", "A2=1,B2=1", 0.0, 0.1, 10.0),
        (4, "nand2_8", "A_rise_B_rise", "none", 0.0, 1.5, 0.5),
        *[(18, "nand2_8", "A_rise_B_rise", "none", 0.0, 1.5, load) for load in NAND_LOADS[1:]],
    ]
    assert [(case.row, case.cell.short, case.pin, case.output_edge, case.state, case.slew_ns, case.load_ff)
            for case in single] == [
        (20, "a22oi_4", "A1", "fall", state, 0.1, 10.0)
        for state in ("A2=1,B1=0,B2=0", "A2=1,B1=0,B2=1", "A2=1,B1=1,B2=0")]
    assert {case.review for case in mis + single} == {REVIEW}


def test_mis_cases_place_the_input_skew_asked_for():
    _, cases, _ = load_mis_cases(MIS_CASES)
    for case in cases:
        assert case.skew_ps == pytest.approx(case.sigma * case.slew_ns * 1e3, abs=0.05 + ROUNDING_PS), \
            describe(case)


def test_early_excess_exceeds_the_late_by_the_arrival_gap():
    _, cases, _ = load_mis_cases(MIS_CASES)
    for case in cases:
        slew_ps = case.slew_ns * 1e3
        tolerance = 2 * ROUNDING_PS + SKEW_ROUNDING * slew_ps + 1e-9
        assert case.early_excess_ps - case.late_excess_ps == \
            pytest.approx(abs(case.arrival_skew) * slew_ps, abs=tolerance), describe(case)


def test_late_input_has_the_later_arrival():
    _, cases, _ = load_mis_cases(MIS_CASES)
    for case in cases:
        slew_ps = case.slew_ns * 1e3
        gap = case.arrival_ps(case.arc.second) - case.arrival_ps(case.arc.first)
        assert gap / slew_ps == pytest.approx(case.arrival_skew, abs=3 * ROUNDING_PS / slew_ps + SKEW_ROUNDING)
        assert case.arrival_ps(case.late) > case.arrival_ps(case.early), describe(case)


def test_nand2_8_single_input_delay_changes_sign_across_the_loads():
    _, cases, _ = load_mis_cases(MIS_CASES)
    delays = [case.delay_ps("A") for case in sorted(cases, key=lambda case: case.load_ff)
              if case.cell.short == "nand2_8"]
    assert len(delays) == len(NAND_LOADS)
    positive = [delay > 0.0 for delay in delays]
    assert not positive[0] and positive[-1] and positive == sorted(positive), delays


# the probes' figures from the design review, a second look within the larger of 5 % and 2 ps
# (ratios within 5 %); d_SIS of rows 4 and 18 is the single-input delay of A, which row 4 names
PROBES = [
    ("22 mux2i_1 output after A0", lambda: mis_at("mux2i_1", 2.0).mis_delay_ps, 180.0, "ps"),
    ("22 mux2i_1 output behind A0's delay", lambda: mis_at("mux2i_1", 2.0).early_excess_ps, 73.0, "ps"),
    ("22 mux2i_1 share over A0's delay",
     lambda: mis_at("mux2i_1", 2.0).early_excess_ps / mis_at("mux2i_1", 2.0).delay_ps("A0"), 0.68, "ratio"),
    ("22 mux2i_1 S arrival", lambda: mis_at("mux2i_1", 2.0).arrival_ps("S"), 250.0, "ps"),
    ("22 mux2i_1 output before S's arrival", lambda: mis_at("mux2i_1", 2.0).late_excess_ps, -70.0, "ps"),
    ("20 a22oi_4 A1 in state 00", lambda: single_at("A2=1,B1=0,B2=0").delay_ps, 82.9, "ps"),
    ("20 a22oi_4 A1 in state 01", lambda: single_at("A2=1,B1=0,B2=1").delay_ps, 75.2, "ps"),
    ("20 a22oi_4 A1 in state 10", lambda: single_at("A2=1,B1=1,B2=0").delay_ps, 75.6, "ps"),
    ("20 a22oi_4 B1 with A1 in state 01", lambda: mis_at("a22oi_4", 10.0).mis_delay_ps, 43.2, "ps"),
    ("4 nand2_8 d_SIS at 0.5 fF", lambda: mis_at("nand2_8", 0.5).delay_ps("A"), -53.2, "ps"),
    ("4 nand2_8 d_MIS at 0.5 fF", lambda: mis_at("nand2_8", 0.5).mis_delay_ps, 71.0, "ps"),
    ("18 nand2_8 d_SIS at 2.9 fF", lambda: mis_at("nand2_8", 2.9).delay_ps("A"), 0.0, "ps"),
    ("18 nand2_8 d_SIS at 4.6 fF", lambda: mis_at("nand2_8", 4.6).delay_ps("A"), 10.0, "ps"),
    ("18 nand2_8 ratio at 4.6 fF",
     lambda: mis_at("nand2_8", 4.6).mis_delay_ps / mis_at("nand2_8", 4.6).delay_ps("A"), 14.1, "ratio"),
    *[(f"18 nand2_8 d_MIS - d_SIS at {load:g} fF",
       lambda load=load: mis_at("nand2_8", load).mis_delay_ps - mis_at("nand2_8", load).delay_ps("A"), 129.0, "ps")
      for load in NAND_LOADS[1:]],
]
PROBE_MISSES = {
    "4 nand2_8 d_SIS at 0.5 fF": "measured -14.32 ps for A (B +8.03 ps); the single-input bench gives -14.31 ps "
                                 "in review_side_states.toml",
    "4 nand2_8 d_MIS at 0.5 fF": "measured 113.10 ps",
}


@pytest.mark.parametrize("name, measured, probe, kind", PROBES, ids=[probe[0] for probe in PROBES])
def test_measured_case_meets_the_probe(request, name, measured, probe, kind):
    if name in PROBE_MISSES:
        request.applymarker(pytest.mark.xfail(reason=PROBE_MISSES[name], raises=AssertionError, strict=True))
    bound = 0.05 * abs(probe) if kind == "ratio" else max(0.05 * abs(probe), 2.0)
    assert measured() == pytest.approx(probe, abs=bound)


def drop_line(key):
    return lambda text: re.sub(rf"\n{key} = [^\n]*", "", text, count=1)


def quote_value(key):
    return lambda text: re.sub(rf"\n{key} = ([^\n]*)", rf'\n{key} = "\1"', text, count=1)


MIS_EDITS = [
    (replace('cell = "mux2i_1"', 'cell = "nosuch"'), CellError, "mis[0].cell: unknown cell 'nosuch'"),
    (replace('pair = "A0_fall_S_rise"', 'pair = "A0_rise_A1_rise"'), CellError,
     "mis[0].pair: mux2i_1 has no MIS pair A0_rise_A1_rise; its pairs are A0_rise_S_rise, A0_rise_S_fall"),
    (replace('state = "A1=0"', 'state = "A1=1"'), CellError,
     "mis[0].state: side state A1=1 is not one of the arcs of mux2i_1 A0_fall_S_rise (A1=0)"),
    (drop_line("mis_delay_ps"), InputError, "mis[0] has no key 'mis_delay_ps'"),
    (quote_value("late_excess_ps"), InputError, "mis[0].late_excess_ps is a string, not a number"),
    (replace("sigma = 0.8", "sigma = true"), InputError, "mis[0].sigma is a boolean, not a number"),
    (replace('late = "S"', 'late = "A1"'), InputError, "mis[0].late is 'A1', not one of the pair's inputs A0, S"),
    (replace('early = "A0"', 'early = "S"'), InputError, "mis[0].early is 'S', not A0, the input that is not late"),
    (replace("slew_ns = 0.1", "slew_ns = 0.0"), InputError, "mis[0].slew_ns is 0, not above zero"),
    (replace('pin = "A1"', 'pin = "C1"'), CellError,
     "single[0].pin: a22oi_4 has no input C1; its inputs are A1, A2, B1, B2"),
    (replace('state = "A2=1,B1=0,B2=0"', 'state = "A2=0,B1=0,B2=0"'), CellError,
     "single[0].state: a22oi_4: side state A2=0,B1=0,B2=0 does not sensitise pin A1"),
    (replace('output_edge = "fall"', 'output_edge = "up"'), InputError,
     "single[0].output_edge is 'up', not one of rise, fall"),
    (drop_line("delay_ps"), InputError, "single[0] has no key 'delay_ps'"),
    (lambda text: text.replace("[[single]]", "[[singles]]"), InputError, "the top level has no key 'single'"),
    (replace("temperature = 27.0\n", ""), InputError, "the top level has no key 'temperature'"),
    (replace("row = 22", "row = "), InputError, "is not valid TOML (Invalid value (at line"),
]


@pytest.mark.parametrize("edit, error, message", MIS_EDITS)
def test_bad_mis_case_is_refused_with_the_file_named(tmp_path, edit, error, message):
    path = tmp_path / "mis.toml"
    path.write_text(edit(MIS_CASES.read_text()))
    with pytest.raises(error) as raised:
        load_mis_cases(path)
    assert str(raised.value).startswith(str(path))
    assert message in str(raised.value)


def test_missing_mis_case_file_is_named(tmp_path):
    path = tmp_path / "mis.toml"
    with pytest.raises(InputError, match=re.escape(f"{path} is missing; run `python scripts/mis_cases.py`")):
        load_mis_cases(path)


def test_mis_case_file_of_random_bytes_is_named(tmp_path):
    path = tmp_path / "mis.toml"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(InputError, match=re.escape(f"{path} is not text")):
        load_mis_cases(path)
