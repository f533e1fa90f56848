import argparse
import json
import time
from pathlib import Path

import numpy as np

from jetty_effort.bench import Bench
from jetty_effort.fit import FIT_FOLDER, fit_pairs, held_out, load_training, space_of
from jetty_effort.measurements import Manifest
from jetty_effort.mis import measure_mis, pair_path, parse_pairs


def curve_point(bench, manifest, pairs, count, refine, seed, folder):
    started = time.monotonic()
    measure_mis(bench, pairs, count, seed, folder)
    trainings = [load_training(folder, pair, space_of(pair, manifest, bench)) for pair in pairs]
    fit_pairs(bench, trainings, folder / FIT_FOLDER, refine, seed, bench.jobs, log=lambda text: None)
    halves = []
    for pair in pairs:
        halves += held_out(folder / FIT_FOLDER, pair, pair_path(folder, pair, "test"))
    worst = [max(entry["worst"][figure]["error"] for figure in ("delay", "transition")) for entry in halves]
    return {"count": count, "refine": refine, "halves": len(halves), "passed": sum(entry["passed"] for entry in halves),
            "worst": float(max(worst)), "median": float(np.median(worst)),
            "worst_half": halves[int(np.argmax(worst))]["cell"] + " " + halves[int(np.argmax(worst))]["pair"] +
            " L = " + halves[int(np.argmax(worst))]["late_pin"],
            "minutes": (time.monotonic() - started) / 60, "each": halves}


def main():
    parser = argparse.ArgumentParser(
        description="Worst held-out error of MIS halves against the number of points per pair. Each count draws "
                    "its own seeded sample and is fitted and judged as `jetty-effort fit` does, with the pin "
                    "capacitances of an earlier `jetty-effort measure` in the same build folder.")
    parser.add_argument("--counts", default="50,100,150,200,400")
    parser.add_argument("--pairs", default="nand3_2,mux2i_1,nand2_8,a22oi_4:A1:A2")
    parser.add_argument("--refine", type=int, default=200)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--build", default="build")
    parser.add_argument("--netlists", default="build/extracted")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    manifest = Manifest.load(build / "measure")
    bench = Bench.open(manifest.kit, manifest.corner, arguments.netlists, arguments.jobs, build)
    cells = [manifest.catalogue[short] for short in manifest.cells]
    pairs = parse_pairs(arguments.pairs, cells)
    found = []
    for count in [int(text) for text in arguments.counts.split(",")]:
        point = curve_point(bench, manifest, pairs, count, arguments.refine, arguments.seed,
                            build / "curve" / str(count))
        found.append(point)
        print(f"{count:4d} points: {point['passed']} of {point['halves']} halves pass, worst "
              f"{point['worst']:.2f} times the bound ({point['worst_half']}), median {point['median']:.2f}, "
              f"{point['minutes']:.1f} min", flush=True)
    path = build / "curve" / "curve.json"
    path.write_text(json.dumps({"pairs": arguments.pairs, "seed": arguments.seed, "points": found}, indent=1))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
