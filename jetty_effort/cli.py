import argparse
import json
import math
import os
import shlex
import shutil
import signal
import sys
import time
from importlib.metadata import version
from pathlib import Path

from .bench import (COMPARISON, TEMPERATURE_RANGE, Bench, InputError, parse_temperatures, publish, temperature_tag,
                    with_comparison)
from .bounds import mis_entries, verdicts, with_entries
from .cases import HELD_OUT_CASES, load_held_out_cases, load_mis_cases
from .cells import GATE_CELL, PREFIX, CellError, is_nand2_or_nor2, load_catalogue, resolve
from .effort import CALIBRATED, characterise, check_effort, effort_table, measure_effort, read_calibration, table_lines
from .fit import FIT_FOLDER, FURTHER_TESTS, ModelError, digest, fit_pairs, half_model, held_out, load_training, \
    missed_cells, pair_files, parallel_map, read_report, report_lines, space_of, test_halves, unlisted
from .kit import KitError, open_kit
from .liberty import LibertyError, library_name, write_library
from .measurements import Manifest, Shape
from .mis import FOLDER, ROLES, measure_mis, pair_path, pairs_of, parse_pairs, summary_lines
from .netlists import EXTRACTED, NetlistError
from .nldm import measure_cells, worst_supply_settle
from . import factors as written_factors
from .factors import FactorsError
from .held import MEASURED_CASES, hold_cases
from .order import OrderError, check_order
from .spice import CacheError, DeckError
from .synth import DESIGN, MappingError, check_mapping, check_reading

SAMPLE_CELLS = ("inv_1", "buf_1", "nand3_2")
SUPPORT_ROLES = {"inv_1": "an inverter", "buf_1": "a buffer"}
STAGES = {"calibrate": "calibrate", "fit": "fit", "write": "write", "factors": "written factors"}

DESCRIPTION = """\
jetty-effort characterises sky130_fd_sc_hd cells by the method of logical effort in ngspice
and writes Liberty that OpenSTA and Yosys read.

Run the commands in the order calibrate, measure, fit, write, factors. Each reads what the
one before it left in the build folder, so a run can stop and resume between them.
"""

EXAMPLE = """\
example:
  jetty-effort calibrate --temps -40,27,125
  jetty-effort measure --cells nand3_2 --temps 27
  jetty-effort fit --refine 200
  jetty-effort write --liberty out/lib
  jetty-effort factors --liberty out/lib
"""


