import json
import shlex
import shutil

import pytest

from jetty_effort import cli, fit
from jetty_effort.bench import Bench
from jetty_effort.effort import read_calibration
from jetty_effort.mis import pair_path
from synthetic import fanout_report
from test_fit import quick_search, sampled, space_of
from test_measurements import cells_in, manifest, measured, run
from test_mis import A22OI_EITHER, NAND_BOTH, NAND_EITHER

PAIRS = [NAND_BOTH, NAND_EITHER, A22OI_EITHER]
LIBRARY = "jetty_hd__tt_027C_1v80_base.lib"


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def summary_entry(pair, seed=7):
    return {"cell": pair.cell.short, "pair": pair.name, "kind": "both", "opposite_edges": False, "side_states": 1,
            "train": 48, "test": 12, "late_excess": 1e-12, "late_reference": 50e-12, "early_excess": -1e-12,
            "early_reference": 50e-12, "seed": seed, "samples": 60, "temperatures": [-40.0, 125.0]}


def quicken(patch):
    quick_search(patch)
    patch.setattr(cli, "space_of", lambda pair, manifest, bench: space_of(pair))


@pytest.fixture(scope="module")
def fitted_once(tmp_path_factory):
    """A build whose measure folder holds nand3_2 A/B on both edges and a22oi_4 A1/A2 falling, fitted without
    refinement; the sample and its space come from the MIS tests' stand-in bench, not from ngspice."""
    build = tmp_path_factory.mktemp("fitted") / "build"
    root = build / "measure"
    root.mkdir(parents=True)
    (root / "manifest.json").write_text(json.dumps({"kit": "sky130A", "corner": "tt",
                                                    "cells": {"nand3_2": [27.0], "a22oi_4": [27.0]}}))
    with pytest.MonkeyPatch.context() as patch:
        quicken(patch)
        sampled(root, PAIRS)
        (root / "mis" / "summary.json").write_text(json.dumps({"pairs": [summary_entry(pair) for pair in PAIRS]}))
        assert cli.main(["fit", "--refine", "0", "--jobs", "1", "--build", str(build)]) == 0
    return build


