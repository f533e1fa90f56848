import argparse
import json
import shlex
import sys
from pathlib import Path

from .bench import Bench, InputError, parse_temperatures, temperature_tag
from .cells import PREFIX, CellError, load_catalogue, resolve
from .effort import characterise
from .kit import KitError
from .liberty import LibertyError, library_name, write_library
from .netlists import EXTRACTED, NetlistError
from .nldm import measure_cells
from .spice import DeckError

SAMPLE_CELLS = ("inv_1", "buf_1", "nand3_2")


def _common(parser):
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--build", default="build")


def _bench(arguments):
    if arguments.jobs is not None and arguments.jobs < 1:
        raise InputError("--jobs must be at least 1")
    return Bench.open(arguments.kit, arguments.corner, arguments.netlists, arguments.jobs, arguments.build)


def calibrate(arguments):
    temperatures = parse_temperatures(arguments.temps)
    bench = _bench(arguments)
    inverter = load_catalogue()["inv_1"]
    state = inverter.side_states("A")[0]
    report = characterise(bench, inverter, state, temperatures, f"calibrate_{arguments.corner}")

    result = {"kit": arguments.kit, "corner": arguments.corner, "cell": inverter.name, "temperatures": {}}
    print(f"{'temp (C)':>8} {'tau (ps)':>9} {'p_inv':>7} {'tau_rise':>9} {'tau_fall':>9} "
          f"{'worst residual (ps)':>20} {'unseen worst':>13} {'one-point':>10}")
    failed = []
    for temperature in temperatures:
        entry = report[temperature]
        lines = entry["lines"]
        tau = lines["d"]["slope"]
        entry["tau"] = tau
        entry["p_inv"] = lines["d"]["intercept"] / tau
        residual = max(abs(value) for line in lines.values() for value in line["residuals"])
        unseen = entry["unseen"]
        one_point = entry["one_point"]
        print(f"{temperature:8g} {tau * 1e12:9.3f} {entry['p_inv']:7.3f} {lines['d_rise']['slope'] * 1e12:9.3f} "
              f"{lines['d_fall']['slope'] * 1e12:9.3f} {residual * 1e12:20.3f} "
              f"{unseen['worst']['error']:13.3f} {'pass' if one_point['passed'] else 'MISS':>10}")
        if not unseen["passed"]:
            worst = unseen["worst"]
            failed.append(f"{temperature:g} C: unseen h = {worst['h']:g} {worst['figure']} is "
                          f"{worst['error']:.2f} times its bound")
        if not one_point["passed"]:
            failed.append(f"{temperature:g} C: the one-point deck at n = 3 is more than 5 % off its lines")
        result["temperatures"][f"{temperature:g}"] = entry
    path = Path(arguments.build) / "calibrate" / f"{arguments.corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    print(f"wrote {path}")
    if failed:
        raise InputError("calibration misses its gate:\n  " + "\n  ".join(failed))


def measure(arguments):
    temperatures = parse_temperatures(arguments.temps)
    cells, added = resolve(arguments.cells.split(","))
    if added:
        print(f"added the support cells {', '.join(added)}: a library without them cannot be mapped")
    bench = _bench(arguments)
    root = Path(arguments.build) / "measure"
    for measured in measure_cells(bench, cells, temperatures, "nldm"):
        short = measured["cell"][len(PREFIX):]
        path = root / short / f"{temperature_tag(measured['temperature'])}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(measured))
    manifest = {"kit": arguments.kit, "corner": arguments.corner, "cells": [cell.short for cell in cells],
                "temperatures": temperatures}
    (root / "manifest.json").write_text(json.dumps(manifest, indent=1))
    print(f"measured {len(cells)} cells at {', '.join(f'{t:g}' for t in temperatures)} C into {root}")


def write(arguments):
    root = Path(arguments.build) / "measure"
    manifest_path = root / "manifest.json"
    if not manifest_path.exists():
        raise InputError(f"{manifest_path} is missing; run `jetty-effort measure` first")
    manifest = json.loads(manifest_path.read_text())
    bench = _bench(arguments)
    catalogue = load_catalogue()
    command = f"jetty-effort write --liberty {shlex.quote(arguments.liberty)} --sample {shlex.quote(str(arguments.sample))}"
    for temperature in manifest["temperatures"]:
        measured = {}
        for short in manifest["cells"]:
            path = root / short / f"{temperature_tag(temperature)}.json"
            if not path.exists():
                raise InputError(f"{path} is missing; run `jetty-effort measure` again")
            measured[catalogue[short].name] = json.loads(path.read_text())
        name = library_name(manifest["corner"], temperature, bench.kit.vdd)
        path = write_library(Path(arguments.liberty) / f"{name}.lib", bench.kit, catalogue, measured, temperature,
                             manifest["corner"])
        print(f"wrote {path}")
        if arguments.sample:
            sample = {catalogue[short].name: measured[catalogue[short].name] for short in SAMPLE_CELLS}
            path = write_library(Path(arguments.sample) / f"{name}.lib", bench.kit, catalogue, sample,
                                 temperature, manifest["corner"], generated_by=f"`{command}`")
            print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetty-effort", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("calibrate", help="tau and p_inv from the fanout bench of inv_1")
    _common(command)
    command.add_argument("--temps", default="-40,27,125", help="temperatures in C, comma-separated")
    command.set_defaults(run=calibrate)

    command = commands.add_parser("measure", help="base NLDM tables, pin capacitance, leakage and energy")
    _common(command)
    command.add_argument("--cells", required=True, help="cells, comma-separated, by short or full name")
    command.add_argument("--temps", default="27", help="temperatures in C, comma-separated")
    command.set_defaults(run=measure)

    command = commands.add_parser("write", help="base Liberty libraries from what measure found")
    _common(command)
    command.add_argument("--liberty", required=True, help="folder for the libraries")
    command.add_argument("--sample", help="folder for a small sample library of inv_1, buf_1 and nand3_2")
    command.set_defaults(run=write)

    # join --temps to its value, because argparse takes a list such as -40,27 for an option
    argv = list(sys.argv[1:] if argv is None else argv)
    for index, word in enumerate(argv[:-1]):
        if word == "--temps":
            argv[index:index + 2] = [f"--temps={argv[index + 1]}"]
            break
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (InputError, KitError, CellError, NetlistError, DeckError, LibertyError) as error:
        print(f"jetty-effort {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
