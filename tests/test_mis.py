import json
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from jetty_effort import mis
from jetty_effort.bench import InputError
from jetty_effort.cells import load_catalogue, mis_arcs, mis_pairs, mis_skipped
from jetty_effort.mis import (DIRECTED_SKEWS, MEASURES, PLACEMENT_TOLERANCE, SLEW_RANGE, Pair, directed, half,
                              edges, hypercube, load_range, measure_mis, measure_points, pair_path, parse_pairs,
                              point_key, row, split, summarise, summary_lines)
from jetty_effort.netlists import Thresholds
from jetty_effort.nldm import SETTLED_SHARE
from jetty_effort.spice import DeckError

CATALOGUE = load_catalogue()
VDD = 1.8
SLEW = 100e-12
PS = 1e-12
INDEX_2 = [0.0005, 0.004, 0.03]
LOADS = (0.5e-15, 30e-15)
DECK = SimpleNamespace(name="deck")


def pair_of(cell, first, first_edge, second, second_edge):
    return Pair(CATALOGUE[cell], mis_pairs(CATALOGUE[cell])[cell, first, first_edge, second, second_edge])


NAND_BOTH = pair_of("nand3_2", "A", "rise", "B", "rise")
NAND_EITHER = pair_of("nand3_2", "A", "fall", "B", "fall")
A22OI_BOTH = pair_of("a22oi_4", "A1", "rise", "A2", "rise")
A22OI_EITHER = pair_of("a22oi_4", "A1", "fall", "A2", "fall")
MUX_S_BOTH = pair_of("mux2i_1", "A0", "rise", "S", "fall")


def measures(arc, first_delay, second_delay, skew, mis_delay):
    """Every measure of one point, with the output at its rails."""
    start, end = (0.0, VDD) if arc.output_edge == "rise" else (VDD, 0.0)
    result = {"first_delay": first_delay, "second_delay": second_delay, "skew": skew, "mis_delay": mis_delay,
              "coarse": 40e-12, "step": 1e-12, "stop": 2e-9, "finish": 2.02e-9,
              "first_time": 100e-12, "second_time": 100e-12 + max(skew, 0.0), "shoulder_length": 0.0,
              "shoulder_area": 0.0}
    for prefix in ("first_", "second_", "mis_"):
        result.update({f"{prefix}transition": 40e-12, f"{prefix}to_last": 26e-12, f"{prefix}start": start,
                       f"{prefix}end": end})
    return result


class Kit:
    vdd = VDD

    def grid(self, name):
        return SimpleNamespace(index_1=[0.01, 1.5], index_2=INDEX_2)

    def header(self):
        return SimpleNamespace(capacitance=1e-12)


class Bench:
    """The bench attributes that the MIS code reads; run() answers from each deck's points, without ngspice."""

    def __init__(self, stems):
        self.kit = Kit()
        self.thresholds = Thresholds(VDD, 0.9, 0.9, 0.9, 0.36, 1.44, 0.36, 1.44, 1.0)
        self.netlists = Path("extracted")
        self.models = "models.lib"
        self.stems = stems
        self.runs = []

    def run(self, decks, label):
        self.runs.append((label, [deck.name for deck in decks]))
        return [[self.result(deck, point) for point in deck.tags["points"]] for deck in decks]

    def result(self, deck, point):
        arc = self.stems[deck.name.rsplit("_", 1)[0]].state(point["state"])
        first_delay = 20e-12 + 0.3 * point["slew"] + 2e3 * point["load"]
        second_delay = first_delay + 15e-12 + 0.1 * point["slew"]
        skew = point["a"] * point["slew"] + first_delay - second_delay
        mis_delay = max(first_delay, skew + second_delay) + 5e-12 + 0.01 * point["temperature"] * PS
        return measures(arc, first_delay, second_delay, skew, mis_delay)


def stems(pairs):
    return {f"mis_{pair.cell.short}_{pair.name}": pair for pair in pairs}