@pytest.fixture
def fitted(fitted_once, tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    shutil.copytree(fitted_once, build)
    quicken(monkeypatch)
    capsys.readouterr()
    return build


def halves_in(report):
    return sorted((entry["cell"], entry["pair"], entry["late_pin"]) for entry in report["halves"])


def test_write_refuses_one_folder_for_library_and_sample(tmp_path, capsys, measured):
    build, out = tmp_path / "build", tmp_path / "out"
    assert run(capsys, "measure", "--cells", "nand3_2,nor4_1", "--temps", "27", "--build", str(build))[0] == 0
    out.mkdir()
    (out / LIBRARY).write_text("the eight-cell library")
    for sample in (out, tmp_path / "." / "out"):
        status, output, error = run(capsys, "write", "--liberty", str(out), "--sample", str(sample),
                                    "--build", str(build))
        assert status == 1 and output == ""
        assert "is the --liberty folder" in error and "give the sample a folder of its own" in error
        assert (out / LIBRARY).read_text() == "the eight-cell library"


def test_calibration_temperatures_merge(tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setattr(cli, "characterise", lambda bench, cell, state, temperatures, tag:
                        {temperature: fanout_report() for temperature in temperatures})
    assert run(capsys, "calibrate", "--temps", "-40,27,125", "--jobs", "1", "--build", str(build))[0] == 0
    status, output, _ = run(capsys, "calibrate", "--temps", "50", "--jobs", "1", "--build", str(build))
    assert status == 0
    assert "keeping tau at -40, 27, 100, 125 °C from before" in output

    path = build / "calibrate" / "tt.json"
    assert list(json.loads(path.read_text())["temperatures"]) == ["-40", "27", "50", "100", "125"]
    assert set(read_calibration(path, "sky130A", "tt", [27.0, 50.0])) == {27.0, 50.0}


def test_calibrate_refuses_a_garbled_earlier_file_before_any_run(tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    path = build / "calibrate" / "tt.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"kit": "sky130A", "corner": "tt", "temperatures": {"warm": {}}}')
    monkeypatch.setattr(cli, "characterise", lambda *arguments: pytest.fail("calibrate ran"))
    status, output, error = run(capsys, "calibrate", "--temps", "27", "--build", str(build))
    assert status == 1 and output == ""
    assert f"{path}: temperatures names 'warm', which is not a temperature" in error


def test_mis_summary_merges_pairs(tmp_path, capsys, measured, monkeypatch):
    build = tmp_path / "build"
    calls = []

    def measure_mis(bench, pairs, samples, seed, root, library_temperatures, temperatures):
        calls.append(seed)
        return [summary_entry(pair, seed) for pair in pairs]

    monkeypatch.setattr(cli, "measure_mis", measure_mis)
    assert run(capsys, "measure", "--cells", "nand3_2", "--seed", "7", "--build", str(build))[0] == 0
    path = build / "measure" / "mis" / "summary.json"
    before = json.loads(path.read_text())["pairs"]
    assert len(before) > 1

    status, output, _ = run(capsys, "measure", "--cells", "nand3_2", "--pairs", "nand3_2:A:B", "--seed", "8",
                            "--build", str(build))
    assert status == 0
    after = json.loads(path.read_text())["pairs"]
    assert [(entry["cell"], entry["pair"]) for entry in after] == [(entry["cell"], entry["pair"]) for entry in before]
    changed = [entry["pair"] for entry in after if entry["seed"] == 8]
    assert changed == [pair.name for pair in cli.parse_pairs("nand3_2:A:B", [NAND_BOTH.cell])]
    assert f"keeps the {len(before) - len(changed)} pairs sampled before" in output


def test_fit_refuses_a_missing_test_file_before_any_model_is_saved(fitted, capsys):
    before = snapshot(fitted / "fit")
    test = pair_path(fitted / "measure", A22OI_EITHER, "test")
    test.unlink()
    status, _, error = run(capsys, "fit", "--refine", "0", "--jobs", "1", "--build", str(fitted))
    assert status == 1
    assert f"{test} is missing" in error
    assert snapshot(fitted / "fit") == before
    assert not (fitted / "fit.partial").exists()


def test_fit_keeps_the_old_models_when_judging_fails(fitted, capsys, monkeypatch):
    before = snapshot(fitted / "fit")

    def judged_halves(out, root, pairs, jobs=1):
        raise cli.InputError("judging stopped")

    monkeypatch.setattr(cli, "judged_halves", judged_halves)
    status, _, error = run(capsys, "fit", "--refine", "0", "--jobs", "1", "--seed", "9", "--build", str(fitted))
    assert status == 1 and "judging stopped" in error
    assert snapshot(fitted / "fit") == before


def test_fit_of_some_pairs_keeps_the_others_in_the_report_and_the_pending_check(fitted, capsys, monkeypatch):
    report = json.loads((fitted / "fit" / "report.json").read_text())
    assert len(report["halves"]) == 6

    # a bound of 1 fs makes every half miss, so both cells need a pending row
    monkeypatch.setattr(fit, "bound", lambda simulated: 1e-15)
    pending = fitted / "pending"
    pending.write_text("jetty-effort:fit:nand3_2   misses\n")
    status, output, error = run(capsys, "fit", "--refine", "0", "--jobs", "1", "--pairs", "nand3_2:A:B",
                                "--pending", str(pending), "--build", str(fitted))
    assert status == 1
    assert "has no row jetty-effort:fit:CELL for a22oi_4" in error
    assert "keeping the saved models of 1 pairs, which are judged again: a22oi_4" in output
    merged = json.loads((fitted / "fit" / "report.json").read_text())
    assert halves_in(merged) == halves_in(report)
    assert any(not entry["passed"] for entry in merged["halves"] if entry["cell"] == "a22oi_4")


def test_fit_and_judge_name_the_pairs_they_skip(fitted, capsys):
    path = fitted / "measure" / "mis" / "summary.json"
    path.write_text(json.dumps({"pairs": [summary_entry(NAND_BOTH), summary_entry(NAND_EITHER)]}))
    status, output, _ = run(capsys, "fit", "--judge", "--jobs", "1", "--build", str(fitted))
    assert status == 0
    train = pair_path(fitted / "measure", A22OI_EITHER, "train")
    assert "skipping 1 training files that the MIS summary does not hold" in output and str(train) in output

    path.write_text(json.dumps({"pairs": [summary_entry(pair) for pair in PAIRS]}))
    _, output, _ = run(capsys, "fit", "--judge", "--pairs", "nand3_2:A:B", "--jobs", "1", "--build", str(fitted))
    assert f"judging 2 pairs: nand3_2 {NAND_BOTH.name}, nand3_2 {NAND_EITHER.name}" in output
    assert f"skipping 1 pairs of the MIS sample that --pairs does not name: a22oi_4 {A22OI_EITHER.name}" in output


def test_judge_gives_the_same_report_with_two_jobs(fitted, capsys):
    found = []
    for jobs in ("1", "2"):
        status, output, _ = run(capsys, "fit", "--judge", "--jobs", jobs, "--build", str(fitted))
        assert status == 0
        found.append([line for line in output.splitlines()[1:] if not line.startswith("stage ")])
    assert found[0] == found[1]


def measured_then_listed_anew(tmp_path, capsys):
    build = tmp_path / "build"
    assert run(capsys, "measure", "--cells", "nand3_2,nor4_1", "--temps", "27,100", "--samples", "0",
               "--build", str(build))[0] == 0
    assert run(capsys, "measure", "--cells", "a22oi_4", "--temps", "27", "--samples", "0",
               "--build", str(build))[0] == 0
    everything = set(manifest(build)["cells"])
    (build / "measure" / "manifest.json").unlink()
    assert run(capsys, "measure", "--cells", "nand3_2", "--temps", "27", "--samples", "0",
               "--build", str(build))[0] == 0
    return build, everything


def advised_commands(error):
    return [shlex.split(command)[1:] for command in error.split("`")[1::2]]


def test_write_names_measurements_that_the_manifest_lacks_and_the_advice_restores_them(tmp_path, capsys,
                                                                                      measured):
    build, everything = measured_then_listed_anew(tmp_path, capsys)
    out = tmp_path / "out"
    status, _, error = run(capsys, "write", "--liberty", str(out), "--build", str(build))
    assert status == 1
    assert str(build / "measure" / "nor4_1" / "100C.json") in error
    assert str(build / "measure" / "a22oi_4" / "027C.json") in error
    assert not out.exists()

    commands = advised_commands(error)
    assert commands
    for command in commands:
        assert command[0] == "measure"
        assert run(capsys, *command)[0] == 0
    assert set(manifest(build)["cells"]) == everything
    assert run(capsys, "write", "--liberty", str(out), "--build", str(build))[0] == 0
    assert {"nand3_2", "nor4_1", "a22oi_4"} <= set(cells_in(out / LIBRARY))


def test_a_garbled_manifest_names_the_commands_that_list_every_cell_again(tmp_path, capsys,
                                                                           measured):
    build, everything = measured_then_listed_anew(tmp_path, capsys)
    path = build / "measure" / "manifest.json"
    path.write_text("{")
    status, _, error = run(capsys, "write", "--liberty", str(tmp_path / "out"), "--build", str(build))
    assert status == 1 and f"{path} is not valid JSON" in error

    path.unlink()
    for command in advised_commands(error):
        assert run(capsys, *command)[0] == 0
    assert set(manifest(build)["cells"]) == everything


def test_netlists_default_to_the_build_folder(tmp_path, capsys, monkeypatch):
    opened = []

    def open_bench(kit, corner, netlists, jobs, build):
        opened.append(netlists)
        raise cli.InputError("stop here")

    monkeypatch.setattr(Bench, "open", open_bench)
    build = tmp_path / "elsewhere"
    assert run(capsys, "calibrate", "--temps", "27", "--build", str(build))[0] == 1
    assert run(capsys, "calibrate", "--temps", "27", "--build", str(build), "--netlists", "nets")[0] == 1
    assert [str(path) for path in opened] == [str(build / "extracted"), "nets"]