class Interrupted(BaseException):
    """SIGINT or SIGTERM arrived; raised in the main thread so that every running deck is ended."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


def _interrupt(number, frame):
    # ignore a second signal while the first one's clean-up ends the ngspice children
    for each in (signal.SIGINT, signal.SIGTERM):
        signal.signal(each, signal.SIG_IGN)
    raise Interrupted(number)


def _simulating(parser, temperatures):
    parser.add_argument("--temps", default=temperatures,
                        help="temperatures in °C, comma-separated (default: %(default)s)")
    parser.add_argument("--kit", default="sky130A", help="process design kit under $PDK_ROOT (default: %(default)s)")
    parser.add_argument("--corner", default="tt", help="process corner (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=None,
                        help=f"ngspice runs at once (default: every core, {os.cpu_count()} here)")
    _netlists(parser)
    parser.add_argument("--build", default="build",
                        help="folder of the intermediate results and the ngspice cache (default: %(default)s)")


def _netlists(parser):
    parser.add_argument("--netlists", default=None,
                        help=f"folder of the netlists that `signoff extract` wrote (default: BUILD/{EXTRACTED.name})")


def _check_jobs(arguments):
    if arguments.jobs is not None and arguments.jobs < 1:
        raise InputError("--jobs must be at least 1")


def _bench(arguments, kit=None, corner=None):
    _check_jobs(arguments)
    netlists = arguments.netlists or Path(arguments.build) / EXTRACTED.name
    return Bench.open(kit or arguments.kit, corner or arguments.corner, netlists, arguments.jobs, arguments.build)


def parse_cells(text, option="--cells"):
    """Cell names from a comma list; blanks around a name are dropped."""
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise InputError(f"{option} {text!r} holds an empty name")
    return names


def effort_cells(text, cells):
    """The measured cells whose pins get the fanout sweep: every one for all, else those that --effort-cells names."""
    if text == "all":
        return list(cells)
    named = [name[len(PREFIX):] if name.startswith(PREFIX) else name for name in parse_cells(text, "--effort-cells")]
    absent = [name for name in named if name not in {cell.short for cell in cells}]
    if absent:
        raise InputError(f"--effort-cells names {', '.join(absent)}, which --cells does not measure")
    if len(set(named)) != len(named):
        raise InputError(f"--effort-cells {text!r} names a cell twice")
    return [cell for cell in cells if cell.short in named]


def added_message(added):
    """One line that names each cell measure added and why."""
    support = [name for name in added if name in SUPPORT_ROLES]
    parts = []
    if support:
        roles = " and ".join(SUPPORT_ROLES[name] for name in support)
        parts.append(f"{' and '.join(support)} because abc cannot map a library without {roles}")
    if GATE_CELL in added:
        parts.append(f"{GATE_CELL} because abc's genlib reader needs a two-input NAND or NOR")
    return "added " + ", and ".join(parts)


def checked_options(arguments):
    """The temperatures asked for, with the comparison corner added where they span it, once the temperatures,
    kit, corner and --jobs are checked; nothing is printed before every option has passed."""
    temperatures, added = with_comparison(parse_temperatures(arguments.temps))
    open_kit(arguments.kit, arguments.corner)
    _check_jobs(arguments)
    return temperatures, added


def stage_line(name, started):
    """The wall time of one stage, in the form that .ci/run gathers."""
    return f"stage {name}: {time.monotonic() - started:.0f} s"


def say_added(added):
    if added:
        print(f"added {COMPARISON:g} °C, the comparison corner, because the kit's only tt tables besides "
              f"25 °C are at {COMPARISON:g} °C")


def calibrate(arguments):
    temperatures, added = checked_options(arguments)
    path = Path(arguments.build) / "calibrate" / f"{arguments.corner}.json"
    kept = earlier_calibration(path, arguments.kit, arguments.corner)
    say_added(added)
    bench = _bench(arguments)
    inverter = load_catalogue()["inv_1"]
    state = inverter.side_states("A")[0]
    report = characterise(bench, inverter, state, temperatures, f"calibrate_{arguments.corner}")

    result = {"kit": arguments.kit, "corner": arguments.corner, "cell": inverter.name, "temperatures": kept}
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
    result["temperatures"] = dict(sorted(result["temperatures"].items(), key=lambda item: float(item[0])))
    publish(path, json.dumps(result, indent=1))
    others = [key for key in kept if float(key) not in temperatures]
    print(f"wrote {path}" + (f", keeping tau at {', '.join(others)} °C from before" if others else ""))
    if failed:
        raise InputError("calibration misses its gate:\n  " + "\n  ".join(failed))


def earlier_calibration(path, kit, corner):
    """The temperatures that an earlier calibrate wrote into path, which a new one keeps unless it runs them again."""
    if not path.exists():
        return {}
    shape = Shape(path, f"remove it and run `jetty-effort calibrate --corner {corner}` on every temperature you need")
    data = shape.mapping(shape.read(), "", ("kit", "corner", "temperatures"))
    if (data["kit"], data["corner"]) != (kit, corner):
        shape.fail("", f"holds kit {data['kit']} at corner {data['corner']}, not kit {kit} at corner {corner}")
    found = shape.mapping(data["temperatures"], "temperatures")
    for key in found:
        try:
            finite = math.isfinite(float(key))
        except ValueError:
            finite = False
        if not finite:
            shape.fail("temperatures", f"names {key!r}, which is not a temperature")
    return dict(found)


def measure(arguments):
    temperatures, added_temperature = checked_options(arguments)
    if arguments.samples < 0:
        raise InputError("--samples must be 0 or more")
    mis_temperatures = TEMPERATURE_RANGE
    if arguments.mis_temperature is not None:
        values = parse_temperatures(arguments.mis_temperature)
        if len(values) != 1:
            raise InputError(f"--mis-temperature {arguments.mis_temperature!r} names more than one temperature")
        mis_temperatures = (values[0], values[0])
    catalogue = load_catalogue()
    cells, added = resolve(parse_cells(arguments.cells), catalogue)
    pairs = parse_pairs(arguments.pairs, cells) if arguments.samples else []
    swept = effort_cells(arguments.effort_cells, cells)
    manifest = Manifest.open(Path(arguments.build) / "measure", arguments.kit, arguments.corner, catalogue)
    manifest.check_tags(temperatures)
    calibration = read_calibration(Path(arguments.build) / "calibrate" / f"{arguments.corner}.json",
                                   arguments.kit, arguments.corner, temperatures)
    earlier = read_summary(manifest.root, catalogue) if pairs else []
    say_added(added_temperature)
    if added:
        print(added_message(added))
    bench = _bench(arguments)

    started = time.monotonic()
    efforts = measure_effort(bench, swept, temperatures, "effort")
    unswept = [cell.short for cell in cells if cell not in swept and cell.short != CALIBRATED]
    if unswept:
        print(f"no fanout sweep of {', '.join(unswept)}, which --effort-cells leaves out")
    print(stage_line("logical effort", started))
    started = time.monotonic()
    for measured in measure_cells(bench, cells, temperatures, "nldm"):
        short = measured["cell"][len(PREFIX):]
        if short != CALIBRATED:
            measured["effort"] = efforts.get((short, measured["temperature"]))
        manifest.add(short, measured["temperature"], measured)
        ratio, pin, label, edge, point = worst_supply_settle(measured)
        print(f"{short} at {measured['temperature']:g} °C: the supply current at a window's end is up to "
              f"{ratio:.3g} times the DC leakage ({pin}, {label}, {edge} output, point {point})")
    manifest.save()
    print(stage_line("NLDM", started))
    print(f"measured {', '.join(cell.short for cell in cells)} at "
          f"{', '.join(f'{t:g}' for t in temperatures)} °C into {manifest.root}")

    if pairs:
        low, high = mis_temperatures
        print(f"MIS sample: seed {arguments.seed}, {arguments.samples} hypercube points and the directed points "
              f"of each of {len(pairs)} pairs with edges, at "
              + (f"{low:g} °C alone" if low == high else f"{low:g} to {high:g} °C"))
        started = time.monotonic()
        summary = measure_mis(bench, pairs, arguments.samples, arguments.seed, manifest.root, temperatures,
                              mis_temperatures)
        elapsed = time.monotonic() - started
        for entry in summary:
            entry.update(seed=arguments.seed, samples=arguments.samples, temperatures=list(mis_temperatures))
        sampled = {(entry["cell"], entry["pair"]) for entry in summary}
        kept = [entry for entry in earlier if (entry["cell"], entry["pair"]) not in sampled]
        path = manifest.root / FOLDER / "summary.json"
        publish(path, json.dumps({"pairs": in_catalogue_order(summary + kept, catalogue)}, indent=1))
        print("\n".join(summary_lines(summary)))
        print(f"wrote the training and test points of each pair into {manifest.root / FOLDER}; the MIS sample "
              f"took {elapsed / 60:.1f} min with {bench.jobs} ngspice runs at once")
        print(stage_line("MIS sample", started))
        if kept:
            print(f"{path} keeps the {len(kept)} pairs sampled before: "
                  + ", ".join(f"{entry['cell']} {entry['pair']}" for entry in kept))
    elif not arguments.samples:
        print("no MIS sample: --samples is 0")
    else:
        print("no MIS sample: --pairs is none")

    # the table holds every cell measured at these temperatures, this time or before
    misses = []
    for temperature in temperatures:
        found, unswept = {}, []
        for short in manifest.cells_at(temperature):
            if short == CALIBRATED:
                continue
            path = manifest.measured_path(short, temperature)
            effort = check_effort(manifest.read(catalogue[short], temperature), path, catalogue[short])
            if effort is None:
                unswept.append(short)
            else:
                found[short, temperature] = effort
        table = effort_table(found, {temperature: calibration[temperature]}, unswept)
        path = manifest.root / f"effort_{temperature_tag(temperature)}.json"
        publish(path, json.dumps(table, indent=1))
        print("\n".join(table_lines(table)))
        print(f"wrote {path}")
        misses += table["misses"]
    if misses:
        raise InputError("these pin states miss the unseen-h gate or the one-point deck, and their pins are left "
                         "out of the g and p table:\n  " + "\n  ".join(
                             f"{miss['cell']} {miss['pin']} ({miss['state']}) at {miss['temperature']:g} °C: worst "
                             f"unseen point {miss['unseen']:.2f} times its bound, one-point deck "
                             f"{'passed' if miss['one_point'] else 'missed'}" for miss in misses))


SUMMARY_AGAIN = "remove it and run `jetty-effort measure` with an MIS sample of every pair you need"


def read_summary(root, catalogue):
    """The entries of the MIS summary in root, each checked to name a pair with edges; none without a summary."""
    path = Path(root) / FOLDER / "summary.json"
    if not path.exists():
        return []
    shape = Shape(path, SUMMARY_AGAIN)
    summary = shape.mapping(shape.read(), "", ("pairs",))
    # a summary written before pairs carried their own seed gives its top-level one to every pair
    inherited = {key: summary[key] for key in ("seed", "samples", "temperatures") if key in summary}
    if not isinstance(summary["pairs"], list):
        shape.fail("pairs", "is not a list")
    entries = [{**inherited, **entry} if isinstance(entry, dict) else entry for entry in summary["pairs"]]
    seen = set()
    for index, entry in enumerate(entries):
        shape.mapping(entry, f"pairs[{index}]", ("cell", "pair", "seed", "samples", "temperatures"))
        if entry["cell"] not in catalogue:
            shape.fail(f"pairs[{index}].cell", f"is {entry['cell']!r}, not a cell of the catalogue")
        if entry["pair"] not in {pair.name for pair in pairs_of(catalogue[entry["cell"]])}:
            shape.fail(f"pairs[{index}].pair", f"is {entry['pair']!r}, not a pair with edges of {entry['cell']}")
        if (entry["cell"], entry["pair"]) in seen:
            shape.fail(f"pairs[{index}]", f"repeats {entry['cell']} {entry['pair']}")
        seen.add((entry["cell"], entry["pair"]))
    return entries


def in_catalogue_order(entries, catalogue):
    order = {(cell.short, pair.name): index for index, (cell, pair) in
             enumerate((cell, pair) for cell in catalogue.values() for pair in pairs_of(cell))}
    return sorted(entries, key=lambda entry: order[entry["cell"], entry["pair"]])


def measured_pairs(root, catalogue):
    """The pairs that the MIS summary holds, and the training files in the MIS folder that it does not hold."""
    path = Path(root) / FOLDER / "summary.json"
    if not path.exists():
        raise InputError(f"{path} is missing; run `jetty-effort measure` with an MIS sample first")
    found = []
    for entry in read_summary(root, catalogue):
        known = {pair.name: pair for pair in pairs_of(catalogue[entry["cell"]])}
        found.append(known[entry["pair"]])
    held = {pair_path(root, pair, "train") for pair in found}
    unlisted = sorted(str(train) for train in (Path(root) / FOLDER).glob("*/*.train.json") if train not in held)
    return found, unlisted


def fit(arguments):
    if arguments.refine < 0:
        raise InputError("--refine must be 0 or more")
    _check_jobs(arguments)
    build = Path(arguments.build)
    manifest = Manifest.load(build / "measure")
    sampled, unlisted_files = measured_pairs(manifest.root, manifest.catalogue)
    taken = sampled
    if arguments.pairs != "all":
        named = parse_pairs(arguments.pairs, list({pair.cell.short: pair.cell for pair in sampled}.values()))
        measured = {(pair.cell.short, pair.name) for pair in sampled}
        absent = [f"{pair.cell.short} {pair.name}" for pair in named if (pair.cell.short, pair.name) not in measured]
        if absent:
            raise InputError(f"--pairs names {', '.join(absent)}, which the MIS sample does not hold")
        taken = named
    out = build / FIT_FOLDER
    names = {(pair.cell.short, pair.name) for pair in taken}
    others = [pair for pair in sampled if (pair.cell.short, pair.name) not in names]
    kept = [pair for pair in others if all(path.exists() for path in pair_files(out, pair))]
    jobs = arguments.jobs or os.cpu_count()

    if arguments.judge:
        say_pairs("judging", taken, others, unlisted_files)
        judge(out, manifest.root, taken, jobs)
        return
    say_pairs("fitting", taken, [pair for pair in others if pair not in kept], unlisted_files)
    if kept:
        print(f"keeping the saved models of {len(kept)} pairs, which are judged again: " + named_pairs(kept))

    # inputs of the judging step are checked before any work, so that a bad one costs no fit
    for pair in taken + kept:
        test_halves(pair_path(manifest.root, pair, "test"), pair, "test")
        for part, path in further_tests(manifest.root, pair).items():
            test_halves(path, pair, part)
    for pair in kept:
        for later in ROLES:
            half_model(out, pair, later)

    # the fit opens the training files only
    bench = _bench(arguments, manifest.kit, manifest.corner)
    trainings = [load_training(manifest.root, pair, space_of(pair, manifest, bench)) for pair in taken]
    staging = build / f"{FIT_FOLDER}.partial"
    shutil.rmtree(staging, ignore_errors=True)
    for pair in kept:
        for path in pair_files(out, pair):
            target = staging / path.relative_to(out)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(path, target)
    started = time.monotonic()
    fit_pairs(bench, trainings, staging, arguments.refine, arguments.seed, bench.jobs)
    elapsed = time.monotonic() - started

    # each test file is read once, after every model is saved
    judged_pairs = [pair for pair in sampled if pair in taken or pair in kept]
    halves = judged_halves(staging, manifest.root, judged_pairs, jobs)
    report = {"seed": arguments.seed, "refine": arguments.refine, "bound": "max(5 %, 2 ps)", "halves": halves}
    publish(staging / "report.json", json.dumps(report, indent=1))
    replace_folder(staging, out)
    path = out / "report.json"
    report = read_report(path)
    print("\n".join(report_lines(report)))
    print(f"wrote the models and {path}; the fit took {elapsed / 60:.1f} min with {bench.jobs} workers")

    missed = missed_cells(report)
    if missed:
        print("cells with a half that missed the held-out bound, left out of the early and late libraries: "
              + ", ".join(f"{cell} ({error:.2f} times the bound)" for cell, error in missed.items()))
    if arguments.pending:
        absent = unlisted(missed, Path(arguments.pending).read_text())
        if absent:
            raise InputError(f"{arguments.pending} has no row jetty-effort:fit:CELL for "
                             f"{', '.join(absent)}, whose held-out error misses the bound")


def named_pairs(pairs):
    return ", ".join(f"{pair.cell.short} {pair.name}" for pair in pairs)


def say_pairs(doing, taken, skipped, unlisted_files):
    """One line for the pairs a fit or a judge takes, and one for each kind of pair it leaves alone."""
    print(f"{doing} {len(taken)} pairs: {named_pairs(taken)}")
    if skipped:
        print(f"skipping {len(skipped)} pairs of the MIS sample that --pairs does not name: {named_pairs(skipped)}")
    if unlisted_files:
        print(f"skipping {len(unlisted_files)} training files that the MIS summary does not hold; run `jetty-effort "
              f"measure` on their pairs again to add them: {', '.join(unlisted_files)}")


def replace_folder(new, old):
    """Moves a finished folder into the place of the old one, which is removed only once the new one is there."""
    retired = old.with_name(old.name + ".old")
    shutil.rmtree(retired, ignore_errors=True)
    if old.exists():
        os.replace(old, retired)
    os.replace(new, old)
    shutil.rmtree(retired, ignore_errors=True)


def further_tests(root, pair):
    """The second and third test files of a pair that measure's folder holds, by part."""
    paths = {part: pair_path(root, pair, part) for part in FURTHER_TESTS}
    return {part: path for part, path in paths.items() if path.exists()}


