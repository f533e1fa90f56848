import argparse
import subprocess
import tempfile
import time
from pathlib import Path

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue
from jetty_effort.mis import hypercube, load_range, mis_deck, pairs_of
from jetty_effort.nldm import grid, nldm_deck

CELLS = "inv_1,buf_1,nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8"
CORNER_CELLS = "inv_1,nand3_2,a22oi_4,nand2_8"
MIS_CELLS = "nand3_2,a22oi_4,nand2_8"
MIS_POINTS = 25
REPEATS = 10


def seconds(deck, folder):
    (folder / ".spiceinit").write_text(deck.spiceinit)
    (folder / "deck.sp").write_text(deck.text)
    start = time.perf_counter()
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    return time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(description="cost of whole 13 by 13 single-input decks, one ngspice run at a time")
    parser.add_argument("--cells", default=CELLS, help="cells, comma-separated (default: the eight cells)")
    parser.add_argument("--corner-cells", default=CORNER_CELLS,
                        help="cells whose fastest and slowest grid corners are timed point by point "
                             f"(default: {CORNER_CELLS})")
    parser.add_argument("--temperature", type=float, default=27.0, help="temperature in °C (default: 27)")
    parser.add_argument("--mis", action="store_true",
                        help=f"time MIS points instead, a deck of {MIS_POINTS} hypercube points (seed 7) of the first "
                             f"pair of each of {MIS_CELLS}")
    arguments = parser.parse_args()
    bench = Bench.open(jobs=1)
    catalogue = load_catalogue()
    if arguments.mis:
        mis_costs(bench, catalogue)
        return
    print("| cell | pin | side state | points | model load (s) | deck (s) | per point (s) |")
    print("|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for short in arguments.cells.split(","):
            cell = catalogue[short]
            pin = cell.inputs[0]
            state = cell.side_states(pin)[0]
            slews, loads = grid(bench.kit, cell)

            # the cheapest point alone, at the largest slew and smallest load, stands for the model load
            empty = nldm_deck(bench, cell, state, arguments.temperature, slews[-1:], loads[:1], "cost",
                              load_max=loads[-1])
            whole = nldm_deck(bench, cell, state, arguments.temperature, slews, loads, "cost")
            load_time = seconds(empty, folder)
            deck_time = seconds(whole, folder)
            points = len(whole.points)
            print(f"| {short} | {pin} | {state.label} | {points} | {load_time:.2f} | {deck_time:.1f} | "
                  f"{(deck_time - load_time) / points:.3f} |")

        # one point and one more than REPEATS copies of it, with the grid's own settle window; each copy takes its
        # step from its ramp alone, which at these two corners is the step of the whole deck
        print()
        print("| cell | corner | slew (ns) | load (pF) | model load (s) | one point (s) |")
        print("|---|---|---|---|---|---|")
        for short in arguments.corner_cells.split(","):
            cell = catalogue[short]
            state = cell.side_states(cell.inputs[0])[0]
            slews, loads = grid(bench.kit, cell)
            for corner, slew, load in (("fastest", slews[0], loads[0]), ("slowest", slews[-1], loads[-1])):
                single = nldm_deck(bench, cell, state, arguments.temperature, [slew], [load], "cost",
                                   load_max=loads[-1])
                many = nldm_deck(bench, cell, state, arguments.temperature, [slew] * (REPEATS + 1), [load], "cost",
                                 load_max=loads[-1])
                first = seconds(single, folder)
                point = (seconds(many, folder) - first) / REPEATS
                print(f"| {short} | {corner} | {slew:g} | {load:g} | {first - point:.2f} | {point:.3f} |")


def mis_costs(bench, catalogue):
    """Seconds a point of the MIS bench, its coarse pass and three transients, less the model load."""
    print("| cell | pair | points | model load and one point (s) | deck (s) | per point (s) |")
    print("|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for short in MIS_CELLS.split(","):
            cell = catalogue[short]
            pair = pairs_of(cell)[0]
            loads = load_range(bench.kit, cell)
            points = hypercube(pair, MIS_POINTS, 7, loads)
            single = seconds(mis_deck(bench, pair, points[:1], "cost", loads[1]), folder)
            whole = seconds(mis_deck(bench, pair, points, "cost", loads[1]), folder)
            print(f"| {short} | {pair.name} | {len(points)} | {single:.2f} | {whole:.1f} | "
                  f"{(whole - single) / (len(points) - 1):.3f} |")


if __name__ == "__main__":
    main()
