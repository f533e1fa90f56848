import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from jetty_effort.bench import temperature_tag
from jetty_effort.cells import load_catalogue
from jetty_effort.liberty import library_name
from jetty_effort.mis import parse_pairs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CATALOGUE = load_catalogue()


def kit_median(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_median.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_kit_median_by_cell_and_table_against_a_hand_calculation():
    # errors 10 %, 20 % and 1.25 %, so the median of all three is 10 % and inv_1's is 15 %
    result = kit_median(CASES / "reference_three_entries.csv")
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0] if not line.startswith("  all") else "all": line.split()[-2:]
            for line in result.stdout.splitlines()[1:]}
    assert rows["all"] == ["3", "10.00"]
    assert rows["inv_1"] == ["2", "15.00"]
    assert rows["nand3_2"] == ["1", "1.25"]
    assert rows["cell_rise"] == ["2", "5.62"]


@pytest.mark.parametrize("text", ["", "cell,arc,timing_type,table,index,own_ps,kit_ps\n",
                                  "cell,table,own_ps\nsky130_fd_sc_hd__inv_1,cell_rise,abc\n"])
def test_kit_median_fails_on_an_empty_or_garbled_file(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    assert kit_median(path).returncode != 0


def test_kit_median_fails_on_a_missing_file(tmp_path):
    assert kit_median(tmp_path / "missing.csv").returncode != 0


def test_test_errors_fails_on_a_build_without_test_files(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "test_errors.py"), "nand2_8", "--build",
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "A_rise_B_rise.test.json is missing" in result.stderr


@pytest.mark.parametrize("name", ["jetty", "ci", "extraction"])
def test_signoff_configurations_list_every_cell(name):
    # signoff extract gives a cell outside [library] the default parasitics, whatever -D parasitics says
    configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    assert configuration["library"]["cells"] == [cell.name for cell in CATALOGUE.values()]
    assert configuration["library"]["parasitics"] == "$parasitics"


@pytest.mark.parametrize("name, temperatures", [("jetty", (-40, 27, 100, 125)), ("ci", (27,)),
                                                ("extraction", (27, 100))])
def test_signoff_corners_name_the_libraries_that_write_writes(name, temperatures):
    configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    corners = configuration["corner"]
    assert [corner["temp"] for corner in corners] == list(temperatures)
    for corner in corners:
        assert corner["name"] == f"tt_{temperature_tag(corner['temp'])}_1v80"
        assert corner["lib"] == [f"$lib/{library_name('tt', corner['temp'], 1.8)}.lib"]


def test_ci_samples_the_twelve_pairs_of_its_faults():
    # the swapped-library fault is caught on mux2i_1, abc needs nand2_8, and the lead-flip fault is a22oi_4's
    words = re.search(r"make library .*PAIRS=(\S+)", (ROOT / ".ci" / "run").read_text()).group(1)
    pairs = parse_pairs(words, list(CATALOGUE.values()))
    named = Counter(pair.cell.short for pair in pairs)
    assert named == {"mux2i_1": 8, "nand2_8": 2, "a22oi_4": 2}
    assert {pair.name for pair in pairs if pair.cell.short == "a22oi_4"} == {"A1_rise_A2_rise", "A1_fall_A2_fall"}
