import argparse
import json
from pathlib import Path

from jetty_effort.fit import FURTHER_TESTS


def rows(table):
    lines = []
    for row in table:
        lines += [f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(row)]
    return lines


def model_text(model):
    settings = ", ".join(f"{value:g}" for value in model["settings"].values())
    settings = f" ({settings})" if settings else ""
    region = ", causal region" if model.get("region") else ""
    return f"{model['family']}{settings}, {model['features']}, {model['target']}{region}"


def worst_of(entry):
    return max(item["error"] for item in entry["worst"].values())


def report_table(report):
    table = [["Cell", "Pair", "L", "Delay model", "Transition model", "CV before", "CV after", "Training", "Test",
              "Directed", "Delay error", "Transition error", "Second file", "Third file", "Worst point"]]
    for entry in report["halves"]:
        delay, transition = entry["figures"]["delay"], entry["figures"]["transition"]
        training = entry["training"]
        extra = [f"{worst_of(entry[part]):.2f}" if part in entry else "" for part in FURTHER_TESTS]
        table.append([entry["cell"], entry["pair"].replace("_", " "), entry["late_pin"], model_text(delay),
                      model_text(transition), f"{max(delay['before'], transition['before']):.2f}",
                      f"{max(delay['score'], transition['score']):.2f}",
                      training["hypercube"] + training["edge"] + training["refined"], entry["test"], entry["directed"],
                      f"{entry['worst']['delay']['error']:.2f}", f"{entry['worst']['transition']['error']:.2f}",
                      *extra, worst_point(entry["worst"])])
    return table


def cell_table(report):
    """Halves passing and the worst error of each cell."""
    cells = {}
    for entry in report["halves"]:
        found = cells.setdefault(entry["cell"], {"halves": 0, "passed": 0, "worst": 0.0, "where": ""})
        found["halves"] += 1
        found["passed"] += entry["passed"]
        if overall(entry) > found["worst"]:
            found.update(worst=overall(entry), where=f"{entry['pair'].replace('_', ' ')}, L = {entry['late_pin']}")
    table = [["Cell", "Halves that pass", "Worst error", "Worst half"]]
    for cell, found in cells.items():
        table.append([cell, f"{found['passed']} of {found['halves']}", f"{found['worst']:.2f}", found["where"]])
    return table


def shoulder_table(report, cell):
    """Each half of one cell with its chosen families, its cross-validation score and the shoulders of its worst
    points."""
    table = [["Pair", "L", "Delay, transition model", "CV after", "Test error",
              "Worst points (error, a, slew, load, °C: shoulder)"]]
    for entry in report["halves"]:
        if entry["cell"] != cell:
            continue
        score = max(entry["figures"][figure]["score"] for figure in ("delay", "transition"))
        points = []
        for point in entry["shoulders"]:
            shoulder = "none" if point["shoulder_level"] is None else \
                f"{point['shoulder_length'] * 1e12:.0f} ps at {point['shoulder_level']:.2f} VDD"
            points.append(f"{point['error']:.2f}, {point['a']:+.2f}, {point['slew'] * 1e9:.3g} ns, "
                          f"{point['load'] * 1e15:.3g} fF, {point['temperature']:.0f}: {shoulder}")
        families = ", ".join(entry["figures"][figure]["family"] for figure in ("delay", "transition"))
        table.append([entry["pair"].replace("_", " "), entry["late_pin"], families, f"{score:.2f}",
                      f"{worst_of(entry):.2f}", "; ".join(points)])
    return table


def worst_point(worst):
    figure = max(worst, key=lambda name: worst[name]["error"])
    point = worst[figure]
    state = "" if point["state"] == "none" else f", {point['state']}"
    return (f"{figure}, {point['origin']}, a = {point['a']:.3g}, {point['slew'] * 1e9:.3g} ns, "
            f"{point['load'] * 1e15:.3g} fF, {point['temperature']:.0f} °C{state}")


def seed_table(report, other):
    """Halves that pass in one report and miss in the other, with both worst errors."""
    found = {(entry["cell"], entry["pair"], entry["late_pin"]): entry for entry in other["halves"]}
    table = [["Cell", "Pair", "L", "This report", "Other report"]]
    for entry in report["halves"]:
        key = (entry["cell"], entry["pair"], entry["late_pin"])
        if key not in found:
            raise SystemExit(f"{' '.join(key)} is in one report only")
        twin = found[key]
        if entry["passed"] != twin["passed"]:
            verdicts = [f"{'pass' if item['passed'] else 'MISS'} {overall(item):.2f}" for item in (entry, twin)]
            table.append([entry["cell"], entry["pair"].replace("_", " "), entry["late_pin"], *verdicts])
    return table


def overall(entry):
    """The worst error over a half's test files and judged cases."""
    errors = [worst_of(entry)] + [worst_of(entry[part]) for part in FURTHER_TESTS if part in entry]
    errors += [max(item["error"] for item in case["worst"].values()) for case in entry.get("cases", [])
               if case["judged"]]
    return max(errors)


def curve_table(curve):
    table = [["Points per pair", "Halves that pass", "Worst error", "Worst half", "Median of the halves' worst",
              "Minutes"]]
    for point in curve["points"]:
        table.append([point["count"], f"{point['passed']} of {point['halves']}", f"{point['worst']:.2f}",
                      point["worst_half"], f"{point['median']:.2f}", f"{point['minutes']:.1f}"])
    return table


def main():
    parser = argparse.ArgumentParser(description="the held-out report or the learning curve as a reST list-table")
    parser.add_argument("path", nargs="?", default="build/fit/report.json",
                        help="report.json that fit wrote, or curve.json of scripts/learning_curve.py "
                             "(default: %(default)s)")
    parser.add_argument("--cells", action="store_true", help="halves passing and the worst error of each cell")
    parser.add_argument("--shoulders", metavar="CELL", help="one cell's halves with their worst points' shoulders")
    parser.add_argument("--against", metavar="REPORT",
                        help="another fit's report.json; lists the halves that pass in one and miss in the other")
    arguments = parser.parse_args()
    data = json.loads(Path(arguments.path).read_text())
    if arguments.against:
        table = seed_table(data, json.loads(Path(arguments.against).read_text()))
    elif "points" in data:
        table = curve_table(data)
    elif arguments.cells:
        table = cell_table(data)
    elif arguments.shoulders:
        table = shoulder_table(data, arguments.shoulders)
    else:
        table = report_table(data)
    print(".. list-table::\n   :header-rows: 1\n")
    print("\n".join(rows(table)))


if __name__ == "__main__":
    main()
