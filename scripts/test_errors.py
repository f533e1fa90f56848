import argparse
from pathlib import Path

import numpy as np

from jetty_effort import fit
from jetty_effort.cells import load_catalogue
from jetty_effort.mis import ROLES, pair_path, pairs_of


def cell_errors(build, short):
    """Every test point's delay and transition error of a cell's saved models, as shares of the bound."""
    cell = load_catalogue()[short]
    found = {figure: [] for figure in fit.FIGURES}
    for pair in pairs_of(cell):
        halves = fit.test_halves(pair_path(build / "measure", pair, "test"), pair, "test")
        for later in ROLES:
            query, simulated = fit.query_of(halves[later], pair.arc.first)
            predicted = fit.half_model(build / "fit", pair, later).predict(query)
            for figure in fit.FIGURES:
                found[figure].append(fit.errors(predicted[figure], simulated[figure]))
    return {figure: np.concatenate(parts) for figure, parts in found.items()}


def main():
    parser = argparse.ArgumentParser(description="Spread of a cell's test errors over all its halves, as shares of "
                                                 "the held-out bound.")
    parser.add_argument("cell")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args()
    for figure, errors in cell_errors(Path(arguments.build), arguments.cell).items():
        print(f"{figure}: {len(errors)} test points, {int((errors > 1).sum())} above the bound, median "
              f"{np.median(errors):.3f}, mean {errors.mean():.3f}, 95th percentile {np.percentile(errors, 95):.2f}, "
              f"worst {errors.max():.2f}")


if __name__ == "__main__":
    main()