@pytest.fixture
def no_netlists(monkeypatch):
    monkeypatch.setattr(mis, "extracted", lambda cell, folder: Path(folder) / f"{cell}.spice")
    monkeypatch.setattr(mis, "instance", lambda path, cell, nets: " ".join(nets.values()) + " " + cell)


def test_catalogue_has_52_pairs_and_64_arcs_and_four_opposite_edge_pairs():
    pairs = {key: arcs for cell in CATALOGUE.values() for key, arcs in mis_pairs(cell).items()}
    assert len(pairs) == 52
    assert sum(len(arcs) for arcs in pairs.values()) == 64

    opposite = {key for key, arcs in pairs.items() if arcs[0].first_edge != arcs[0].second_edge}
    assert opposite == {("mux2i_1", "A0", "rise", "S", "fall"), ("mux2i_1", "A0", "fall", "S", "rise"),
                        ("mux2i_1", "A1", "rise", "S", "fall"), ("mux2i_1", "A1", "fall", "S", "rise")}
    for key, arcs in pairs.items():
        assert all(arc.opposite_edges == (key in opposite) for arc in arcs), key


def test_hand_worked_arcs_and_held_levels():
    nand = NAND_BOTH.arcs
    assert [(arc.label, arc.kind, arc.output_edge) for arc in nand] == [("C=1", "both", "fall")]
    nor = mis_pairs(CATALOGUE["nor4_1"])["nor4_1", "A", "rise", "B", "rise"]
    assert [(arc.label, arc.kind, arc.output_edge) for arc in nor] == [("C=0,D=0", "either", "fall")]
    assert [(arc.label, arc.kind, arc.output_edge) for arc in MUX_S_BOTH.arcs] == [("A1=0", "both", "fall")]

    # either holds the other input at its initial level, both at its final level
    assert (nor[0].held("A"), nor[0].held("B")) == (0, 0)
    assert (nand[0].held("A"), nand[0].held("B")) == (1, 1)
    assert (MUX_S_BOTH.arc.held("A0"), MUX_S_BOTH.arc.held("S")) == (0, 1)


def test_neither_pattern_is_skipped():
    nand = CATALOGUE["nand3_2"]
    skipped = {(item["first"], item["first_edge"], item["second"], item["second_edge"], item["values"]):
               item["pattern"] for item in mis_skipped(nand)}
    assert skipped["A", "rise", "B", "fall", (("C", 1),)] == (1, 0, 1, 1)
    assert not [arc for arc in mis_arcs(nand) if arc.pair == ("nand3_2", "A", "rise", "B", "fall")]

    mux = CATALOGUE["mux2i_1"]
    assert not [arc for arc in mis_arcs(mux) if {arc.first, arc.second} == {"A0", "A1"}]
    assert len([item for item in mis_skipped(mux) if {item["first"], item["second"]} == {"A0", "A1"}]) == 8


def test_load_range_is_the_first_and_last_index_2():
    assert load_range(Kit(), CATALOGUE["nand3_2"]) == pytest.approx((0.5e-15, 30e-15))


def test_hypercube_is_seeded_and_inside_the_space():
    points = hypercube(A22OI_BOTH, 400, 7, LOADS)
    assert points == hypercube(A22OI_BOTH, 400, 7, LOADS)
    assert points != hypercube(A22OI_BOTH, 400, 8, LOADS)

    assert [point["index"] for point in points] == list(range(400))
    assert all(-2.0 <= point["a"] <= 2.0 for point in points)
    assert all(10e-12 <= point["slew"] <= 1.5e-9 for point in points)
    assert all(LOADS[0] <= point["load"] <= LOADS[1] for point in points)
    assert all(-40.0 <= point["temperature"] <= 125.0 for point in points)

    near = sum(abs(point["a"]) < 0.1 for point in points) / len(points)
    assert 0.15 <= near <= 0.30

    labels = [arc.label for arc in A22OI_BOTH.arcs]
    assert Counter(point["state"] for point in points) == {labels[0]: 134, labels[1]: 133, labels[2]: 133}


