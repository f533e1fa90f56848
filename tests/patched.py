import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def patched_copy(folder, name=None):
    """A copy of the package, its scripts for Yosys and OpenSTA and its cases in folder, with
    tests/faults/NAME.patch applied where a name is given; the patch must say what it is."""
    for part in ("jetty_effort", "synth", "tests/cases"):
        shutil.copytree(ROOT / part, folder / part)
    shutil.copy(ROOT / "cells.toml", folder)
    if name:
        patch = ROOT / "tests" / "faults" / f"{name}.patch"
        assert patch.read_text().startswith("Deliberate test bug")
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder


def run_in(folder, script):
    """A Python script run against the copy in folder, with the tests' modules importable."""
    return subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": f"{folder}{os.pathsep}{ROOT / 'tests'}"})
