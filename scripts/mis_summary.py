import argparse
import json
from pathlib import Path

PS = 1e-12


def share(excess, reference):
    return f"{excess / reference:+.2f}" if reference > 0 else "n/a"


def main():
    parser = argparse.ArgumentParser(description="the MIS summary that measure wrote, as a reST list-table")
    parser.add_argument("summary", nargs="?", default="build/measure/mis/summary.json",
                        help="summary file (default: %(default)s)")
    arguments = parser.parse_args()
    data = json.loads(Path(arguments.summary).read_text())
    columns = ["Cell", "Pair", "Kind", "Side states", "Training", "Test", "Late excess (ps)", "Share",
               "Early excess (ps)", "Share"]
    print(".. list-table::\n   :header-rows: 1\n")
    print("\n".join(f"   {'*' if index == 0 else ' '} - {name}" for index, name in enumerate(columns)))
    for entry in data["pairs"]:
        pair = entry["pair"].replace("_", " ") + (" (beyond)" if entry["opposite_edges"] else "")
        cells = [entry["cell"], pair, entry["kind"], entry["side_states"], entry["train"], entry["test"],
                 f"{entry['late_excess'] / PS:+.1f}", share(entry["late_excess"], entry["late_reference"]),
                 f"{entry['early_excess'] / PS:+.1f}", share(entry["early_excess"], entry["early_reference"])]
        print("\n".join(f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(cells)))


if __name__ == "__main__":
    main()
