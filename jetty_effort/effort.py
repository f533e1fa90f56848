from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import InputError
from .measurements import Shape
from .netlists import extracted, instance, side_nets
from .spice import render

COPIES = (1, 2, 3, 4, 5, 6)
UNSEEN = (2.5, 4.5, 7.0, 8.0)
ONE_POINT_COPIES = 3
FIXED_LOAD = 20e-15
SOURCE_RAMP = 10e-12
START = 0.1e-9
WINDOW = 2e-9
MAX_STEP = 2e-12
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
    """Each input edge with the output edge that it gives; each starts from the DC state before it."""
    vdd = bench.kit.vdd
    edges = []
    for input_edge, v0, v1 in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
        rises = (input_edge == "rise") == (state.sense == "positive_unate")
        out = "rise" if rises else "fall"
        edges.append(dict(input=input_edge, out=out, v0=v0, v1=v1, output_mid=bench.thresholds.output_mid(out)))
    return edges


@dataclass(frozen=True)
class Fanout:
    """One fanout bench of a deck: h copies, or int(h) copies and half a pin's capacitance beside them."""
    h: float

    @property
    def copies(self):
        return int(self.h)

    @property
    def partial(self):
        return self.h != self.copies

    @property
    def name(self):
        return f"h{self.h:g}".replace(".", "p")


SWEEP = tuple(Fanout(h) for h in COPIES) + tuple(Fanout(h) for h in UNSEEN if h == int(h))
PARTIAL = tuple(Fanout(h) for h in UNSEEN if h != int(h))
ONE_POINT = Fanout(ONE_POINT_COPIES)


def fanout_deck(bench, cell, state, fanouts, points, name, plain=False):
    """The fanout bench of the logical effort lab report (question 2) for one pin and side state.

    Each fanout is a pair of benches, one for each input edge, beside the others in one deck. They share
    only the supply, so that every edge starts from its own DC state and the models load once for all."""
    netlist = extracted(cell.name, bench.netlists)
    first = extracted("inv_1", bench.netlists)
    driver = extracted(driver_cell(cell), bench.netlists)
    side = side_nets(state)
    edges = _edges(bench, state)
    benches = []
    for fanout in fanouts:
        for edge in edges:
            suffix = f"{fanout.name}_{edge['input']}"
            copies = [instance(netlist, cell.name, {state.pin: f"ysense_{suffix}" if index == 0 else f"y_{suffix}",
                                                    cell.output: f"z_{suffix}", **side})
                      for index in range(fanout.copies)]
            label = f"h = {fanout.h:g}{' with half a pin capacitance' if fanout.partial else ''}, input {edge['input']}"
            benches.append(dict(
                name=suffix, fanout=fanout.name, label=label, partial=fanout.partial, copies=copies,
                input=edge["input"], out=edge["out"], output_mid=edge["output_mid"],
                stage1=instance(first, "inv_1", {"A": f"src_{edge['input']}", "Y": f"b_{suffix}"}),
                stage2=instance(driver, driver_cell(cell), {"A": f"b_{suffix}", "Y": f"dut_in_{suffix}"}),
                dut=instance(netlist, cell.name, {state.pin: f"dut_in_{suffix}", cell.output: f"y_{suffix}",
                                                  **side})))
    measures = [f"{kind}_{edge}_{fanout.name}" for fanout in fanouts for kind in ("d", "q")
                for edge in ("rise", "fall")]
    return render(
        "fanout.sp.j2", name, points, measures, plain=plain,
        models=bench.models, netlists=sorted({str(netlist), str(first), str(driver)}), vdd=bench.kit.vdd,
        t1=START, source_ramp=SOURCE_RAMP, dut=dict(cell=cell.name, pin=state.pin, state=state.label),
        benches=benches, partials=[fanout.name for fanout in fanouts if fanout.partial], edges=edges,
        fixed_load=FIXED_LOAD, input_mid=bench.thresholds.input_mid,
        step=MAX_STEP, stop=START + WINDOW)


def _row(result, vdd, fanout):
    suffix = fanout.name
    row = {"h": fanout.h, "d_rise": result[f"d_rise_{suffix}"], "d_fall": result[f"d_fall_{suffix}"]}
    row["d"] = (row["d_rise"] + row["d_fall"]) / 2
    row["c_pin"] = (abs(result[f"q_rise_{suffix}"]) + abs(result[f"q_fall_{suffix}"])) / (2 * vdd)
    return row


