import argparse
import csv
import statistics
import sys
from collections import defaultdict

PREFIX = "sky130_fd_sc_hd__"


def errors(path):
    """Relative error of every delay and slew entry against the kit's, in %, by cell and by table."""
    by_cell, by_table, every = defaultdict(list), defaultdict(list), []
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            error = abs(own - kit) / abs(kit) * 100
            every.append(error)
            by_cell[row["cell"].removeprefix(PREFIX)].append(error)
            by_table[row["table"]].append(error)
    if not every:
        raise SystemExit(f"{path} holds no entry")
    return every, by_cell, by_table


def main():
    parser = argparse.ArgumentParser(description="Median error against the kit's tables from signoff's "
                                                 "models/reference.CORNER.csv, over all entries, by cell and by table.")
    parser.add_argument("csv", nargs="+", help="reference CSV files that signoff run wrote")
    arguments = parser.parse_args()
    for path in arguments.csv:
        every, by_cell, by_table = errors(path)
        print(path)
        print(f"  {'all entries':<16} {len(every):6d} {statistics.median(every):7.2f}")
        for name, values in list(by_cell.items()) + sorted(by_table.items()):
            print(f"  {name:<16} {len(values):6d} {statistics.median(values):7.2f}")


if __name__ == "__main__":
    sys.exit(main())