def _held_out_pair(arguments):
    out, root, pair, cases = arguments
    return held_out(out, pair, pair_path(root, pair, "test"), further_tests(root, pair), cases)


def judged_halves(out, root, pairs, jobs=1):
    """Every half judged on its test file, on a second test file where measure wrote one, and on the held-out
    cases of its pair."""
    cases = load_held_out_cases(HELD_OUT_CASES)
    work = [(out, root, pair, [case for case in cases if case.cell.short == pair.cell.short and case.pair == pair.name])
            for pair in pairs]
    return [entry for found in parallel_map(_held_out_pair, work, jobs) for entry in found]


def judge(out, root, pairs, jobs=1):
    """The saved models judged again on the test files; any half that misses fails."""
    halves = judged_halves(out, root, pairs, jobs)
    print("\n".join(report_lines({"halves": halves})))
    missed = [f"{entry['cell']} {entry['pair']} L = {entry['late_pin']}" for entry in halves if not entry["passed"]]
    if missed:
        raise InputError(f"{', '.join(missed)} missed the held-out bound")
    print(f"every one of the {len(halves)} halves met the held-out bound")


def write(arguments):
    if arguments.sample and Path(arguments.sample).resolve() == Path(arguments.liberty).resolve():
        raise InputError(f"--sample {arguments.sample} is the --liberty folder, where the sample would replace the "
                         "library of the same temperature; give the sample a folder of its own")
    manifest = Manifest.load(Path(arguments.build) / "measure")
    kit = open_kit(manifest.kit, manifest.corner)
    catalogue = manifest.catalogue
    unlisted_files = manifest.unlisted()
    if unlisted_files:
        raise InputError(f"{manifest.path} does not list the measurements in "
                         f"{', '.join(str(path) for path in unlisted_files)}, so the libraries would lack them; "
                         f"run {manifest.advice()} to list them again from the ngspice cache, or remove them")

    # read and check every file before writing any library
    measured = {temperature: {catalogue[short].name: manifest.read(catalogue[short], temperature)
                              for short in manifest.cells_at(temperature)}
                for temperature in manifest.temperatures()}

    command = f"jetty-effort write --liberty {shlex.quote(arguments.liberty)}"
    if arguments.sample:
        command += f" --sample {shlex.quote(arguments.sample)}"
    command += f" --build {shlex.quote(arguments.build)}"
    written = bounded_cells(Path(arguments.build) / FIT_FOLDER, [catalogue[short] for short in manifest.cells])
    for temperature, cells in measured.items():
        name = library_name(manifest.corner, temperature, kit.vdd)
        path = write_library(Path(arguments.liberty) / f"{name}.lib", kit, catalogue, cells, temperature,
                              manifest.corner)
        print(f"wrote {path}: {manifest.summary(temperature)}")

        # a library that Yosys cannot map is refused and removed
        try:
            used = check_mapping(path, Path(arguments.build) / "synth")
        except MappingError:
            path.unlink()
            raise
        print(f"mapped {DESIGN.name} with {path.name}: "
              + ", ".join(f"{count} {cell[len(PREFIX):]}" for cell, count in used.items()))
        if written is None:
            removed = remove_bounds(Path(arguments.liberty), manifest, kit, temperature)
            if removed:
                print(f"removed the earlier {' and '.join(str(each) for each in removed)}, which no fit stands behind")
        else:
            kept = without_missed(Path(arguments.build), written, temperature)
            write_bounds(Path(arguments.build) / FIT_FOLDER, Path(arguments.liberty), kit, manifest, cells,
                         temperature, kept, path, Path(arguments.build) / "synth")
        if not arguments.sample:
            continue

        path = Path(arguments.sample) / f"{name}.lib"
        missing = [short for short in SAMPLE_CELLS if short not in manifest.cells_at(temperature)]
        if missing:
            removed = f"; removed the earlier {path}" if path.exists() else ""
            path.unlink(missing_ok=True)
            print(f"did not write the sample {path}: {' and '.join(missing)} "
                  f"{'was' if len(missing) == 1 else 'were'} not measured at {temperature:g} °C{removed}")
            continue
        sample = {catalogue[short].name: cells[catalogue[short].name] for short in SAMPLE_CELLS}
        path = write_library(path, kit, catalogue, sample, temperature, manifest.corner,
                              generated_by=f"`{command}`")
        print(f"wrote {path}: the sample of {', '.join(SAMPLE_CELLS)} at {temperature:g} °C")


