from dataclasses import dataclass

import numpy as np

from .netlists import extracted, instance, side_nets
from .spice import render

COPIES = (1, 2, 3, 4, 5, 6)
UNSEEN = (2.5, 4.5, 7.0, 8.0)
ONE_POINT_COPIES = 3
FIXED_LOAD = 20e-15
SOURCE_RAMP = 10e-12
START = 0.1e-9
WINDOW = 2e-9
MAX_STEP = 0.5e-12
FIGURES = ("d", "d_rise", "d_fall")
EDGES = ("d_rise", "d_fall")

# unseen-h gate and one-point check, from the architecture's logical effort benches
GATE_FRACTION = 0.05
GATE_FLOOR = 2e-12
ONE_POINT_FRACTION = 0.05


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    residuals: tuple

    def __call__(self, h):
        return self.slope * h + self.intercept


def fit_line(h, d):
    """Least-squares line of delay against h."""
    h = np.asarray(h, dtype=float)
    d = np.asarray(d, dtype=float)
    if len(h) < 3 or len(set(h)) < 3:
        raise ValueError("a fanout line needs at least three distinct h")
    slope, intercept = np.polyfit(h, d, 1)
    residuals = d - (slope * h + intercept)
    return Line(float(slope), float(intercept), tuple(float(value) for value in residuals))


def gate_error(predicted, measured):
    """Error as a share of the gate's bound, the larger of 5 % of the delay and 2 ps; 1 is the limit."""
    return abs(predicted - measured) / max(GATE_FRACTION * abs(measured), GATE_FLOOR)


def driver_cell(cell):
    """inv_k matched to the device's drive, so that its input edge is about the same for every cell."""
    return f"inv_{cell.drive}"


def _edges(bench, state):
    output_first = "rise" if state.sense == "positive_unate" else "fall"
    output_second = "fall" if output_first == "rise" else "rise"
    windows = ((START, START + WINDOW, "rise", output_first),
               (START + WINDOW, START + 2 * WINDOW, "fall", output_second))
    return [dict(start=start, end=end, input=input_edge, out=out,
                 output_mid=bench.thresholds.output_mid(out))
            for start, end, input_edge, out in windows]


def fanout_deck(bench, cell, state, copies, points, name, plain=False):
    """The fanout bench of the logical effort lab report (question 2) for one pin and side state."""
    netlist = extracted(cell.name, bench.netlists)
    first = extracted("inv_1", bench.netlists)
    driver = extracted(driver_cell(cell), bench.netlists)
    side = side_nets(state)
    dut = instance(netlist, cell.name, {state.pin: "dut_in", cell.output: "y", **side})
    load_copies = [instance(netlist, cell.name, {state.pin: "y_sense" if index == 0 else "y",
                                                 cell.output: "z", **side})
                   for index in range(copies)]
    return render(
        "fanout.sp.j2", name, points, ["d_rise", "d_fall", "q_rise", "q_fall"], plain=plain,
        models=bench.models, netlists=sorted({str(netlist), str(first), str(driver)}), vdd=bench.kit.vdd,
        t1=START, t2=START + WINDOW, source_ramp=SOURCE_RAMP,
        stage1=instance(first, "inv_1", {"A": "src", "Y": "b"}),
        stage2=instance(driver, driver_cell(cell), {"A": "b", "Y": "dut_in"}),
        dut=dict(cell=cell.name, pin=state.pin, state=state.label, instance=dut),
        copies=copies, load_copies=load_copies, fixed_load=FIXED_LOAD,
        input_mid=bench.thresholds.input_mid, edges=_edges(bench, state),
        step=MAX_STEP, stop=START + 2 * WINDOW, max_step=MAX_STEP)


def _row(result, vdd, h):
    row = {"h": h, "d_rise": result["d_rise"], "d_fall": result["d_fall"]}
    row["d"] = (row["d_rise"] + row["d_fall"]) / 2
    row["c_pin"] = (abs(result["q_rise"]) + abs(result["q_fall"])) / (2 * vdd)
    return row


