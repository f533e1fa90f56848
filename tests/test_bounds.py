import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from jetty_effort import bounds
from jetty_effort.bench import InputError
from jetty_effort.bounds import extreme_skews, mis_entries, single_input_state, verdicts
from jetty_effort.cells import load_catalogue
from jetty_effort.fit import ModelError
from jetty_effort.kit import open_kit
from jetty_effort.liberty import write_library
from jetty_effort.mis import pairs_of
from jetty_effort.nldm import to_last
from jetty_effort.spice import DeckError
from patched import patched_copy, run_in
from test_liberty import measured, table
from test_measurements import measured as measured_build, run
from synthetic import crossings

CATALOGUE = load_catalogue()
NAND = CATALOGUE["nand2_8"]
THRESHOLDS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5, "output_threshold_pct_rise": 0.5,
              "output_threshold_pct_fall": 0.5, "slew_lower_threshold_pct_rise": 0.2,
              "slew_upper_threshold_pct_rise": 0.8, "slew_lower_threshold_pct_fall": 0.2,
              "slew_upper_threshold_pct_fall": 0.8}
HEADER = SimpleNamespace(time=1e-9, capacitance=1e-12, threshold=THRESHOLDS.__getitem__,
                         attributes={"slew_derate_from_library": 1.0})
NS = 1e-9
# case 43's measured delay in ps from A1's crossing, mux2i_1 A1 rising and S falling with A0 = 1 at 1.37 ns, 1.1 fF
# and 109 °C
SAWTOOTH = ((0.10, 180.1), (0.15, 240.2), (0.20, 294.6), (0.25, 338.3), (0.275, 221.2), (0.30, 164.3),
            (0.35, 132.2), (0.415, 112.7), (1.50, 71.9))
# moves the peak to a = 0.2756, 0.0006 past a point of the 401-point grid and 0.0256 past one of the 41-point grid
SAWTOOTH_SHIFT = 0.0256


class Model:
    """A stand-in half model: a 'both' arc 10 ps slower than its reference input less 5 ps per unit of g, an
    'either' arc 20 ps faster less 10 ps per unit of g; transitions 1.1 - 0.05 g and 0.9 + 0.05 g times the
    reference's, so that the greatest and the least over skew lie at opposite ends."""

    def predict(self, query):
        if (query.temperature < -40).any() or (query.temperature > 125).any():
            raise ModelError(f"temperature {query.temperature[0]:g} °C is outside the model's -40 to 125 °C")
        delay = np.where(query.either, query.d_sis - 20e-12 - 10e-12 * query.g,
                         query.d_sis + 10e-12 - 5e-12 * query.g)
        share = np.where(query.either, 0.9 + 0.05 * query.g, 1.1 - 0.05 * query.g)
        return {"delay": delay, "transition": share * query.t_sis}


class Sawtooth(Model):
    """The stand-in with case 43's measured delay, interpolated in g, as the excess of every 'both' half."""

    def predict(self, query):
        found = super().predict(query)
        skews, values = np.array(SAWTOOTH).T
        excess = np.interp(query.g, skews + SAWTOOTH_SHIFT, values) * 1e-12
        return {**found, "delay": np.where(query.either, found["delay"], query.d_sis + excess)}


class Interior(Model):
    """The stand-in with 'both' halves whose late excess is greatest at g = 0.7 and whose transition is greatest at
    g = 0.4 and least at g = 1.6. Their early excess adds g x slew, so at the centre its least stays at g = 0."""

    def predict(self, query):
        found = super().predict(query)
        g = query.g
        delay = query.d_sis + 10e-12 - 20e-12 * np.abs(g - 0.7)
        share = 1.0 + 0.1 * np.exp(-((g - 0.4) / 0.1) ** 2) - 0.1 * np.exp(-((g - 1.6) / 0.1) ** 2)
        return {"delay": np.where(query.either, found["delay"], delay),
                "transition": np.where(query.either, found["transition"], share * query.t_sis)}


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(bounds, "half_model", lambda out, pair, later: Model())