def bounded_cells(out, cells):
    """The cells that enter the early and late libraries, or None when no fit has been judged; prints the others
    with their reasons."""
    path = out / "report.json"
    if not path.exists():
        print(f"wrote no early or late library: {path} is missing, so no MIS model has been judged")
        return None
    found = verdicts(read_report(path), cells)
    for verdict in found:
        if not verdict.written:
            print(f"left {verdict.cell} out of the early and late libraries: {verdict.reason}")
    return [verdict.cell for verdict in found if verdict.written]


def without_missed(build, written, temperature):
    """The cells of the early and late libraries less those whose entries missed the written-factors check of the
    same fit at this temperature."""
    missed = written_factors.left_out(build, digest(build / FIT_FOLDER / "report.json"), temperature) or {}
    for cell, share in missed.items():
        if cell in written:
            print(f"left {cell} out of the early and late libraries at {temperature:g} °C: its written entries "
                  f"missed the written-factors check by {share:.2f} times the bound")
    return [cell for cell in written if cell not in missed]


def write_bounds(out, folder, kit, manifest, cells, temperature, written, base, work):
    """The early and late libraries of one temperature, held to the base by the library order check."""
    catalogue = manifest.catalogue
    header = kit.header()
    chosen = {name: measured for name, measured in cells.items() if name[len(PREFIX):] in written}
    if not any(is_nand2_or_nor2(catalogue[name[len(PREFIX):]].function) for name in chosen):
        removed = remove_bounds(folder, manifest, kit, temperature)
        print(f"wrote no early or late library at {temperature:g} °C: no two-input NAND or NOR is among its cells "
              f"({', '.join(name[len(PREFIX):] for name in chosen)}), so abc could not map with it"
              + (f"; removed the earlier {' and '.join(str(each) for each in removed)}" if removed else ""))
        return
    entries = {name: mis_entries(out, catalogue[name[len(PREFIX):]], measured, temperature, header)
               if pairs_of(catalogue[name[len(PREFIX):]]) else None
               for name, measured in chosen.items()}
    paths = {}
    for kind in ("early", "late"):
        name = library_name(manifest.corner, temperature, kit.vdd, kind)
        bounded = {cell: with_entries(measured, entries[cell], kind) for cell, measured in chosen.items()}
        paths[kind] = write_library(folder / f"{name}.lib", kit, catalogue, bounded, temperature, manifest.corner,
                                    kind=kind)
    try:
        compared = check_order(paths["early"], base, paths["late"])
        check_reading(base, paths["early"], paths["late"], work)
        mapped = {kind: check_mapping(path, work) for kind, path in paths.items()}
    except (OrderError, MappingError):
        for path in paths.values():
            path.unlink()
        raise
    shorts = ", ".join(name[len(PREFIX):] for name in chosen)
    say_cases({"base": base, **paths}, chosen, temperature, header)
    print(f"wrote {paths['early']} and {paths['late']}: {shorts} at {temperature:g} °C; "
          f"{compared} delay and transition entries lie in the order early <= base <= late, OpenSTA reads them "
          f"with -min and -max beside the base library, and Yosys maps {DESIGN.name} with each, "
          + " and ".join(f"{sum(used.values())} cells {kind}" for kind, used in mapped.items()))


