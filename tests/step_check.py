import json
import sys
from pathlib import Path

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue
from jetty_effort.nldm import grid, nldm_deck

FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
SHARE = 0.005
FLOOR = 0.2e-12

# grid corners and the centre, as (slew index, load indices); a point past the first load runs
# after its smaller-load neighbour, whose output edge sets its step
ROWS = ((0, (0, 11, 12)), (12, (0, 11, 12)), (6, (5, 6)))
CHECKED = {(0, 0), (0, 12), (12, 0), (12, 12), (6, 6)}


def step_decks(bench, short, pin, label, rows=ROWS):
    """The chosen decks and their references with a step four times finer and a window twice as long."""
    cell = load_catalogue()[short]
    state = cell.side_state(pin, label)
    slews, loads = grid(bench.kit, cell)
    decks = []
    for slew, load_indices in rows:
        for scale in ((1.0, 1.0), (4.0, 2.0)):
            deck = nldm_deck(bench, cell, state, 27.0, [slews[slew]], [loads[index] for index in load_indices],
                             f"step_{short}_{pin}_s{slew}_x{scale[0]:g}", step_scale=scale[0], window_scale=scale[1])
            deck.tags["points"] = [(slew, index) for index in load_indices]
            decks.append(deck)
    return decks


def step_errors(decks, results):
    """Each checked point's worst figure as a share of max(0.5 %, 0.2 ps) against its reference."""
    errors = {}
    for chosen, reference, chosen_results, reference_results in zip(decks[::2], decks[1::2], results[::2],
                                                                     results[1::2]):
        for point, value, truth in zip(chosen.tags["points"], chosen_results, reference_results):
            if point not in CHECKED:
                continue
            errors[point] = max(abs(value[name] - truth[name]) / max(SHARE * abs(truth[name]), FLOOR)
                                for name in FIGURES)
    return errors


def main():
    netlists, build, jobs, short, pin, label = sys.argv[1:7]
    rows = json.loads(sys.argv[7]) if len(sys.argv) > 7 else ROWS
    bench = Bench.open(jobs=int(jobs), netlists=Path(netlists), build=Path(build))
    decks = step_decks(bench, short, pin, label, rows)
    errors = step_errors(decks, bench.run(decks, f"step {short}"))
    print(json.dumps({f"{slew},{load}": error for (slew, load), error in errors.items()}))


if __name__ == "__main__":
    main()
