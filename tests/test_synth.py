import json

import pytest

from jetty_effort.cells import load_catalogue
from jetty_effort.kit import open_kit
from jetty_effort.liberty import LibertyError, write_library
from jetty_effort.synth import MappingError, check_mapping, check_reading, mapped_cells
from test_liberty import measured


def library(path, names):
    catalogue = load_catalogue()
    cells = {catalogue[name].name: measured(catalogue[name]) for name in names}
    return write_library(path, open_kit(), catalogue, cells, 27.0)


def test_library_without_two_input_nand_or_nor_is_refused(tmp_path):
    path = library(tmp_path / "lib.lib", ["inv_1", "buf_1", "nand3_2"])
    with pytest.raises(MappingError, match="ABC failed") as caught:
        check_mapping(path, tmp_path / "work")
    assert str(path) in str(caught.value)
    assert isinstance(caught.value, LibertyError)


def test_library_with_nand2_8_maps(tmp_path):
    names = ["inv_1", "buf_1", "nand3_2", "nand2_8"]
    counts = check_mapping(library(tmp_path / "lib.lib", names), tmp_path / "work")
    assert counts
    assert set(counts) <= {f"sky130_fd_sc_hd__{name}" for name in names}
    assert all(count > 0 for count in counts.values())


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        check_mapping(tmp_path / "nosuch.lib", tmp_path / "work")


@pytest.mark.parametrize("kept", [0.5, 0.0])
def test_garbled_library_is_refused(tmp_path, kept):
    path = library(tmp_path / "lib.lib", ["inv_1", "buf_1", "nand3_2", "nand2_8"])
    text = path.read_text()
    path.write_text(text[:int(len(text) * kept)])
    with pytest.raises(MappingError, match="ERROR"):
        check_mapping(path, tmp_path / "work")


def test_missing_yosys_is_refused(tmp_path, monkeypatch):
    path = library(tmp_path / "lib.lib", ["inv_1", "buf_1", "nand3_2", "nand2_8"])
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        check_mapping(path, tmp_path / "work")


def netlist(path, top_cells, top=True):
    modules = {"sky130_fd_sc_hd__inv_1": {"attributes": {"blackbox": "1"}, "cells": {}},
               "comparator": {"attributes": {"top": "1"} if top else {},
                              "cells": {f"g{index}": {"type": kind} for index, kind in enumerate(top_cells)}}}
    path.write_text(json.dumps({"modules": modules}))
    return path


def test_mapped_cells_are_counted(tmp_path):
    path = netlist(tmp_path / "net.json", ["sky130_fd_sc_hd__inv_1"] * 2)
    assert mapped_cells(path, "lib.lib") == {"sky130_fd_sc_hd__inv_1": 2}


@pytest.mark.parametrize("cells, top, message", [
    (["sky130_fd_sc_hd__inv_1", "$_AND_"], True, r"internal cells \$_AND_"),
    (["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"], True, "nor2_1, which the library lacks"),
    ([], True, "holds no cell"),
    (["sky130_fd_sc_hd__inv_1"], False, "0 top modules"),
])
def test_bad_mapped_netlist_is_refused(tmp_path, cells, top, message):
    path = netlist(tmp_path / "net.json", cells, top)
    with pytest.raises(MappingError, match=message):
        mapped_cells(path, "lib.lib")


@pytest.mark.parametrize("text", [None, "{\"modules\": ", "{}"])
def test_missing_or_garbled_netlist_is_refused(tmp_path, text):
    path = tmp_path / "net.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MappingError, match="cannot be read"):
        mapped_cells(path, "lib.lib")


def trio(tmp_path):
    catalogue = load_catalogue()
    cells = {catalogue[name].name: measured(catalogue[name]) for name in ("inv_1", "buf_1", "nand2_8")}
    return [write_library(tmp_path / f"{kind}.lib", open_kit(), catalogue, cells, 27.0, kind=kind)
            for kind in ("base", "early", "late")]


def test_opensta_reads_early_and_late_beside_the_base(tmp_path):
    check_reading(*trio(tmp_path), tmp_path / "work")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "Q";', 1), "Warning"),
    (lambda text: text[:3000], "Error"),
])
def test_a_library_that_opensta_warns_about_fails_with_its_lines(tmp_path, change, message):
    base, early, late = trio(tmp_path)
    late.write_text(change(late.read_text()))
    with pytest.raises(MappingError, match=f"OpenSTA does not read them cleanly(.|\\n)*{message}"):
        check_reading(base, early, late, tmp_path / "work")


def test_a_missing_early_library_fails_with_its_name(tmp_path):
    base, early, late = trio(tmp_path)
    early.unlink()
    with pytest.raises(MappingError, match=f"{early}: the library is missing"):
        check_reading(base, early, late, tmp_path / "work")