def remove_bounds(folder, manifest, kit, temperature):
    """Removes the early and late libraries of one temperature that an earlier write left; returns their paths."""
    removed = []
    for kind in ("early", "late"):
        path = folder / f"{library_name(manifest.corner, temperature, kit.vdd, kind)}.lib"
        if path.exists():
            path.unlink()
            removed.append(path)
    return removed


def say_cases(paths, chosen, temperature, header):
    """The measured MIS cases at this temperature held to the written libraries; a case that misses is listed and
    does not fail write."""
    measured_at, cases, _ = load_mis_cases(MEASURED_CASES)
    if temperature_tag(measured_at) != temperature_tag(temperature):
        return
    held = [case for case in cases if PREFIX + case.cell.short in chosen]
    for holding in hold_cases(held, paths, header):
        print(f"measured case {holding.line()}")
    for case in cases:
        if case not in held:
            print(f"measured case {case.cell.short} {case.arc.name} ({case.arc.label}) row {case.row}: not held, "
                  f"because {case.cell.short} is not in the early and late libraries")


def factors(arguments):
    names = written_factors.parse_points(arguments.points)
    _check_jobs(arguments)
    build = Path(arguments.build)
    manifest = Manifest.load(build / "measure")
    kit = open_kit(manifest.kit, manifest.corner)
    fit_report = build / FIT_FOLDER / "report.json"
    read_report(fit_report)
    folder = Path(arguments.liberty)
    libraries = {}
    for temperature in manifest.temperatures():
        paths = {kind: folder / f"{library_name(manifest.corner, temperature, kit.vdd, kind)}.lib"
                 for kind in ("early", "late")}
        if all(path.exists() for path in paths.values()):
            libraries[temperature] = paths
    if arguments.temps is None:
        temperatures = list(libraries)
        if not temperatures:
            raise InputError(f"{folder} holds no early and late library of a measured temperature to check")
    else:
        temperatures = parse_temperatures(arguments.temps)
        absent = [temperature for temperature in temperatures if temperature not in libraries]
        if absent:
            raise InputError(f"{folder} holds no early and late library at {absent[0]:g} °C")

    bench = _bench(arguments, manifest.kit, manifest.corner)
    started = time.monotonic()
    results = {}
    for temperature in temperatures:
        measured = {short: manifest.read(manifest.catalogue[short], temperature)
                    for short in manifest.cells_at(temperature)}
        found = written_factors.check_temperature(bench, manifest.catalogue, libraries[temperature], temperature,
                                                  names, build / FIT_FOLDER, measured)
        results[temperature_tag(temperature)] = found.entries
        print(f"written factors at {temperature:g} °C: {sum(found.runs.values())} MIS runs, "
              f"{found.runs['swept']} at the fixed skews, {found.runs['writer']} at the writer's extremes and "
              f"{found.runs['bisection']} bisecting")
        for entry in written_factors.worst_by_group(found.entries):
            print(f"written factors at {temperature:g} °C: {entry.line()}")
    path = written_factors.report_path(build)
    earlier = written_factors.read_report(path) if path.exists() else None
    report = written_factors.report_of(digest(fit_report), names, results, earlier)
    publish(path, json.dumps(report, indent=1))

    checked = sum(len(entries) for entries in results.values())
    missed = {tag: entry["missed"] for tag, entry in report["temperatures"].items() if entry["missed"]}
    for tag, cells in missed.items():
        print(f"left out of the early and late libraries at {tag} by the written-factors check: "
              + ", ".join(f"{cell} ({share:.2f} times the bound)" for cell, share in cells.items()))
    if arguments.pending:
        absent = unlisted(sorted({cell for cells in missed.values() for cell in cells}),
                          Path(arguments.pending).read_text(), "factors")
        if absent:
            raise InputError(f"{arguments.pending} has no row jetty-effort:factors:CELL for {', '.join(absent)}, "
                             "whose written entries miss the bound")
    holding = {tag: written_factors.missed_cells(entries) for tag, entries in results.items()}
    holding = {tag: cells for tag, cells in holding.items() if cells}
    if holding:
        raise FactorsError(f"{path}: the early and late libraries hold cells whose written entries miss the larger "
                           f"of 5 % and 2 ps or whose search stopped at its limit, "
                           + "; ".join(f"{', '.join(cells)} at {tag}" for tag, cells in holding.items())
                           + "; run `jetty-effort write` again to leave them out")
    print(f"wrote {path}: {checked} early and late entries at {', '.join(names)} lie within the larger of 5 % and "
          f"2 ps of their simulated extremes; the check took {(time.monotonic() - started) / 60:.1f} min with "
          f"{bench.jobs} ngspice runs at once")