def characterise(bench, cell, state, temperatures, tag):
    """Fanout lines of one pin and side state at every temperature, with the unseen-h gate and the one-point deck."""
    vdd = bench.kit.vdd
    stem = f"{tag}_{cell.short}_{state.pin}_{state.label.replace('=', '').replace(',', '')}"
    points = [{"params": {"cextra": 0.0}, "temp": temperature} for temperature in temperatures]

    # sweep and the unseen points with more copies
    sweep = {copies: fanout_deck(bench, cell, state, copies, points, f"{stem}_n{copies}") for copies in COPIES}
    extra = {h: fanout_deck(bench, cell, state, int(h), points, f"{stem}_n{int(h)}") for h in UNSEEN if h == int(h)}
    results = bench.run(list(sweep.values()) + list(extra.values()), f"fanout {cell.short} {state.pin}")
    sweep_results = dict(zip(sweep, results[:len(sweep)]))
    extra_results = dict(zip(extra, results[len(sweep):]))

    # unseen points between copies carry half a copy's pin capacitance as a capacitor
    partial = {}
    for h in UNSEEN:
        if h == int(h):
            continue
        copies = int(h)
        capacitors = [{"params": {"cextra": 0.5 * _row(result, vdd, copies)["c_pin"]}, "temp": temperature}
                      for result, temperature in zip(sweep_results[copies], temperatures)]
        partial[h] = fanout_deck(bench, cell, state, copies, capacitors, f"{stem}_h{h:g}".replace(".", "p"))
    plain = [fanout_deck(bench, cell, state, ONE_POINT_COPIES, [point], f"{stem}_plain_t{index}", plain=True)
             for index, point in enumerate(points)]
    results = bench.run(list(partial.values()) + plain, f"fanout {cell.short} {state.pin} checks")
    partial_results = dict(zip(partial, results[:len(partial)]))
    plain_results = results[len(partial):]

    report = {}
    for index, temperature in enumerate(temperatures):
        rows = [_row(sweep_results[copies][index], vdd, copies) for copies in COPIES]
        lines = {figure: fit_line([row["h"] for row in rows], [row[figure] for row in rows]) for figure in FIGURES}
        unseen = [_row(extra_results[h][index], vdd, h) if h in extra_results else
                  _row(partial_results[h][index], vdd, h) for h in UNSEEN]
        report[temperature] = {
            "rows": rows,
            "lines": {figure: line.__dict__ for figure, line in lines.items()},
            "unseen": unseen_gate(lines, unseen),
            "one_point": one_point_check(lines, _row(plain_results[index][0], vdd, ONE_POINT_COPIES)),
        }
    return report


def unseen_gate(lines, rows):
    """Each unseen point and edge against its fitted line; passes when the worst error is within the bound."""
    checks = []
    for row in rows:
        for figure in FIGURES:
            predicted = lines[figure](row["h"])
            checks.append({"h": row["h"], "figure": figure, "predicted": predicted, "measured": row[figure],
                           "error": gate_error(predicted, row[figure])})
    worst = max(checks, key=lambda check: check["error"])
    return {"points": checks, "worst": worst, "passed": worst["error"] <= 1.0}


def one_point_check(lines, row):
    """The plain one-point deck's edges, each held to its own fitted line within 5 %."""
    checks = []
    for figure in EDGES:
        predicted = lines[figure](row["h"])
        share = abs(row[figure] - predicted) / abs(predicted)
        checks.append({"figure": figure, "predicted": predicted, "measured": row[figure], "share": share})
    return {"h": row["h"], "edges": checks, "passed": all(check["share"] <= ONE_POINT_FRACTION for check in checks)}


def logical_effort(lines, tau):
    """g and p of each figure's line, in units of tau."""
    return {figure: {"g": line["slope"] / tau, "p": line["intercept"] / tau} for figure, line in lines.items()}