def test_directed_points_of_every_side_state():
    points = directed(A22OI_BOTH, LOADS)
    assert len(points) == 48
    for arc in A22OI_BOTH.arcs:
        mine = [point for point in points if point["state"] == arc.label]
        assert len(mine) == 16
        assert Counter((point["slew"], point["load"]) for point in mine) == {
            (slew, load): 4 for slew in SLEW_RANGE for load in LOADS}
        assert Counter(point["a"] for point in mine) == {skew: 4 for skew in DIRECTED_SKEWS}
        assert all(point["temperature"] == 27.0 for point in mine)
    assert sorted(set(DIRECTED_SKEWS)) == [-0.25, -0.05, 0.05, 0.25]


EDGE_VALUES = [-2.0, -1.8, -0.6, -0.15, -0.02, 0.02, 0.15, 0.6, 1.8, 2.0]


def test_edge_points_hold_every_corner_at_both_end_temperatures():
    points = edges(A22OI_BOTH, LOADS)
    assert len(points) == 80
    assert Counter((point["slew"], point["load"], point["temperature"]) for point in points) == {
        (slew, load, temperature): 10 for slew in SLEW_RANGE for load in LOADS for temperature in (-40.0, 125.0)}
    assert Counter(point["a"] for point in points) == {value: 8 for value in EDGE_VALUES}
    assert Counter(half(point) for point in points) == {"first": 40, "second": 40}
    labels = [arc.label for arc in A22OI_BOTH.arcs]
    assert [point["state"] for point in points[:4]] == labels + labels[:1]
    assert Counter(point["state"] for point in points) == {labels[0]: 27, labels[1]: 27, labels[2]: 26}


@pytest.mark.parametrize("library, temperatures", [((27.0,), (-40.0, 27.0, 125.0)),
                                                   ((-40.0, 27.0, 100.0, 125.0), (-40.0, 27.0, 100.0, 125.0)),
                                                   ((125.0,), (-40.0, 125.0))])
def test_edge_points_join_every_library_temperature(library, temperatures):
    points = edges(A22OI_BOTH, LOADS, library)
    assert len(points) == 40 * len(temperatures)
    assert Counter(point["temperature"] for point in points) == {temperature: 40 for temperature in temperatures}
    assert Counter(point["a"] for point in points) == {value: 4 * len(temperatures) for value in EDGE_VALUES}
    assert {point["origin"] for point in points} == {"edge"}


def test_edge_points_of_a_sample_at_27_c_alone_are_drawn_once(tmp_path, no_netlists):
    points = edges(A22OI_BOTH, LOADS, (27.0,), (27.0, 27.0))
    assert len(points) == 40
    assert Counter((point["slew"], point["load"], point["temperature"], point["a"]) for point in points) == {
        (slew, load, 27.0, value): 1 for slew in SLEW_RANGE for load in LOADS for value in EDGE_VALUES}

    measure_mis(Bench(stems([NAND_BOTH])), [NAND_BOTH], 30, 7, tmp_path, (27.0,), (27.0, 27.0))
    train = read_part(tmp_path, NAND_BOTH, "train")["points"]
    keys = [(point["slew"], point["load"], point["temperature"], point["a"]) for point in train]
    assert len([point for point in train if point["origin"] == "edge"]) == 40
    assert len(set(keys)) == len(keys)


def split_points(second, first):
    """second points with a ≥ 0 (one at a = 0) and first points with a < 0."""
    points = [{"origin": "hypercube", "index": index, "state": "C=1", "a": index / second, "slew": SLEW,
               "load": 1e-15, "temperature": 27.0} for index in range(second)]
    points += [{"origin": "hypercube", "index": second + index, "state": "C=1", "a": -(index + 1) / first,
                "slew": SLEW, "load": 1e-15, "temperature": 27.0} for index in range(first)]
    return points