def _version(parser):
    parser.add_argument("--version", action="version", version=f"jetty-effort {version('jetty-effort')}")


def parser():
    def formatter(prog):
        return argparse.RawDescriptionHelpFormatter(prog, max_help_position=32)

    top = argparse.ArgumentParser(prog="jetty-effort", description=DESCRIPTION, epilog=EXAMPLE,
                                  formatter_class=formatter)
    _version(top)
    commands = top.add_subparsers(dest="command", required=True, title="commands, in the order they run")

    command = commands.add_parser("calibrate", help="tau and p_inv from the fanout bench of inv_1",
                                  description="Fit tau and p_inv of inv_1 from the fanout bench at each "
                                              "temperature and write build/calibrate/CORNER.json.")
    _simulating(command, "-40,27,125")
    _version(command)
    command.set_defaults(run=calibrate)

    command = commands.add_parser("measure", help="g and p, NLDM tables, pin capacitance, leakage, energy and MIS",
                                  description="Measure g and p of every pin with the fanout bench, and the NLDM "
                                              "tables, of the named cells at each temperature, and the MIS sample of "
                                              "their pairs, into build/measure. "
                                              "inv_1, buf_1 and, where needed, nand2_8 are added. Cells and "
                                              "temperatures measured before are kept.")
    command.add_argument("--cells", required=True,
                         help="cells by short or full name, comma-separated (required)")
    command.add_argument("--samples", type=int, default=400,
                         help="MIS hypercube points of each pair with edges; 0 for none (default: %(default)s)")
    command.add_argument("--seed", type=int, default=7, help="seed of the MIS sample and split (default: %(default)s)")
    command.add_argument("--pairs", default="all",
                         help="MIS pairs: all, none, or a comma list of CELL and CELL:X:Y (default: %(default)s)")
    command.add_argument("--mis-temperature",
                         help="one temperature in °C for the whole MIS sample, whose models then refuse any other "
                              "(default: the sample spans -40 to 125 °C)")
    command.add_argument("--effort-cells", default="all",
                         help="cells of --cells whose pins get the fanout sweep: all, or a comma list "
                              "(default: %(default)s)")
    _simulating(command, "27")
    _version(command)
    command.set_defaults(run=measure)

    command = commands.add_parser("fit", help="MIS delay and transition models, chosen by cross-validation",
                                  description="Fit a delay and a transition model to each half of every pair "
                                              "in the MIS sample, refine near the worst cross-validation errors, "
                                              "and judge the models once on the test files, into build/fit.")
    command.add_argument("--refine", type=int, default=200,
                         help="refinement points for each pair; 0 for none (default: %(default)s)")
    command.add_argument("--seed", type=int, default=7,
                         help="seed of the folds and the refinement points (default: %(default)s)")
    command.add_argument("--pending",
                         help="fail unless this list has a row for each cell whose model misses (default: no check)")
    command.add_argument("--pairs", default="all",
                         help="pairs of the MIS sample: all, or a comma list of CELL and CELL:X:Y (default: %(default)s)")
    command.add_argument("--judge", action="store_true",
                         help="fit nothing; judge the saved models on the test files again and fail if a half misses "
                              "(default: off)")
    command.add_argument("--jobs", type=int, default=None,
                         help=f"ngspice runs, fits and judged pairs at once (default: every core, {os.cpu_count()} here)")
    _netlists(command)
    command.add_argument("--build", default="build",
                         help="folder that measure wrote into (default: %(default)s)")
    _version(command)
    command.set_defaults(run=fit)

    command = commands.add_parser("write", help="base Liberty libraries from what measure found",
                                  description="Write one base library per measured temperature, with the kit "
                                              "and corner that measure recorded. Runs no ngspice.")
    command.add_argument("--liberty", required=True, help="folder for the libraries (required)")
    command.add_argument("--sample",
                         help="folder for a sample library of inv_1, buf_1 and nand3_2 (default: no sample)")
    command.add_argument("--build", default="build",
                         help="folder that measure wrote into (default: %(default)s)")
    _version(command)
    command.set_defaults(run=write)

    command = commands.add_parser("factors", help="early and late entries against direct MIS sweeps",
                                  description="Hold every early and late delay and transition entry at the named "
                                              "grid points to the greatest (late) or least (early) value of a "
                                              "direct sweep of arrival skew over every MIS arc and side state of "
                                              "its group, and write BUILD/factors/report.json.")
    command.add_argument("--liberty", required=True, help="folder of the libraries that write wrote (required)")
    command.add_argument("--points", default="all",
                         help="grid points: all, or a comma list of centre, fast-light, fast-heavy, slow-light "
                              "and slow-heavy (default: %(default)s)")
    command.add_argument("--temps", default=None,
                         help="temperatures in °C, comma-separated (default: every one with an early and late "
                              "library)")
    command.add_argument("--pending",
                         help="signoff/pending, which must hold a row jetty-effort:factors:CELL for every cell "
                              "that misses (default: no such check)")
    command.add_argument("--jobs", type=int, default=None,
                         help=f"ngspice runs at once (default: every core, {os.cpu_count()} here)")
    _netlists(command)
    command.add_argument("--build", default="build",
                         help="folder that measure, fit and write used (default: %(default)s)")
    _version(command)
    command.set_defaults(run=factors)
    return top