@dataclass
class PinRun:
    """The fanout decks of one pin in one side state, at every temperature in one looped deck."""
    cell: object
    state: object
    temperatures: list
    tag: str

    @property
    def stem(self):
        label = self.state.label.replace("=", "").replace(",", "")
        return f"{self.tag}_{self.cell.short}_{self.state.pin}_{label}"

    def sweep_deck(self, bench):
        points = [{"params": {}, "temp": temperature} for temperature in self.temperatures]
        return fanout_deck(bench, self.cell, self.state, SWEEP, points, f"{self.stem}_sweep")

    def check_decks(self, bench, sweep):
        """Unseen points between copies, with half of the copy's measured pin capacitance, and the plain decks."""
        vdd = bench.kit.vdd
        points = []
        for result, temperature in zip(sweep, self.temperatures):
            params = {f"cextra_{fanout.name}": 0.5 * _row(result, vdd, Fanout(fanout.copies))["c_pin"]
                      for fanout in PARTIAL}
            points.append({"params": params, "temp": temperature})
        partial = fanout_deck(bench, self.cell, self.state, PARTIAL, points, f"{self.stem}_unseen")
        plain = [fanout_deck(bench, self.cell, self.state, [ONE_POINT], [{"params": {}, "temp": temperature}],
                             f"{self.stem}_plain_t{index}", plain=True)
                 for index, temperature in enumerate(self.temperatures)]
        return [partial] + plain

    def report(self, bench, sweep, checks):
        vdd = bench.kit.vdd
        partial, plain = checks[0], checks[1:]
        report = {}
        for index, temperature in enumerate(self.temperatures):
            rows = [_row(sweep[index], vdd, Fanout(copies)) for copies in COPIES]
            lines = {figure: fit_line([row["h"] for row in rows], [row[figure] for row in rows])
                     for figure in FIGURES}
            unseen = [_row(partial[index] if fanout.partial else sweep[index], vdd, fanout)
                      for fanout in map(Fanout, UNSEEN)]
            report[temperature] = {
                "rows": rows,
                "lines": {figure: line.__dict__ for figure, line in lines.items()},
                "unseen": unseen_gate(lines, unseen),
                "one_point": one_point_check(lines, _row(plain[index][0], vdd, ONE_POINT)),
            }
        return report


def characterise_pins(bench, runs, label):
    """Reports of many pin runs, with every sweep deck in one run and every check deck in the next."""
    sweeps = bench.run([run.sweep_deck(bench) for run in runs], label)
    checks = [run.check_decks(bench, sweep) for run, sweep in zip(runs, sweeps)]
    results = bench.run([deck for group in checks for deck in group], f"{label} checks")
    reports = []
    for run, sweep, group in zip(runs, sweeps, checks):
        reports.append(run.report(bench, sweep, results[:len(group)]))
        results = results[len(group):]
    return reports


def characterise(bench, cell, state, temperatures, tag):
    """Fanout lines of one pin and side state at every temperature, with the unseen-h gate and the one-point deck."""
    return characterise_pins(bench, [PinRun(cell, state, list(temperatures), tag)], f"fanout {cell.short} {state.pin}")[0]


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


CALIBRATE_AGAIN = "run `jetty-effort calibrate` again"
SLOWEST_AT = 4.0
CALIBRATED = "inv_1"


def read_calibration(path, kit, corner, temperatures):
    """tau at each temperature from the file that calibrate wrote; refuses a missing temperature or another kit."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path} is missing; run `jetty-effort calibrate --corner {corner}` first, because g and "
                         "p are in units of tau")
    shape = Shape(path, CALIBRATE_AGAIN)
    data = shape.mapping(shape.read(), "", ("kit", "corner", "temperatures"))
    if (data["kit"], data["corner"]) != (kit, corner):
        shape.fail("", f"holds kit {data['kit']} at corner {data['corner']}, not kit {kit} at corner {corner}")
    calibrated = shape.mapping(data["temperatures"], "temperatures")
    missing = [temperature for temperature in temperatures if f"{temperature:g}" not in calibrated]
    if missing:
        listed = ",".join(f"{temperature:g}" for temperature in missing)
        raise InputError(f"{path} has no tau at {listed} °C; run `jetty-effort calibrate --temps {listed}` "
                         "with the other temperatures that you measure")
    entries = {}
    for temperature in temperatures:
        where = f"temperatures.{temperature:g}"
        entry = shape.mapping(calibrated[f"{temperature:g}"], where, ("tau",))
        check_report(shape, entry, where)
        tau = shape.number(entry["tau"], f"{where}.tau")
        if tau <= 0:
            shape.fail(f"{where}.tau", f"is {tau:g} s, not a positive time")
        entries[temperature] = entry
    return entries


def pin_runs(cells, temperatures, tag):
    """A run for every pin of every cell in every side state that sensitises it; inv_1 is calibrate's."""
    return [PinRun(cell, state, list(temperatures), tag)
            for cell in cells if cell.short != CALIBRATED
            for pin in cell.inputs for state in cell.side_states(pin)]


