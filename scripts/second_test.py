import argparse
import sys
from pathlib import Path

from jetty_effort.bench import Bench
from jetty_effort.fit import FURTHER_TESTS
from jetty_effort.measurements import Manifest
from jetty_effort.mis import measure_second, pair_path, parse_pairs


def main():
    parser = argparse.ArgumentParser(
        description="A second or third MIS test file of each named pair, drawn with another seed, which fit "
                    "judges beside the first.")
    parser.add_argument("--pairs", default="nand2_8,a22oi_4:A1:A2",
                        help="pairs as measure's --pairs takes them (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=400,
                        help="hypercube points whose test fifth is simulated (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=8, help="seed of the hypercube and split (default: %(default)s)")
    parser.add_argument("--part", choices=FURTHER_TESTS, default="second",
                        help="which further test file to write (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    parser.add_argument("--build", default="build", help="folder that measure wrote into (default: %(default)s)")
    parser.add_argument("--netlists", default=None, help="netlist folder (default: BUILD/extracted)")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    manifest = Manifest.load(build / "measure")
    bench = Bench.open(manifest.kit, manifest.corner, arguments.netlists or build / "extracted", arguments.jobs,
                       build)
    pairs = parse_pairs(arguments.pairs, [manifest.catalogue[short] for short in manifest.cells])
    counts = measure_second(bench, pairs, arguments.samples, arguments.seed, manifest.root,
                            part=arguments.part)
    for pair, count in zip(pairs, counts):
        print(f"{pair.cell.short} {pair.name}: {count} points in {pair_path(manifest.root, pair, arguments.part)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
