import os
from pathlib import Path

import pytest

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder of the kits"
    return root


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench.open(jobs=4, netlists=ROOT / "build" / "extracted", build=tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def inverter():
    cell = load_catalogue()["inv_1"]
    return cell, cell.side_states("A")[0]