def measure_effort(bench, cells, temperatures, tag):
    """Each cell's fanout reports at each temperature, as {(short, temperature): {pin: [state reports]}}."""
    runs = pin_runs(cells, temperatures, tag)
    found = {}
    for run, report in zip(runs, characterise_pins(bench, runs, "effort")):
        for temperature, entry in report.items():
            states = found.setdefault((run.cell.short, temperature), {}).setdefault(run.state.pin, [])
            states.append({"label": run.state.label, "state": dict(run.state.values), **entry})
    return found


def pin_entry(states, tau):
    """g and p of one pin at one temperature in every side state, the slowest by d at h = 4, and its checks."""
    rows = []
    for state in states:
        figures = logical_effort(state["lines"], tau)
        at = [row["d"] for row in state["rows"] if row["h"] == SLOWEST_AT]
        if len(at) != 1:
            raise InputError(f"side state {state['label']} has no single fanout point at h = {SLOWEST_AT:g}")
        rows.append({"label": state["label"], "d_at_4": at[0],
                     "g": {figure: value["g"] for figure, value in figures.items()},
                     "p": {figure: value["p"] for figure, value in figures.items()},
                     "unseen": state["unseen"]["worst"], "one_point": state["one_point"],
                     "passed": state["unseen"]["passed"] and state["one_point"]["passed"]})
    slowest = max(rows, key=lambda row: row["d_at_4"])
    return {"slowest": slowest["label"], "g": slowest["g"], "p": slowest["p"], "states": rows,
            "passed": all(row["passed"] for row in rows)}


def effort_table(efforts, calibration, unswept=()):
    """g and p of every pin at every temperature; efforts maps (short, temperature) to {pin: [state reports]}.

    calibration maps each temperature to calibrate's entry, which gives tau and inv_1's own line, and unswept
    names the cells measured without a fanout sweep."""
    cells = {}
    for temperature, entry in sorted(calibration.items()):
        found = {CALIBRATED: {"A": [{"label": "none", "state": {}, **entry}]}}
        found.update({short: pins for (short, at), pins in efforts.items() if at == temperature})
        for short, pins in found.items():
            for pin, states in pins.items():
                cells.setdefault(short, {}).setdefault(pin, {})[f"{temperature:g}"] = pin_entry(states, entry["tau"])
    misses = [{"cell": short, "pin": pin, "temperature": float(temperature), "state": state["label"],
               "unseen": state["unseen"]["error"], "one_point": state["one_point"]["passed"]}
              for short, pins in cells.items() for pin, temperatures in pins.items()
              for temperature, entry in temperatures.items() for state in entry["states"] if not state["passed"]]
    return {"tau": {f"{temperature:g}": entry["tau"] for temperature, entry in sorted(calibration.items())},
            "cells": cells, "unswept": list(unswept), "misses": misses,
            "ordering": [ordering(cells, temperature) for temperature in sorted(calibration)]}


NAND_CELLS = ("nand3_2", "nand2_8")
NOR_CELLS = ("nor4_1",)


def ordering(cells, temperature):
    """The lab report's order, g of NAND below g of NOR, on the slowest state's g of d at one temperature."""
    key = f"{temperature:g}"

    def efforts(shorts):
        return {f"{short} {pin}": entry[key]["g"]["d"] for short in shorts if short in cells
                for pin, entry in cells[short].items() if key in entry and entry[key]["passed"]}

    nand, nor = efforts(NAND_CELLS), efforts(NOR_CELLS)
    if not nand or not nor:
        return {"temperature": temperature, "compared": False,
                "reason": "needs a passing pin of nand3_2 or nand2_8 and of nor4_1"}
    highest = max(nand, key=nand.get)
    lowest = min(nor, key=nor.get)
    return {"temperature": temperature, "compared": True, "holds": nand[highest] < nor[lowest],
            "highest_nand": {"pin": highest, "g": nand[highest]}, "lowest_nor": {"pin": lowest, "g": nor[lowest]}}