def test_split_moves_one_fifth_of_each_half_rounded():
    points = split_points(13, 7)
    assert half(points[0]) == "second"
    train, test = split(points, 7)

    train_keys, test_keys = {point_key(p) for p in train}, {point_key(p) for p in test}
    assert not train_keys & test_keys
    assert len(train) + len(test) == len(points)
    assert train_keys | test_keys == {point_key(point) for point in points}

    # round(13 / 5) = 3 and round(7 / 5) = 1
    assert Counter(half(point) for point in test) == {"second": 3, "first": 1}

    again = split(points, 7)
    assert again == (train, test)
    assert {point_key(p) for p in split(points, 8)[1]} != test_keys


def test_parse_pairs_names():
    cells = [CATALOGUE[short] for short in ("nand3_2", "a22oi_4", "mux2i_1")]
    every = parse_pairs("all", cells)
    assert len(every) == 6 + 12 + 8
    assert len({(pair.cell.short, pair.name) for pair in every}) == len(every)
    assert parse_pairs("none", cells) == []

    chosen = parse_pairs("a22oi_4:A1:A2", cells)
    assert [(pair.arc.first_edge, pair.arc.second_edge) for pair in chosen] == [("rise", "rise"), ("fall", "fall")]
    assert all(len(pair.arcs) == 3 for pair in chosen)
    assert [pair.name for pair in parse_pairs(" nand3_2 ", cells)] == [pair.name for pair in every[:6]]


@pytest.mark.parametrize("text, message", [
    ("nor4_1", "not among the measured cells"),
    ("a22oi_4:A1:C1", "a22oi_4 has no input C1"),
    ("mux2i_1:A0:A1", "A0 and A1 form no MIS arc"),
    ("a22oi_4:A1", "is not CELL or CELL:X:Y"),
    ("a22oi_4:A1:A2:B1", "is not CELL or CELL:X:Y"),
    ("a22oi_4:A1:", "is not CELL or CELL:X:Y"),
    ("a22oi_4:A1:A2,a22oi_4:A2:A1", "names a22oi_4 A1_rise_A2_rise twice"),
    ("nand3_2,nand3_2:A:B", "names nand3_2 A_rise_B_rise twice"),
    ("nand3_2,", "not among the measured cells"),
])
def test_parse_pairs_refuses(text, message):
    cells = [CATALOGUE[short] for short in ("nand3_2", "a22oi_4", "mux2i_1")]
    with pytest.raises(InputError, match=message):
        parse_pairs(text, cells)


def point_of(**values):
    return {"origin": "hypercube", "index": 0, "state": "C=1", "slew": SLEW, "load": 5e-15, "temperature": 27.0,
            **values}


@pytest.mark.parametrize("first_delay, second_delay, a, skew, mis_delay, late, late_excess, early_excess", [
    (30, 50, 0.5, 30, 95, "B", 15, 65),
    (50, 30, 0.5, 70, 110, "B", 10, 60),
    (30, 50, -0.5, -70, 40, "A", 10, 60),
    (50, 30, -0.5, -30, 65, "A", 15, 65),
])
def test_row_excess_is_measured_from_the_arrivals(first_delay, second_delay, a, skew, mis_delay, late,
                                                  late_excess, early_excess):
    result = measures(NAND_BOTH.arc, first_delay * PS, second_delay * PS, skew * PS, mis_delay * PS)
    record = row(Bench({}), NAND_BOTH, DECK, 0, point_of(a=a), result)
    assert (record["late"], record["early"]) == (late, "A" if late == "B" else "B")
    assert record["late_excess"] == pytest.approx(late_excess * PS, abs=1e-18)
    assert record["early_excess"] == pytest.approx(early_excess * PS, abs=1e-18)
    assert record["arrival_skew"] == pytest.approx(a)
    assert record["g"] == pytest.approx(0.5)
    assert record["sigma"] == pytest.approx(skew * PS / SLEW)
    assert record["kind"] == "both"