def main(argv=None):
    # join a temperature option to its value, because argparse takes a value such as -40,27 for an option
    argv = list(sys.argv[1:] if argv is None else argv)
    for name in ("--temps", "--mis-temperature"):
        for index, word in enumerate(argv[:-1]):
            if word == name:
                argv[index:index + 2] = [f"{name}={argv[index + 1]}"]
                break
    arguments = parser().parse_args(argv)

    previous = {number: signal.signal(number, _interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    started = time.monotonic()
    try:
        arguments.run(arguments)
        if arguments.command in STAGES:
            print(stage_line(STAGES[arguments.command], started))
    except (InputError, KitError, CellError, NetlistError, DeckError, CacheError, LibertyError, ModelError,
            OrderError, FactorsError, OSError) as error:
        print(f"jetty-effort {arguments.command}: {error}", file=sys.stderr)
        return 1
    except Interrupted as interruption:
        cache = Path(arguments.build) / "cache.sqlite"
        ended = "" if arguments.command == "write" else \
            f", every ngspice run ended and the decks that finished kept in {cache}"
        print(f"jetty-effort {arguments.command}: stopped by {signal.Signals(interruption.number).name}{ended}",
              file=sys.stderr)
        return 128 + interruption.number
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
    return 0


if __name__ == "__main__":
    sys.exit(main())
