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


@pytest.fixture(scope="session")
def jobs():
    """ngspice runs at once, from JOBS as `make check` passes it, or every core."""
    text = os.environ.get("JOBS")
    if text is None:
        return os.cpu_count()
    assert text.isdigit() and int(text) > 0, f"JOBS={text!r} is not a positive count of ngspice runs"
    return int(text)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, jobs):
    return Bench.open(jobs=jobs, netlists=ROOT / "build" / "extracted", build=tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def inverter():
    cell = load_catalogue()["inv_1"]
    return cell, cell.side_states("A")[0]
