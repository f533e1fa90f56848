import argparse
import subprocess
import tempfile
import time
from pathlib import Path

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue
from jetty_effort.nldm import grid, nldm_deck

REPEATS = 10


def seconds(deck, folder):
    (folder / ".spiceinit").write_text(deck.spiceinit)
    (folder / "deck.sp").write_text(deck.text)
    start = time.perf_counter()
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    return time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(description="cost of one NLDM point and of loading the models")
    parser.add_argument("--cells", default="inv_1,nand3_2,a22oi_4,nand2_8")
    parser.add_argument("--temperature", type=float, default=27.0)
    arguments = parser.parse_args()
    bench = Bench.open(jobs=1)
    catalogue = load_catalogue()
    print("| cell | corner | slew (ns) | load (pF) | model load (s) | one point (s) |")
    print("|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for short in arguments.cells.split(","):
            cell = catalogue[short]
            state = cell.side_states(cell.inputs[0])[0]
            slews, loads = grid(bench.kit, cell)
            for corner, slew, load in (("fastest", slews[0], loads[0]), ("slowest", slews[-1], loads[-1])):

                # one point and one more than REPEATS points; the difference is REPEATS points' cost
                single = nldm_deck(bench, cell, state, arguments.temperature, [slew], [load], "cost")
                many = nldm_deck(bench, cell, state, arguments.temperature, [slew] * (REPEATS + 1), [load], "cost")
                first = seconds(single, folder)
                point = (seconds(many, folder) - first) / REPEATS
                load_time = first - point
                print(f"| {short} | {corner} | {slew:g} | {load:g} | {load_time:.2f} | {point:.3f} |")


if __name__ == "__main__":
    main()
