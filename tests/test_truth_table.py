import pytest

from jetty_effort.cells import load_catalogue
from jetty_effort.netlists import NetlistError
from jetty_effort.nldm import leakage, states_deck

pytestmark = pytest.mark.ngspice


def test_every_function_matches_its_dc_truth_table(bench):
    cells = list(load_catalogue().values())
    assert len(cells) == 8
    decks = [states_deck(bench, cell, 27.0, f"truth_{cell.short}") for cell in cells]
    for cell, results in zip(cells, bench.run(decks, "truth tables")):
        for row in leakage(bench, cell, results):
            expected = cell.function(row["state"])
            level = row["output"]
            assert (level > 0.9) if expected else (level < 0.1), (cell.short, row["state"], level)


def test_missing_netlist_fails(bench, tmp_path):
    bench.netlists, folder = tmp_path, bench.netlists
    try:
        with pytest.raises(NetlistError, match="signoff extract"):
            states_deck(bench, load_catalogue()["nand3_2"], 27.0, "missing")
    finally:
        bench.netlists = folder
