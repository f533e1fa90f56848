import argparse
from pathlib import Path

import numpy as np

from jetty_effort.cells import load_catalogue
from jetty_effort.fit import FIGURES, errors, half_model, query_of, read_points
from jetty_effort.mis import ROLES, half, pair_path, pairs_of

OTHER = {"first": "second", "second": "first"}


def main():
    parser = argparse.ArgumentParser(
        description="Worst error of a22oi_4 (A1, A2) test points under each half's own model and under the other "
                    "half's, which is what the lead-flip fault predicts with.")
    parser.add_argument("--build", default="build", help="build folder of measure and fit (default: %(default)s)")
    arguments = parser.parse_args()
    build = Path(arguments.build)
    cell = load_catalogue()["a22oi_4"]
    print(f"{'pair':18} {'L':3} {'points':9} {'own model':>10} {'other half':>11}")
    for pair in pairs_of(cell):
        if {pair.arc.first, pair.arc.second} != {"A1", "A2"}:
            continue
        _, points = read_points(pair_path(build / "measure", pair, "test"), pair, "test")
        for later in ROLES[::-1]:
            for origin in ("directed", "hypercube"):
                members = [point for point in points if half(point) == later and point["origin"] == origin]
                query, simulated = query_of(members, pair.arc.first)
                found = []
                for model_half in (later, OTHER[later]):
                    predicted = half_model(build / "fit", pair, model_half).predict(query)
                    found.append(max(float(np.max(errors(predicted[figure], simulated[figure])))
                                     for figure in FIGURES))
                print(f"{pair.name:18} {getattr(pair.arc, later):3} {origin:9} {found[0]:10.2f} {found[1]:11.2f}")


if __name__ == "__main__":
    main()
