import argparse
import json
import time
from pathlib import Path

import numpy as np

from jetty_effort.bench import TEMPERATURE_RANGE, Bench, parse_temperatures
from jetty_effort.fit import FIT_FOLDER, fit_pairs, held_out, load_training, space_of
from jetty_effort.measurements import Manifest
from jetty_effort.mis import measure_mis, pair_path, parse_pairs


def curve_point(bench, manifest, pairs, count, refine, seed, folder, tests, library, temperatures):
    """One count: its own seeded sample and fit, judged on the fixed test files."""
    started = time.monotonic()
    measure_mis(bench, pairs, count, seed, folder, library, temperatures)
    trainings = [load_training(folder, pair, space_of(pair, manifest, bench)) for pair in pairs]
    fit_pairs(bench, trainings, folder / FIT_FOLDER, refine, seed, bench.jobs, log=lambda text: None)
    halves = []
    for pair in pairs:
        halves += held_out(folder / FIT_FOLDER, pair, pair_path(tests, pair, "test"))
    worst = [max(entry["worst"][figure]["error"] for figure in ("delay", "transition")) for entry in halves]
    index = int(np.argmax(worst))
    return {"count": count, "refine": refine, "halves": len(halves), "passed": sum(entry["passed"] for entry in halves),
            "worst": float(max(worst)), "median": float(np.median(worst)),
            "worst_half": f"{halves[index]['cell']} {halves[index]['pair']} L = {halves[index]['late_pin']}",
            "minutes": (time.monotonic() - started) / 60, "each": halves}


def main():
    parser = argparse.ArgumentParser(
        description="Worst held-out error of MIS halves against the number of points per pair. Each count draws "
                    "its own seeded sample and is fitted as `jetty-effort fit` does, and every count is judged on "
                    "the same test files, those of an earlier measurement in --tests.")
    parser.add_argument("--counts", default="100,150,200,300,400")
    parser.add_argument("--pairs", default="mux2i_1:A0:S,nand2_8,a22oi_4:A1:A2")
    parser.add_argument("--refine", type=int, default=200)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--temperature", help="one temperature for every sample, as measure's --mis-temperature")
    parser.add_argument("--library-temps", default="27",
                        help="library temperatures that get edge points, as measure's --temps (default: %(default)s)")
    parser.add_argument("--same-edges", action="store_true",
                        help="leave out the pairs whose inputs switch on opposite edges")
    parser.add_argument("--tests",
                        help="measure folder whose test files judge every count (default: the largest count's own, "
                             "which then runs first)")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--build", default="build")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="curve", help="folder under --build for the samples and fits")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    manifest = Manifest.load(build / "measure")
    bench = Bench.open(manifest.kit, manifest.corner, arguments.netlists, arguments.jobs, build)
    cells = [manifest.catalogue[short] for short in manifest.cells]
    pairs = parse_pairs(arguments.pairs, cells)
    if arguments.same_edges:
        pairs = [pair for pair in pairs if not pair.arc.opposite_edges]
    library = parse_temperatures(arguments.library_temps)
    temperatures = TEMPERATURE_RANGE
    if arguments.temperature is not None:
        (value,) = parse_temperatures(arguments.temperature)
        temperatures = (value, value)
    counts = [int(text) for text in arguments.counts.split(",")]
    tests = Path(arguments.tests) if arguments.tests else build / arguments.out / str(max(counts))
    if not arguments.tests:
        counts = [max(counts)] + [count for count in counts if count != max(counts)]
    found = []
    for count in counts:
        point = curve_point(bench, manifest, pairs, count, arguments.refine, arguments.seed,
                            build / arguments.out / str(count), tests, library, temperatures)
        found.append(point)
        print(f"{count:4d} points: {point['passed']} of {point['halves']} halves pass, worst "
              f"{point['worst']:.2f} times the bound ({point['worst_half']}), median {point['median']:.2f}, "
              f"{point['minutes']:.1f} min", flush=True)
    path = build / arguments.out / "curve.json"
    path.write_text(json.dumps({"pairs": arguments.pairs, "seed": arguments.seed, "tests": str(tests),
                                "temperatures": list(temperatures), "points": found}, indent=1))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