def own(pin, name):
    return np.array(measured(NAND)["pins"][pin]["states"][0]["tables"][name])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_time_to_the_last_threshold_of_a_single_pole_edge(edge):
    # from 50 % to 80 % of a single-pole edge is ln(2.5) / ln(4) = 0.661 of its 20 % to 80 % time
    tables = {f"cell_{name}": [[30.0, 40.0]] for name in ("rise", "fall")}
    tables.update({f"{name}_transition": [[50.0, 80.0]] for name in ("rise", "fall")})
    found = to_last(crossings(tables)[edge], edge, HEADER)
    assert found.tolist()[0] == pytest.approx([33.05, 52.88], abs=0.01)


@pytest.mark.parametrize("name", ["slew_upper_threshold_pct_rise", "output_threshold_pct_fall"])
def test_time_to_the_last_threshold_needs_thresholds_among_the_tenths(name):
    header = SimpleNamespace(**{**vars(HEADER), "threshold": {**THRESHOLDS, name: 0.75}.__getitem__})
    tables = {key: [[40.0]] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    edge = name.split("_")[-1]
    with pytest.raises(DeckError, match="0.75 of the supply is not among the recorded crossings"):
        to_last(crossings(tables)[edge], edge, header)


def test_single_input_state_holds_the_other_input_as_the_kind_puts_it():
    rising, falling = pairs_of(NAND)
    assert single_input_state(NAND, rising.arc, "A") == "B=1"
    assert single_input_state(NAND, falling.arc, "B") == "A=1"
    mux = {pair.name: pair for pair in pairs_of(CATALOGUE["mux2i_1"])}
    assert single_input_state(CATALOGUE["mux2i_1"], mux["A0_rise_S_fall"].arc, "A0") == "A1=0,S=0"
    assert single_input_state(CATALOGUE["mux2i_1"], mux["A0_rise_S_fall"].arc, "S") == "A0=1,A1=0"


def test_entries_of_nand2_8_against_a_hand_calculation(stand_in):
    found = mis_entries("fit", NAND, measured(NAND), 27.0, HEADER)
    a, b = found["A"]["B=1"], found["B"]["A=1"]

    # A and B rising, 'both': each later input's fall delay is 10 ps late at g = 0, where the excess is largest
    assert np.allclose(a["late"]["cell_fall"], own("A", "cell_fall") + 0.010)
    assert np.allclose(b["late"]["cell_fall"], own("B", "cell_fall") + 0.010)
    assert np.allclose(a["early"]["cell_fall"], own("A", "cell_fall"))
    assert np.allclose(b["early"]["cell_fall"], own("B", "cell_fall"))

    # A and B falling, 'either': each earlier input's rise delay is 40 ps early at g = 2, and late is untouched
    assert np.allclose(a["early"]["cell_rise"], own("A", "cell_rise") - 0.040)
    assert np.allclose(b["early"]["cell_rise"], own("B", "cell_rise") - 0.040)
    assert np.allclose(a["late"]["cell_rise"], own("A", "cell_rise"))
    assert np.allclose(b["late"]["cell_rise"], own("B", "cell_rise"))

    # transitions: a 'both' half scales L's, an 'either' half E's; late takes the greatest over skew, at g = 0 for
    # 'both', and early the least, at g = 2 for 'both' and g = 0 for 'either'
    assert np.allclose(a["late"]["fall_transition"], 1.1 * own("A", "fall_transition"))
    assert np.allclose(b["early"]["fall_transition"], np.minimum(own("B", "fall_transition"),
                                                                 1.0 * own("A", "fall_transition")))
    assert np.allclose(a["early"]["rise_transition"], 0.9 * own("A", "rise_transition"))

    # A later of 'either' keeps B's transition only at the skews where A's input crosses before the output, that is
    # where A's delay exceeds 20 ps + 10 ps x g + g x slew, and there the greatest lies at the largest such g
    slews = np.asarray(measured(NAND)["index_1"])[:, None]
    margins = [own("A", "cell_rise") - 0.020 - 0.010 * g - g * slews for g in bounds.SKEWS]
    clear = np.all(np.abs(margins) > 1e-6, axis=0)
    predicted = [np.where(margin > 0.0, (0.9 + 0.05 * g) * own("B", "rise_transition"), -np.inf)
                 for g, margin in zip(bounds.SKEWS, margins)]
    expected = np.maximum(own("A", "rise_transition"), np.max(predicted, axis=0))
    assert np.any(margins[0][clear] > 0.0) and not np.all(margins[0][clear] > 0.0)
    assert np.any(expected[clear] > 0.9 * own("B", "rise_transition")[clear] + 1e-9)
    assert np.allclose(np.asarray(a["late"]["rise_transition"])[clear], expected[clear])


def test_the_late_entry_reaches_a_sawtooth_peak_between_the_points_of_the_grid(monkeypatch):
    monkeypatch.setattr(bounds, "half_model", lambda out, pair, later: Sawtooth())
    skews, values = np.array(SAWTOOTH).T
    peak = np.max(np.interp(np.linspace(0.0, 2.0, 20001), skews + SAWTOOTH_SHIFT, values)) * 1e-3

    # A and B rising is the 'both' pair, so the sawtooth is each later input's late excess of its fall delay
    for pin, state in (("A", "B=1"), ("B", "A=1")):
        late = np.asarray(mis_entries("fit", NAND, measured(NAND), 27.0, HEADER)[pin][state]["late"]["cell_fall"])
        assert np.all(np.abs(late - own(pin, "cell_fall") - peak) < 0.001)

    # the first writer's 41-point grid reads 22.4 ps short, more than the bound of case 43's 338.3 ps
    monkeypatch.setattr(bounds, "SKEWS", np.linspace(0.0, 2.0, 41))
    late = np.asarray(mis_entries("fit", NAND, measured(NAND), 27.0, HEADER)["B"]["A=1"]["late"]["cell_fall"])
    assert np.all(peak - (late - own("B", "cell_fall")) > 0.020)


def test_extreme_skews_are_the_writers_own_with_their_neighbours(monkeypatch):
    monkeypatch.setattr(bounds, "half_model", lambda out, pair, later: Interior())
    skews = bounds.SKEWS
    found = extreme_skews("fit", NAND, measured(NAND), 27.0, HEADER, [(0, 0), (6, 6)])
    for late_pin in "AB":
        assert found["A_rise_B_rise", "none", late_pin, (6, 6)] == {
            "late": [skews[index] for index in (79, 80, 81, 139, 140, 141)],
            "early": [skews[index] for index in (0, 1, 319, 320, 321)]}
    assert ("A_fall_B_fall", "none", "B", (0, 0)) in found

    # the writer's entry comes from the same extreme: 10 ps of late excess at g = 0.7
    late = mis_entries("fit", NAND, measured(NAND), 27.0, HEADER)["B"]["A=1"]["late"]["cell_fall"]
    assert late[6][6] == pytest.approx(own("B", "cell_fall")[6][6] + 0.010)


def test_a_negative_late_excess_adds_nothing_to_late(monkeypatch):
    class Early(Model):
        def predict(self, query):
            return {**super().predict(query), "delay": query.d_sis - 30e-12}

    monkeypatch.setattr(bounds, "half_model", lambda out, pair, later: Early())
    found = mis_entries("fit", NAND, measured(NAND), 27.0, HEADER)
    for pin, state in (("A", "B=1"), ("B", "A=1")):
        for name in ("cell_rise", "cell_fall"):
            assert np.allclose(found[pin][state]["late"][name], own(pin, name))
            assert np.allclose(found[pin][state]["early"][name], own(pin, name) - 0.030)


def test_a_missing_half_model_names_the_arc(tmp_path):
    with pytest.raises(InputError, match="nand2_8 A_rise_B_rise, A later: .* is missing"):
        mis_entries(tmp_path, NAND, measured(NAND), 27.0, HEADER)


def test_a_temperature_outside_the_model_fails(stand_in):
    with pytest.raises(InputError, match="at 300.15 °C: temperature 300.15 °C is outside the model's"):
        mis_entries("fit", NAND, measured(NAND), 300.15, HEADER)


def entry(cell, pair, pin, passed):
    return {"cell": cell, "pair": pair, "late_pin": pin, "passed": passed}


def test_verdicts_take_cells_whose_every_pair_passed():
    rising, falling = (pair.name for pair in pairs_of(NAND))
    report = {"halves": [entry("nand2_8", rising, "B", True), entry("nand2_8", rising, "A", True),
                         entry("nand2_8", falling, "B", True), entry("nand2_8", falling, "A", False),
                         entry("nand3_2", "A_rise_B_rise", "B", True), entry("nand3_2", "A_rise_B_rise", "A", True)]}
    found = {verdict.cell: verdict for verdict in verdicts(report, [CATALOGUE[name] for name in
                                                                     ("inv_1", "nand2_8", "nand3_2")])}
    assert found["inv_1"].written
    assert not found["nand2_8"].written and "A_fall_B_fall with A later missed" in found["nand2_8"].reason
    assert not found["nand3_2"].written and found["nand3_2"].reason == "the pair A_fall_B_fall has no model"

    report["halves"][3]["passed"] = True
    assert [verdict.written for verdict in verdicts(report, [NAND])] == [True]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_groups_take_the_fastest_state_early_and_the_slowest_late(tmp_path, order):
    cell = CATALOGUE["a22oi_4"]
    data = measured(cell)
    states = data["pins"]["A1"]["states"]
    for number, state in zip(order, states[:2]):
        state["tables"] = {name: table(number) for name in state["tables"]}
    states[2]["tables"] = {name: table(0.5) for name in states[2]["tables"]}
    cells = {CATALOGUE[short].name: measured(CATALOGUE[short]) for short in ("inv_1", "buf_1")}
    cells[cell.name] = data
    found = {}
    for kind in ("early", "late"):
        text = write_library(tmp_path / f"{kind}.lib", open_kit(), CATALOGUE, cells, 27.0, kind=kind).read_text()
        block = text[text.index('related_pin : "A1"'):]
        values = re.search(r"cell_rise \(\w+\) \{.*?values\(\"([^\"]+)\"", block, flags=re.S).group(1)
        found[kind] = float(values.split(",")[0])
    assert found == {"early": pytest.approx(0.0), "late": pytest.approx(1.0)}


def passing_report(build, cells):
    path = build / "fit" / "report.json"
    path.parent.mkdir(parents=True)
    halves = [entry(cell.short, pair.name, getattr(pair.arc, later), True)
              for cell in cells for pair in pairs_of(cell) for later in ("first", "second")]
    path.write_text(json.dumps({"halves": [{**half, "worst": {}} for half in halves]}))


def test_write_gives_early_and_late_libraries_in_order(tmp_path, capsys, measured_build, stand_in):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    passing_report(build, [NAND])
    status, output, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 0, error
    assert "left nand3_2 out of the early and late libraries: the pair A_rise_B_rise has no model" in output
    early, late = out / "jetty_hd__tt_027C_1v80_early.lib", out / "jetty_hd__tt_027C_1v80_late.lib"
    assert f"wrote {early} and {late}: inv_1, buf_1, nand2_8 at 27 °C" in output
    assert "nand3_2" not in early.read_text() and "nand2_8" in late.read_text()
    cases = [line for line in output.splitlines() if line.startswith("measured case ")]
    assert sum(line.startswith("measured case nand2_8 A_rise_B_rise (none) row ") for line in cases) == 6
    assert "measured case mux2i_1 A0_fall_S_rise (A1=0) row 22: not held, because mux2i_1 is not in the early " \
           "and late libraries" in cases


def test_write_fails_naming_the_arc_whose_model_is_missing(tmp_path, capsys, measured_build):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    passing_report(build, [NAND])
    status, _, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 1
    assert "nand2_8 A_rise_B_rise, A later:" in error and "A_rise_B_rise.A_later.json is missing" in error
    assert not (out / "jetty_hd__tt_027C_1v80_early.lib").exists()


def test_kelvin_patch_applies_and_the_temperature_guard_fails_write(tmp_path):
    script = ("from jetty_effort import bounds, fit\n"
              "from test_liberty import measured\n"
              "from test_bounds import HEADER, NAND\n"
              "space = {'states': ['none'], 'pin_capacitance': 1e-15, 'ramp_per_slew': 1.25, "
              "'temperatures': [-40.0, 125.0]}\n"
              "bounds.half_model = lambda out, pair, later: fit.HalfModel({'space': space, 'figures': {}}, {})\n"
              "bounds.mis_entries('fit', NAND, measured(NAND), 27.0, HEADER)\n")
    found = run_in(patched_copy(tmp_path, "kelvin"), script)
    assert found.returncode == 1
    assert "temperature 300.15 °C is outside the model's -40 to 125 °C" in found.stderr


def test_write_gives_no_early_or_late_library_that_abc_could_not_map(tmp_path, capsys, measured_build):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    passing_report(build, [CATALOGUE["nand3_2"]])
    early = out / "jetty_hd__tt_027C_1v80_early.lib"
    early.parent.mkdir()
    early.write_text("an earlier early library")
    status, output, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 0, error
    assert "left nand2_8 out of the early and late libraries: the pair A_rise_B_rise has no model" in output
    assert ("wrote no early or late library at 27 °C: no two-input NAND or NOR is among its cells (inv_1, buf_1, "
            f"nand3_2), so abc could not map with it; removed the earlier {early}") in output
    assert not early.exists()


def test_write_without_a_fit_removes_earlier_early_and_late_libraries(tmp_path, capsys, measured_build):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2", "--samples", "0", "--build", str(build))[0] == 0
    late = out / "jetty_hd__tt_027C_1v80_late.lib"
    late.parent.mkdir()
    late.write_text("an earlier late library")
    status, output, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 0, error
    assert f"wrote no early or late library: {build / 'fit' / 'report.json'} is missing" in output
    assert f"removed the earlier {late}, which no fit stands behind" in output
    assert not late.exists()


def test_swapped_patch_applies_and_the_order_check_catches_it_on_a_mux2i_1_arc(tmp_path):
    script = ("from types import SimpleNamespace\n"
              "from jetty_effort import bounds, cli\n"
              "from test_bounds import CATALOGUE, Model, passing_report\n"
              "from test_measurements import stand_in_measure\n"
              "patch = SimpleNamespace(setattr=setattr)\n"
              "stand_in_measure(patch)\n"
              "bounds.half_model = lambda out, pair, later: Model()\n"
              "build = __import__('pathlib').Path('build')\n"
              "assert cli.main(['measure', '--cells', 'mux2i_1', '--samples', '0']) == 0\n"
              "passing_report(build, [CATALOGUE['mux2i_1'], CATALOGUE['nand2_8']])\n"
              "raise SystemExit(cli.main(['write', '--liberty', 'out']))\n")
    clean = run_in(patched_copy(tmp_path / "clean"), script)
    assert clean.returncode == 0, clean.stderr
    found = run_in(patched_copy(tmp_path / "patched", "early_late_swapped"), script)
    assert found.returncode == 1, found.stdout + found.stderr
    assert "library order: sky130_fd_sc_hd__mux2i_1 " in found.stderr and "lies above base" in found.stderr