@pytest.mark.parametrize("share, placed", [(1.01, False), (-1.01, False), (0.99, True), (-0.99, True)])
def test_row_placement_limit(share, placed):
    result = measures(NAND_BOTH.arc, 30 * PS, 50 * PS, 30 * PS + share * PLACEMENT_TOLERANCE, 95 * PS)
    if placed:
        row(Bench({}), NAND_BOTH, DECK, 0, point_of(a=0.5), result)
    else:
        with pytest.raises(DeckError, match="arrival skew 0.5 was not placed"):
            row(Bench({}), NAND_BOTH, DECK, 0, point_of(a=0.5), result)


@pytest.mark.parametrize("pair", [NAND_BOTH, NAND_EITHER], ids=["falling", "rising"])
@pytest.mark.parametrize("name", ["first_start", "second_start", "mis_start", "first_end", "second_end", "mis_end"])
def test_row_output_must_start_and_end_at_its_rails(pair, name):
    result = measures(pair.arc, 30 * PS, 50 * PS, 30 * PS, 95 * PS)
    toward = 1.0 if result[name] == 0.0 else -1.0
    result[name] += toward * 0.99 * SETTLED_SHARE * VDD
    row(Bench({}), pair, DECK, 0, point_of(a=0.5), result)

    result[name] += toward * 0.02 * SETTLED_SHARE * VDD
    with pytest.raises(DeckError, match=f"at {name}"):
        row(Bench({}), pair, DECK, 0, point_of(a=0.5), result)


def test_row_of_a_sigma_point_checks_the_input_skew():
    # sigma = -0.1 puts the arrivals at 30 and 40 ps, so B arrives later although its input crosses first
    result = measures(NAND_BOTH.arc, 30 * PS, 50 * PS, -10 * PS, 45 * PS)
    record = row(Bench({}), NAND_BOTH, DECK, 0, point_of(sigma=-0.1), result)
    assert record["arrival_skew"] == pytest.approx(0.1)
    assert (record["late"], record["early"]) == ("B", "A")
    assert record["late_excess"] == pytest.approx(5 * PS, abs=1e-18)
    assert record["early_excess"] == pytest.approx(15 * PS, abs=1e-18)

    with pytest.raises(DeckError, match="arrival skew -0.1 was not placed"):
        row(Bench({}), NAND_BOTH, DECK, 0, point_of(a=-0.1), result)
    result["skew"] -= 1.01 * PLACEMENT_TOLERANCE
    with pytest.raises(DeckError, match="input skew -0.1 slews was not placed"):
        row(Bench({}), NAND_BOTH, DECK, 0, point_of(sigma=-0.1), result)


def excess_rows(first="A", second="B"):
    return [{"late_excess": 12 * PS, "early_excess": -9 * PS, "first_delay": 30 * PS, "second_delay": 50 * PS,
             "late": second, "early": first},
            {"late_excess": 20 * PS, "early_excess": -4 * PS, "first_delay": 31 * PS, "second_delay": 52 * PS,
             "late": first, "early": second}]


@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_picks_the_largest_late_and_most_negative_early(reverse):
    rows = excess_rows()[::-1] if reverse else excess_rows()
    summary = summarise(NAND_BOTH, rows, 8, 3)
    assert summary["late_excess"] == 20 * PS
    assert summary["late_reference"] == 31 * PS
    assert summary["early_excess"] == -9 * PS
    assert summary["early_reference"] == 30 * PS
    assert (summary["kind"], summary["side_states"], summary["train"], summary["test"]) == ("both", 1, 8, 3)
    assert summary["opposite_edges"] is False


def test_summary_lines_mark_opposite_edges_and_a_reference_that_is_not_positive():
    rows = excess_rows("A0", "S")
    rows[1]["first_delay"] = -5 * PS
    lines = summary_lines([summarise(MUX_S_BOTH, rows, 8, 3), summarise(NAND_BOTH, excess_rows(), 8, 3)])
    assert len(lines) == 3
    assert lines[1].endswith("beyond the statement of work") and "n/a" in lines[1]
    assert "+0.65" in lines[2] and "-0.30" in lines[2] and "beyond" not in lines[2]


def read_part(root, pair, part):
    return json.loads(pair_path(root, pair, part).read_text())


