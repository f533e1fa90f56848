import re
from pathlib import Path

import pytest

from jetty_effort import cli
from jetty_effort.bench import Bench
from jetty_effort.kit import KitError, model_section, open_kit, read_header


def table_values(liberty, cell):
    text = Path(liberty).read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.index("\n    cell (", start + 1)
    numbers = set()
    for block in re.findall(r"values\(([^;]*)\);", text[start:end], flags=re.S):
        numbers.update(float(value) for value in re.findall(r"-?[0-9.]+(?:e-?[0-9]+)?", block))
    return numbers


def test_header_units_and_thresholds():
    header = open_kit().header()
    assert header.time == pytest.approx(1e-9)
    assert header.capacitance == pytest.approx(1e-12)
    assert header.leakage == pytest.approx(1e-9)
    assert header.threshold("input_threshold_pct_rise") == 0.5
    assert header.threshold("output_threshold_pct_fall") == 0.5
    assert header.threshold("slew_lower_threshold_pct_rise") == 0.2
    assert header.threshold("slew_upper_threshold_pct_fall") == 0.8
    assert header.attributes["slew_derate_from_library"] == 1.0


def test_grid_and_area_of_inv_1():
    kit = open_kit()
    grid = kit.grid("sky130_fd_sc_hd__inv_1")
    assert len(grid.index_1) == 7 and len(grid.index_2) == 7
    assert grid.index_1[0] == pytest.approx(0.01) and grid.index_1[-1] == pytest.approx(1.5)
    assert kit.area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)


def test_reader_exposes_no_table_value():
    kit = open_kit()
    exposed = [value for value in kit.header().attributes.values() if isinstance(value, float)]
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2"):
        grid = kit.grid(cell)
        exposed += grid.index_1 + grid.index_2
        tables = table_values(kit.liberty, cell)
        assert len(tables) > 100
        assert not tables & set(exposed)


def test_unknown_kit_is_refused(capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        open_kit("nokit")
    assert cli.main(["calibrate", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_kit_folder_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is missing"):
        open_kit()
    assert cli.main(["calibrate", "--build", str(tmp_path / "build")]) == 1
    assert "is missing" in capsys.readouterr().err


def copied_kit(tmp_path, header_edit):
    kit = open_kit()
    root = tmp_path / "sky130A"
    for path in (kit.lef, kit.models):
        target = root / path.relative_to(kit.root)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("")
    liberty = root / kit.liberty.relative_to(kit.root)
    liberty.parent.mkdir(parents=True, exist_ok=True)
    with open(kit.liberty) as source, open(liberty, "w") as target:
        for index, line in enumerate(source):
            if index > 400:
                break
            target.write(line)
    liberty.write_text(header_edit(liberty.read_text()))
    return liberty


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("time_unit", "tiem_unit", 1), "time_unit is missing"),
    (lambda text: text.replace('"1ns"', '"1 fortnight"', 1), "unreadable unit"),
    (lambda text: text.replace("slew_derate_from_library : 1.0", "slew_derate_from_library : one", 1), "not a float"),
    (lambda text: text[:text.index("    cell (")], "no cell group"),
])
def test_garbled_header_is_refused(tmp_path, monkeypatch, capsys, edit, message):
    liberty = copied_kit(tmp_path, edit)
    with pytest.raises(KitError, match=message):
        read_header(liberty)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["calibrate", "--build", str(tmp_path / "build")]) == 1
    assert message in capsys.readouterr().err


def test_copied_kit_reads_like_the_kit(tmp_path):
    liberty = copied_kit(tmp_path, lambda text: text)
    assert read_header(liberty).attributes == open_kit().header().attributes


def kit_with_models(tmp_path, monkeypatch, text):
    copied_kit(tmp_path, lambda header: header)
    kit = open_kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A" / kit.models.relative_to(kit.root)).write_text(text)
    return open_kit()


def test_model_section_keeps_the_section_alone_with_absolute_paths(tmp_path, monkeypatch):
    kit = kit_with_models(tmp_path, monkeypatch, ".lib ff\n.include ff.spice\n.endl ff\n"
                                                 ".LIB tt\n.param corner_factor=1\n.include 'continuous/fet.spice'\n"
                                                 ".lib other.lib.spice nested\n.ENDL tt\n")
    folder = kit.models.parent
    assert model_section(kit).splitlines()[1:] == [
        ".lib tt", ".param corner_factor=1", f'.include "{folder / "continuous" / "fet.spice"}"',
        f'.lib "{folder / "other.lib.spice"}" nested', ".endl tt"]


@pytest.mark.parametrize("text", [".lib ff\n.include ff.spice\n.endl ff\n", ".lib tt\n.include tt.spice\n"],
                         ids=["no tt section", "no .endl"])
def test_a_library_without_a_whole_tt_section_is_refused(tmp_path, monkeypatch, capsys, text):
    kit = kit_with_models(tmp_path, monkeypatch, text)
    with pytest.raises(KitError, match="has no section tt ended by .endl"):
        model_section(kit)
    assert cli.main(["calibrate", "--build", str(tmp_path / "build")]) == 1
    assert "has no section tt ended by .endl" in capsys.readouterr().err


def test_a_relative_build_gives_an_absolute_model_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bench = Bench.open(jobs=1, build="build")
    assert bench.models == tmp_path / "build" / "models" / "sky130A_tt.lib.spice"
    assert bench.models.read_text().startswith("* section tt of ")
