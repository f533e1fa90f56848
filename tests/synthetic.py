import json
import math
from pathlib import Path

import numpy as np

from jetty_effort.effort import COPIES, FIGURES
from jetty_effort.nldm import LEVELS

TAU = 12e-12


def fanout_report(slope=15e-12, intercept=30e-12, error=0.5, one_point=True):
    """A fanout report of the right shape, on a line of the given slope and intercept for every figure."""
    rows = []
    for h in COPIES:
        delay = slope * h + intercept
        rows.append({"h": float(h), "d_rise": delay, "d_fall": delay, "d": delay, "c_pin": 2e-15})
    lines = {figure: {"slope": slope, "intercept": intercept, "residuals": [0.0] * len(COPIES)} for figure in FIGURES}
    worst = {"h": 2.5, "figure": "d_fall", "predicted": slope * 2.5 + intercept,
             "measured": slope * 2.5 + intercept, "error": error}
    return {"rows": rows, "lines": lines, "unseen": {"points": [worst], "worst": worst, "passed": error <= 1.0},
            "one_point": {"h": 3.0, "edges": [], "passed": one_point}}


def calibration_entry(tau=TAU):
    return {"tau": tau, "p_inv": 2.0, **fanout_report(slope=tau, intercept=2 * tau)}


def write_calibration(build, temperatures=(27.0,), kit="sky130A", corner="tt"):
    path = Path(build) / "calibrate" / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"kit": kit, "corner": corner, "cell": "sky130_fd_sc_hd__inv_1",
            "temperatures": {f"{temperature:g}": calibration_entry() for temperature in temperatures}}
    path.write_text(json.dumps(data))
    return path


def effort(cell):
    """Fanout reports of every pin of a cell in every side state."""
    return {pin: [{"label": state.label, "state": dict(state.values), **fanout_report()}
                  for state in cell.side_states(pin)]
            for pin in cell.inputs}


def crossings(tables):
    """Output crossings of every tenth of the supply on single-pole edges with the tables' delays and
    transitions."""
    found = {}
    for edge in ("rise", "fall"):
        delay = np.asarray(tables[f"cell_{edge}"], dtype=float)
        constant = np.asarray(tables[f"{edge}_transition"], dtype=float) / math.log(4.0)
        levels = np.array(LEVELS)
        shift = math.log(0.5) - np.log(1.0 - levels if edge == "rise" else levels)
        found[edge] = (delay[..., None] + constant[..., None] * shift).tolist()
    return found
