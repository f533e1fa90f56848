import argparse
import json
import time
from dataclasses import asdict
from pathlib import Path

from jetty_effort.bench import Bench
from jetty_effort.bounds import mis_entries, with_entries
from jetty_effort.cases import load_mis_cases
from jetty_effort.cells import PREFIX
from jetty_effort.factors import check_temperature, missed_cells, parse_points, worst_by_group
from jetty_effort.held import MEASURED_CASES, hold_cases
from jetty_effort.kit import open_kit
from jetty_effort.liberty import write_library
from jetty_effort.measurements import Manifest
from jetty_effort.mis import pairs_of
from jetty_effort.order import check_order


def main():
    parser = argparse.ArgumentParser(description="Write early and late libraries of every measured cell from the "
                                                 "fit's models, whether or not their halves passed, and hold them "
                                                 "to the library order check, the measured cases and the "
                                                 "written-factors sweep.")
    parser.add_argument("out", help="folder for the three libraries and factors.json")
    parser.add_argument("--build", default="build", help="build folder of measure and fit (default: %(default)s)")
    parser.add_argument("--temperature", type=float, default=27.0, help="library temperature (default: 27)")
    parser.add_argument("--points", default="all", help="grid points of the sweep (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (default: %(default)s)")
    arguments = parser.parse_args()

    build, out = Path(arguments.build), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    manifest = Manifest.load(build / "measure")
    kit = open_kit(manifest.kit, manifest.corner)
    catalogue = manifest.catalogue
    temperature = arguments.temperature
    cells = {catalogue[short].name: manifest.read(catalogue[short], temperature)
             for short in manifest.cells_at(temperature)}

    # every cell with its own models, verdicts aside
    entries = {name: mis_entries(build / "fit", catalogue[name[len(PREFIX):]], measured, temperature, kit.header())
               if pairs_of(catalogue[name[len(PREFIX):]]) else None for name, measured in cells.items()}
    paths = {"base": write_library(out / "base.lib", kit, catalogue, cells, temperature)}
    for kind in ("early", "late"):
        bounded = {name: with_entries(measured, entries[name], kind) for name, measured in cells.items()}
        paths[kind] = write_library(out / f"{kind}.lib", kit, catalogue, bounded, temperature, kind=kind)
    print(f"library order: {check_order(paths['early'], paths['base'], paths['late'])} entries in order")
    _, cases, _ = load_mis_cases(MEASURED_CASES)
    for holding in hold_cases(cases, paths, kit.header()):
        print(f"measured case {holding.line()}")

    bench = Bench.open(manifest.kit, manifest.corner, build / "extracted", arguments.jobs, build)
    started = time.monotonic()
    checked = check_temperature(bench, catalogue, paths, temperature, parse_points(arguments.points), build / "fit",
                                {name[len(PREFIX):]: measured for name, measured in cells.items()})
    found = checked.entries
    print(f"the sweep took {(time.monotonic() - started) / 60:.1f} min with {arguments.jobs} ngspice runs at once: "
          + ", ".join(f"{count} {what}" for what, count in checked.runs.items()))
    for entry in worst_by_group(found):
        print(entry.line())
    missed = missed_cells(found)
    for short in manifest.cells_at(temperature):
        worst = max(entry.share for entry in found if entry.cell == short)
        print(f"{short}: worst {worst:.2f} of the bound, {'MISS' if short in missed else 'pass'}")
    (out / "factors.json").write_text(json.dumps([asdict(entry) for entry in found], indent=1))


if __name__ == "__main__":
    main()