def test_measure_mis_writes_seeded_disjoint_training_and_test_files(tmp_path, no_netlists):
    pairs = [NAND_BOTH, A22OI_EITHER]
    bench = Bench(stems(pairs))
    summary = measure_mis(bench, pairs, 30, 7, tmp_path / "first")
    assert [label for label, _ in bench.runs] == ["mis"]
    assert [(entry["cell"], entry["pair"]) for entry in summary] == [("nand3_2", "A_rise_B_rise"),
                                                                    ("a22oi_4", "A1_fall_A2_fall")]

    for pair in pairs:
        train, test = (read_part(tmp_path / "first", pair, part) for part in ("train", "test"))
        assert (train["seed"], train["samples"], test["seed"], test["samples"]) == (7, 30, 7, 30)
        assert (train["part"], test["part"]) == ("train", "test")
        assert not [point for point in train["points"] if point["origin"] == "directed"]
        assert len([point for point in train["points"] if point["origin"] == "edge"]) == 80
        assert not [point for point in test["points"] if point["origin"] == "edge"]
        assert len([point for point in test["points"] if point["origin"] == "directed"]) == 16 * len(pair.arcs)
        hypercube_count = sum(point["origin"] == "hypercube" for point in train["points"] + test["points"])
        assert hypercube_count == 30
        train_keys = {point_key(point) for point in train["points"]}
        assert not train_keys & {point_key(point) for point in test["points"]}

    bench = Bench(stems(pairs))
    measure_mis(bench, pairs, 30, 7, tmp_path / "again")
    measure_mis(bench, pairs, 30, 8, tmp_path / "other")
    for pair in pairs:
        for part in ("train", "test"):
            first = pair_path(tmp_path / "first", pair, part).read_bytes()
            assert pair_path(tmp_path / "again", pair, part).read_bytes() == first
            assert pair_path(tmp_path / "other", pair, part).read_bytes() != first


def test_measure_points_cuts_decks_of_25_and_keeps_the_order(no_netlists):
    points = hypercube(A22OI_BOTH, 30, 3, LOADS)
    bench = Bench({"refine": A22OI_BOTH})
    rows = measure_points(bench, A22OI_BOTH, points, "refine")
    assert bench.runs == [("refine", ["refine_000", "refine_001"])]
    assert [record["index"] for record in rows] == list(range(30))


@pytest.mark.parametrize("name", [name for name in MEASURES if name != "coarse"])
def test_row_refuses_a_result_that_lacks_a_measure(name):
    result = measures(NAND_BOTH.arc, 30 * PS, 50 * PS, 30 * PS, 95 * PS)
    assert set(result) == set(MEASURES)
    del result[name]
    with pytest.raises(KeyError, match=name):
        row(Bench({}), NAND_BOTH, DECK, 0, point_of(a=0.5), result)


@pytest.mark.parametrize("values, message", [
    ({"a": 0.5, "sigma": 0.5}, "gives both of a and sigma"),
    ({}, "gives neither of a and sigma"),
    ({"a": 0.5, "state": "C=0"}, "side state C=0 is not one of its arcs"),
])
def test_deck_refuses_a_garbled_point(no_netlists, values, message):
    with pytest.raises(InputError, match=message):
        mis.mis_deck(Bench({}), NAND_BOTH, [point_of(**values)], "garbled", LOADS[1])


@pytest.mark.parametrize("change", ["fewer", "more"])
def test_run_jobs_refuses_a_deck_whose_results_do_not_match_its_points(no_netlists, change):
    points = hypercube(NAND_BOTH, 4, 3, LOADS)
    bench = Bench({"garbled": NAND_BOTH})
    answer = bench.run

    def run(decks, label):
        results = answer(decks, label)
        return [deck[:-1] if change == "fewer" else deck + deck[:1] for deck in results]

    bench.run = run
    with pytest.raises(DeckError):
        mis.run_jobs(bench, [mis.Job(NAND_BOTH, points, "garbled", LOADS[1])])
