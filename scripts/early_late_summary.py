import argparse
import sys
from pathlib import Path

from jetty_effort.order import OrderError, indexed_tables

PREFIX = "sky130_fd_sc_hd__"
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")


def largest_changes(base_path, early_path, late_path, time_unit):
    """Per cell, the largest early reduction and late increase of delay and of transition over every entry of
    every group, each in ps with its share of the base entry."""
    base, early, late = (indexed_tables(path) for path in (base_path, early_path, late_path))
    found = {}
    for key in sorted(early):
        if key not in base or key not in late:
            raise OrderError(f"{key[0]} {key[2]} to {key[1]} {key[4]} is not in all three libraries")
        cell, table = key[0].removeprefix(PREFIX), key[4]
        figure = "delay" if table in DELAYS else "transition" if table in TRANSITIONS else None
        if figure is None:
            continue
        entries = found.setdefault(cell, {})
        for row, values in enumerate(base[key][2]):
            for column, value in enumerate(values):
                changes = {"early": value - early[key][2][row][column], "late": late[key][2][row][column] - value}
                for kind, change in changes.items():
                    picked = entries.get((kind, figure))
                    picoseconds = change * time_unit * 1e12
                    if picked is None or picoseconds > picked[0]:
                        entries[kind, figure] = (picoseconds, change / value if value > 0 else float("nan"))
    return found


def main():
    parser = argparse.ArgumentParser(description="Largest early reduction and late increase of delay and transition "
                                                 "of every cell, from a base, an early and a late library.")
    parser.add_argument("folder", help="folder of the libraries that jetty-effort write wrote")
    parser.add_argument("tag", help="temperature tag of the libraries, such as 027C")
    parser.add_argument("--time-unit", type=float, default=1e-9, help="the libraries' time unit in s (default: 1 ns)")
    arguments = parser.parse_args()
    paths = [Path(arguments.folder) / f"jetty_hd__tt_{arguments.tag}_1v80_{kind}.lib" for kind in
             ("base", "early", "late")]
    try:
        found = largest_changes(*paths, arguments.time_unit)
    except OrderError as error:
        sys.exit(str(error))
    print(f"{'cell':9} {'early delay':>20} {'early transition':>20} {'late delay':>20} {'late transition':>20}")
    for cell, entries in found.items():
        columns = [entries[kind, figure] for kind in ("early", "late") for figure in ("delay", "transition")]
        print(f"{cell:9} " + " ".join(f"{ps:10.2f} ps {share:6.1%}" for ps, share in columns))


if __name__ == "__main__":
    main()