def check_report(shape, state, where):
    """One fanout report, as far as the g and p table relies on it."""
    shape.mapping(state, where, ("rows", "lines", "unseen", "one_point"))
    for index, row in enumerate(shape.items(state["rows"], f"{where}.rows")):
        shape.mapping(row, f"{where}.rows[{index}]", ("h", "d"))
        shape.number(row["h"], f"{where}.rows[{index}].h")
        shape.number(row["d"], f"{where}.rows[{index}].d")
    shape.mapping(state["lines"], f"{where}.lines", FIGURES)
    for figure in FIGURES:
        line = shape.mapping(state["lines"][figure], f"{where}.lines.{figure}", ("slope", "intercept"))
        shape.number(line["slope"], f"{where}.lines.{figure}.slope")
        shape.number(line["intercept"], f"{where}.lines.{figure}.intercept")
    unseen = shape.mapping(state["unseen"], f"{where}.unseen", ("worst", "passed"))
    worst = shape.mapping(unseen["worst"], f"{where}.unseen.worst", ("error",))
    shape.number(worst["error"], f"{where}.unseen.worst.error")
    shape.mapping(state["one_point"], f"{where}.one_point", ("passed",))
    for key, value in (("unseen", unseen), ("one_point", state["one_point"])):
        if not isinstance(value["passed"], bool):
            shape.fail(f"{where}.{key}.passed", f"is {value['passed']!r}, not true or false")


def check_effort(data, path, cell):
    """The effort part of a measured file, checked as far as the g and p table relies on it."""
    shape = Shape(path, "run `jetty-effort measure` on that cell again")
    if "effort" not in data:
        shape.fail("", "has no key 'effort', the fanout sweep of every pin")
    if data["effort"] is None:
        return None
    pins = shape.mapping(data["effort"], "effort", cell.inputs)
    for pin in cell.inputs:
        for number, state in enumerate(shape.items(pins[pin], f"effort.{pin}")):
            where = f"effort.{pin}[{number}]"
            shape.mapping(state, where, ("label",))
            shape.text(state["label"], f"{where}.label")
            check_report(shape, state, where)
    return data["effort"]


def table_lines(table):
    """The g and p table as text, one line for each pin in its slowest side state at each temperature."""
    lines = []
    for temperature, tau in table["tau"].items():
        lines.append(f"g and p at {temperature} °C, tau {tau * 1e12:.3f} ps, in each pin's slowest side state")
        lines.append(f"{'cell':<9} {'pin':<4} {'side state':<18} {'g':>6} {'p':>6} {'g_rise':>7} {'p_rise':>7} "
                     f"{'g_fall':>7} {'p_fall':>7} {'unseen':>7} {'one-point':>9} {'states':>6}")
        for short, pins in table["cells"].items():
            for pin, temperatures in pins.items():
                if temperature not in temperatures:
                    continue
                entry = temperatures[temperature]
                worst = max(state["unseen"]["error"] for state in entry["states"])
                one_point = "pass" if all(state["one_point"]["passed"] for state in entry["states"]) else "MISS"
                figures = " ".join(f"{entry['g'][figure]:{width}.3f} {entry['p'][figure]:{width}.3f}"
                                   for figure, width in (("d", 6), ("d_rise", 7), ("d_fall", 7)))
                if not entry["passed"]:
                    figures = f"{'left out, a side state misses its gate':>59}"
                lines.append(f"{short:<9} {pin:<4} {entry['slowest']:<18} {figures} {worst:7.3f} {one_point:>9} "
                             f"{len(entry['states']):6d}")
    if table.get("unswept"):
        lines.append(f"no fanout sweep, so no g and p: {', '.join(table['unswept'])}")
    for check in table["ordering"]:
        if not check["compared"]:
            lines.append(f"ordering at {check['temperature']:g} °C not compared: {check['reason']}")
            continue
        nand, nor = check["highest_nand"], check["lowest_nor"]
        verdict = "holds" if check["holds"] else "differs from the lab report"
        lines.append(f"ordering at {check['temperature']:g} °C {verdict}: highest NAND g {nand['g']:.3f} "
                     f"({nand['pin']}), lowest NOR g {nor['g']:.3f} ({nor['pin']})")
    return lines
