import argparse
import json
from pathlib import Path


def rows(table):
    lines = []
    for row in table:
        lines += [f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(row)]
    return lines


def model_text(model):
    settings = ", ".join(f"{value:g}" for value in model["settings"].values())
    extended = ", extended" if model.get("features") == "extended" else ""
    return f"{model['family']} ({settings}), {model['target']}{extended}"


def report_table(report):
    table = [["Cell", "Pair", "L", "Delay model", "CV before", "CV after", "Refined", "Training", "Test",
              "Directed", "Delay error", "Transition error", "Worst point"]]
    for entry in report["halves"]:
        delay = entry["figures"]["delay"]
        training = entry["training"]
        table.append([entry["cell"], entry["pair"].replace("_", " "), entry["late_pin"], model_text(delay),
                      f"{delay['before']:.2f}", f"{delay['score']:.2f}", training["refined"],
                      training["hypercube"] + training["edge"] + training["refined"], entry["test"], entry["directed"],
                      f"{entry['worst']['delay']['error']:.2f}", f"{entry['worst']['transition']['error']:.2f}",
                      worst_point(entry["worst"])])
    return table


def worst_point(worst):
    figure = max(worst, key=lambda name: worst[name]["error"])
    point = worst[figure]
    state = "" if point["state"] == "none" else f", {point['state']}"
    return (f"{figure}, {point['origin']}, a = {point['a']:.3g}, {point['slew'] * 1e9:.3g} ns, "
            f"{point['load'] * 1e15:.3g} fF, {point['temperature']:.0f} °C{state}")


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
    arguments = parser.parse_args()
    data = json.loads(Path(arguments.path).read_text())
    table = curve_table(data) if "points" in data else report_table(data)
    print(".. list-table::\n   :header-rows: 1\n")
    print("\n".join(rows(table)))


if __name__ == "__main__":
    main()
