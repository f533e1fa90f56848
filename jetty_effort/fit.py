import hashlib
import json
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skops.io
from sklearn import config_context
from sklearn.ensemble import GradientBoostingRegressor
from sklearn.linear_model import Ridge
from sklearn.model_selection import KFold
from sklearn.pipeline import make_pipeline
from sklearn.preprocessing import PolynomialFeatures, StandardScaler
from threadpoolctl import threadpool_limits

from .bench import TEMPERATURE_RANGE, InputError, publish
from .measurements import Shape
from .mis import ROLES, SKEW_LIMIT, SLEW_RANGE, Job, half, pair_path, run_jobs

BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
RATIO_FLOOR = 10e-12
FOLDS = 5
DEGREES = (2, 3, 4, 5)
ALPHAS = (1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1, 1e0, 1e1)
BOOSTING = ((2, 0.2), (3, 0.1), (4, 0.03))
TREES = (100, 200, 400, 800)
TARGETS = ("ratio", "difference", "scaled")
FIGURES = ("delay", "transition")
REFINE_ROUND = 50
REFINE_NEIGHBOURS = 5
REFINE_SPREAD = 0.03
TRUSTED = ["sklearn.tree._tree.Tree"]
FIT_FOLDER = "fit"
PICO = 1e12
TRAINING_AGAIN = "run `jetty-effort measure` on that pair again"
MODEL_AGAIN = "run `jetty-effort fit` again"
POINT_KEYS = ("origin", "index", "state", "a", "slew", "load", "temperature", "kind", "g", "first_delay",
              "first_transition", "second_delay", "second_transition", "skew", "mis_delay", "mis_transition",
              "late", "early")


class ModelError(Exception):
    pass


def bound(simulated):
    return np.maximum(BOUND_SHARE * np.abs(simulated), BOUND_FLOOR)


def errors(predicted, simulated):
    """Each point's error as a share of its bound, the larger of 5 % and 2 ps."""
    return np.abs(np.asarray(predicted) - np.asarray(simulated)) / bound(np.asarray(simulated))


@dataclass
class Space:
    """What a half's features need besides the points: its side states, L's pin capacitance and the ramp."""
    states: list
    pin_capacitance: float
    ramp_per_slew: float

    def as_dict(self):
        return {"states": self.states, "pin_capacitance": self.pin_capacitance, "ramp_per_slew": self.ramp_per_slew}


@dataclass
class Query:
    """Points to predict or fit, as arrays; d_sis and t_sis are the reference input's single-input runs."""
    g: np.ndarray
    load: np.ndarray
    slew: np.ndarray
    temperature: np.ndarray
    state: list
    d_sis: np.ndarray
    t_sis: np.ndarray

    def __len__(self):
        return len(self.g)

    def take(self, index):
        return Query(self.g[index], self.load[index], self.slew[index], self.temperature[index],
                     [self.state[i] for i in index], self.d_sis[index], self.t_sis[index])


def reference_role(point, first_pin):
    """The input that the target is measured from: L for 'both', E for 'either'."""
    pin = point["late"] if point["kind"] == "both" else point["early"]
    return "first" if pin == first_pin else "second"


def simulated_of(points, first_pin):
    """The reference input's single-input runs and the MIS delay measured from its crossing."""
    values = {name: [] for name in ("d_sis", "t_sis", "delay", "transition")}
    for point in points:
        role = reference_role(point, first_pin)
        crossing = 0.0 if role == "first" else point["skew"]
        values["d_sis"].append(point[f"{role}_delay"])
        values["t_sis"].append(point[f"{role}_transition"])
        values["delay"].append(point["mis_delay"] - crossing)
        values["transition"].append(point["mis_transition"])
    return {name: np.array(value, dtype=float) for name, value in values.items()}


def query_of(points, first_pin):
    values = simulated_of(points, first_pin)
    query = Query(np.array([point["g"] for point in points], dtype=float),
                  np.array([point["load"] for point in points], dtype=float),
                  np.array([point["slew"] for point in points], dtype=float),
                  np.array([point["temperature"] for point in points], dtype=float),
                  [point["state"] for point in points], values["d_sis"], values["t_sis"])
    return query, {figure: values[figure] for figure in FIGURES}


def timescale(space, query):
    """n: the full input ramp, the reference output transition and abs(d_SIS)."""
    return space.ramp_per_slew * query.slew + query.t_sis + np.abs(query.d_sis)


def features(space, query, target, extended=False):
    """The one feature matrix of training and prediction.

    Every set has g, log h, log slew, °C and the side state, and the scaled target adds u. The extended set adds
    u, log(ramp / t_SIS) and sqrt(g), which follow the excess where the later input's arrival meets the output's
    edge."""
    columns = [query.g, np.log(query.load / space.pin_capacitance), np.log(query.slew), query.temperature]
    if target == "scaled" or extended:
        columns.append(query.g * query.slew / timescale(space, query))
    if extended:
        columns += [np.log(space.ramp_per_slew * query.slew / query.t_sis), np.sqrt(query.g)]
    if len(space.states) > 1:
        for label in space.states:
            columns.append(np.array([state == label for state in query.state], dtype=float))
    return np.column_stack(columns)


def held_to(matrix, training):
    """Features clipped to the training points' range, so that a polynomial never extrapolates."""
    return np.clip(matrix, training.min(axis=0), training.max(axis=0))


def single_input(query, figure):
    return query.d_sis if figure == "delay" else query.t_sis


def encode(target, figure, space, query, simulated):
    reference = single_input(query, figure)
    if target == "ratio":
        return simulated / reference
    if target == "difference":
        return (simulated - reference) * PICO
    return (simulated - reference) / timescale(space, query)


def decode(target, figure, space, query, value):
    reference = single_input(query, figure)
    if target == "ratio":
        return value * reference
    if target == "difference":
        return reference + value / PICO
    return reference + value * timescale(space, query)


def targets_for(figure, query):
    """The ratio of delays is a candidate only where every training point has d_SIS of 10 ps or more."""
    if figure == "delay" and np.min(query.d_sis) < RATIO_FLOOR:
        return [target for target in TARGETS if target != "ratio"]
    return list(TARGETS)


def pipeline(family, settings):
    if family == "ridge":
        return make_pipeline(StandardScaler(), PolynomialFeatures(settings["degree"]),
                             Ridge(alpha=settings["alpha"]))
    return GradientBoostingRegressor(max_depth=settings["depth"], n_estimators=settings["trees"],
                                     learning_rate=settings["rate"], random_state=0)


def folds(count, seed):
    return list(KFold(FOLDS, shuffle=True, random_state=seed).split(np.zeros(count)))


def cross_predictions(space, query, simulated, figure, target, seed):
    """Out-of-fold predictions of every candidate of one target, keyed by (family, feature set, settings)."""
    values = encode(target, figure, space, query, simulated)
    found = {}
    for train, held in folds(len(query), seed):
        for extended in (False, True):
            matrix = features(space, query, target, extended)
            for degree in DEGREES:
                scaler = StandardScaler().fit(matrix[train])
                expand = PolynomialFeatures(degree).fit(scaler.transform(matrix[train]))
                train_terms = expand.transform(scaler.transform(matrix[train]))
                held_terms = expand.transform(scaler.transform(held_to(matrix[held], matrix[train])))
                for alpha in ALPHAS:
                    model = Ridge(alpha=alpha).fit(train_terms, values[train])
                    key = ("ridge", extended, (("degree", degree), ("alpha", alpha)))
                    found.setdefault(key, np.empty(len(query)))[held] = model.predict(held_terms)

        # trees split on each feature alone, so the extended set is left to ridge
        matrix = features(space, query, target)
        for depth, rate in BOOSTING:
            model = GradientBoostingRegressor(max_depth=depth, n_estimators=max(TREES), learning_rate=rate,
                                              random_state=0).fit(matrix[train], values[train])
            for trees, predicted in enumerate(model.staged_predict(matrix[held]), 1):
                if trees in TREES:
                    key = ("boosting", False, (("depth", depth), ("rate", rate), ("trees", trees)))
                    found.setdefault(key, np.empty(len(query)))[held] = predicted
    return {key: decode(target, figure, space, query, predicted) for key, predicted in found.items()}


@dataclass
class Candidate:
    family: str
    settings: dict
    target: str
    score: float
    residuals: np.ndarray = field(repr=False, default=None)
    extended: bool = False

    def describe(self):
        return {"family": self.family, "settings": self.settings, "target": self.target,
                "features": "extended" if self.extended else "plain", "score": self.score}


def choose(candidates):
    """The candidate with the lowest cross-validation score; the first listed wins a tie."""
    if not candidates:
        raise ModelError("no candidate model to choose from")
    return min(candidates, key=lambda candidate: candidate.score)


def select(space, query, simulated, figure, seed):
    """Every family, setting and target, scored by five-fold cross-validation with the gate's own measure."""
    candidates = []
    for target in targets_for(figure, query):
        for (family, extended, settings), predicted in cross_predictions(space, query, simulated, figure, target,
                                                                         seed).items():
            residuals = errors(predicted, simulated)
            candidates.append(Candidate(family, dict(settings), target, float(residuals.max()), residuals, extended))
    return choose(candidates)


def cross_residuals(space, query, simulated, figure, candidate, seed):
    """Out-of-fold errors of one chosen candidate, for refinement."""
    matrix = features(space, query, candidate.target, candidate.extended)
    values = encode(candidate.target, figure, space, query, simulated)
    predicted = np.empty(len(query))
    for train, held in folds(len(query), seed):
        model = pipeline(candidate.family, candidate.settings).fit(matrix[train], values[train])
        predicted[held] = model.predict(held_to(matrix[held], matrix[train]))
    return errors(decode(candidate.target, figure, space, query, predicted), simulated)


def _select_half(arguments):
    space, points, first_pin, seed, chosen = arguments
    query, simulated = query_of(points, first_pin)

    # skip scikit-learn's checks of every tree's settings, which take a third of the boosting time
    with threadpool_limits(1), config_context(skip_parameter_validation=True, assume_finite=True):
        if chosen is None:
            return {figure: select(space, query, simulated[figure], figure, seed) for figure in FIGURES}
        return {figure: Candidate(chosen[figure].family, chosen[figure].settings, chosen[figure].target,
                                  math.nan, cross_residuals(space, query, simulated[figure], figure,
                                                            chosen[figure], seed), chosen[figure].extended)
                for figure in FIGURES}


@dataclass
class Half:
    """The points of one pair whose later input is one of the two; a ≥ 0 puts them in the second's half."""
    cell: object
    pair: object
    later: str
    space: Space
    points: list
    refined: int = 0
    chosen: dict = None
    before: dict = None

    @property
    def first_pin(self):
        return self.pair.arc.first

    @property
    def late_pin(self):
        return getattr(self.pair.arc, self.later)

    @property
    def name(self):
        return half_name(self.pair, self.later)

    def label(self):
        return f"{self.cell.short} {self.pair.name} L = {self.late_pin}"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_points(path, pair, part):
    """A pair's training or test file, checked; a missing, truncated or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path} is missing; {TRAINING_AGAIN}")
    shape = Shape(path, TRAINING_AGAIN)
    data = shape.mapping(shape.read(), "", ("cell", "pair", "part", "seed", "points"))
    if data["cell"] != pair.cell.name or data["pair"] != pair.name or data["part"] != part:
        shape.fail("", f"holds {data['cell']} {data['pair']} {data['part']}, not {pair.cell.name} {pair.name} "
                       f"{part}")
    labels = {arc.label for arc in pair.arcs}
    points = shape.items(data["points"], "points")
    for index, point in enumerate(points):
        where = f"points[{index}]"
        shape.mapping(point, where, POINT_KEYS)
        for key in POINT_KEYS:
            if key in ("origin", "state", "kind", "late", "early"):
                shape.text(point[key], f"{where}.{key}")
            elif key != "index":
                shape.number(point[key], f"{where}.{key}")
        if point["state"] not in labels:
            shape.fail(f"{where}.state", f"is {point['state']!r}, not a side state of the pair")
        if point["kind"] not in ("both", "either"):
            shape.fail(f"{where}.kind", f"is {point['kind']!r}, not both or either")
        pins = {pair.arc.first, pair.arc.second}
        if {point["late"], point["early"]} != pins:
            shape.fail(where, f"has late {point['late']} and early {point['early']}, not the pair's inputs")
    return data, points


def pin_capacitance(manifest, pair, pin, edge):
    """L's input capacitance for its edge, in farads, at the measured temperature nearest 27 °C."""
    temperatures = manifest.cells.get(pair.cell.short)
    if not temperatures:
        raise InputError(f"{pair.cell.short} has no measured tables in {manifest.path}")
    temperature = min(temperatures, key=lambda value: abs(value - 27.0))
    measured = manifest.read(pair.cell, temperature)
    return measured["pins"][pin]["states"][0]["capacitance"][edge]


def halves_of(pair, points, space_of):
    found = []
    for later in ROLES[::-1]:
        members = [point for point in points if half(point) == later]
        if not members:
            raise InputError(f"{pair.cell.short} {pair.name}: the training file has no point whose later input "
                             f"is {getattr(pair.arc, later)}")
        found.append(Half(pair.cell, pair, later, space_of(later), members))
    return found


def unit_point(point, loads):
    """A point's place in the hypercube's unit space: skew, slew, load and temperature."""
    low, high = TEMPERATURE_RANGE
    return np.array([math.sqrt(abs(point["a"]) / SKEW_LIMIT),
                     math.log(point["slew"] / SLEW_RANGE[0]) / math.log(SLEW_RANGE[1] / SLEW_RANGE[0]),
                     math.log(point["load"] / loads[0]) / math.log(loads[1] / loads[0]),
                     (point["temperature"] - low) / (high - low)])


def refinement_points(points, residuals, count, loads, generator, start):
    """count new points near the worst cross-validation errors, each in its parent's half and side state."""
    order = np.argsort(-np.asarray(residuals), kind="stable")
    parents = order[:max(1, math.ceil(count / REFINE_NEIGHBOURS))]
    low, high = TEMPERATURE_RANGE
    found = []
    while len(found) < count:
        for parent in parents[:count - len(found)]:
            point = points[parent]

            # keep a negative skew off zero, which belongs to the other half
            sign = 1.0 if point["a"] >= 0 else -1.0
            floor = 0.0 if sign > 0 else 1e-3
            moved = np.clip(unit_point(point, loads) + generator.normal(0.0, REFINE_SPREAD, 4), 0.0, 1.0)
            moved[0] = max(moved[0], floor)

            found.append({"origin": "refine", "index": start + len(found), "state": point["state"],
                          "a": float(sign * SKEW_LIMIT * moved[0] ** 2),
                          "slew": float(SLEW_RANGE[0] * (SLEW_RANGE[1] / SLEW_RANGE[0]) ** moved[1]),
                          "load": float(loads[0] * (loads[1] / loads[0]) ** moved[2]),
                          "temperature": float(low + (high - low) * moved[3])})
    return found


@dataclass
class Training:
    """One pair's training file and its halves."""
    pair: object
    path: Path
    digest: str
    loads: list
    halves: list


def space_of(pair, manifest, bench):
    unit = bench.kit.header().capacitance

    def build(later):
        pin = getattr(pair.arc, later)
        edge = pair.arc.first_edge if later == "first" else pair.arc.second_edge
        return Space([arc.label for arc in pair.arcs], pin_capacitance(manifest, pair, pin, edge) * unit,
                     bench.thresholds.full_ramp(1.0))
    return build


def load_training(root, pair, space_of_pair):
    path = pair_path(root, pair, "train")
    data, points = read_points(path, pair, "train")
    shape = Shape(path, TRAINING_AGAIN)
    space = shape.mapping(data.get("space"), "space", ("load",))
    loads = shape.numbers(space["load"], "space.load", 2)
    return Training(pair, path, digest(path), loads, halves_of(pair, points, space_of_pair))


def _map(function, items, jobs):
    if jobs <= 1 or len(items) <= 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


def select_all(halves, seed, jobs, chosen=False):
    """Every half's delay and transition model chosen afresh, or only the chosen ones' residuals."""
    work = [(each.space, each.points, each.first_pin, seed, each.chosen if chosen else None) for each in halves]
    return _map(_select_half, work, jobs)


def refine(bench, trainings, count, seed, jobs, log=print):
    """Adds up to count points to every pair near its worst cross-validation errors, in rounds."""
    halves = [each for training in trainings for each in training.halves]
    remaining = count
    round_number = 0
    while remaining > 0:
        size = min(REFINE_ROUND, remaining)
        work = []
        for position, training in enumerate(trainings):
            points, residuals = [], []
            for each in training.halves:
                points += each.points
                residuals += np.maximum(each.chosen["delay"].residuals,
                                        each.chosen["transition"].residuals).tolist()
            generator = np.random.default_rng((seed, 2, position, round_number))
            start = count - remaining
            new = refinement_points(points, residuals, size, training.loads, generator, start)
            pair = training.pair
            work.append(Job(pair, new, f"refine_{pair.cell.short}_{pair.name}_{round_number:02d}",
                            training.loads[1]))
        log(f"refinement round {round_number + 1}: {size} points for each of {len(trainings)} pairs")
        for training, rows in zip(trainings, run_jobs(bench, work, "refine")):
            for each in training.halves:
                added = [row for row in rows if half(row) == each.later]
                each.points += added
                each.refined += len(added)
        remaining -= size
        round_number += 1
        if remaining > 0:
            for each, found in zip(halves, select_all(halves, seed, jobs, chosen=True)):
                for figure in FIGURES:
                    each.chosen[figure].residuals = found[figure].residuals


def fit_pairs(bench, trainings, out, refine_count, seed, jobs, log=print):
    """Chooses, refines and refits every half's models from the training files alone, and saves them."""
    halves = [each for training in trainings for each in training.halves]
    for each, found in zip(halves, select_all(halves, seed, jobs)):
        each.chosen = found
        each.before = {figure: found[figure].score for figure in FIGURES}
    if refine_count:
        refine(bench, trainings, refine_count, seed, jobs, log)
        for each, found in zip(halves, select_all(halves, seed, jobs)):
            each.chosen = found
    for training in trainings:
        refined = [point for each in training.halves for point in each.points if point["origin"] == "refine"]
        refine_path = Path(out) / training.pair.cell.short / f"{training.pair.name}.refine.json"
        publish(refine_path, json.dumps({"cell": training.pair.cell.name, "pair": training.pair.name,
                                         "seed": seed, "points": refined}, indent=1))
        for each in training.halves:
            save_half(out, each, training, digest(refine_path), seed)
    return halves


def save_half(out, each, training, refine_digest, seed):
    query, simulated = query_of(each.points, each.first_pin)
    models, ranges = {}, {}
    for figure in FIGURES:
        chosen = each.chosen[figure]
        matrix = features(each.space, query, chosen.target, chosen.extended)
        values = encode(chosen.target, figure, each.space, query, simulated[figure])
        with threadpool_limits(1):
            models[figure] = pipeline(chosen.family, chosen.settings).fit(matrix, values)
            ranges[figure] = {"low": matrix.min(axis=0).tolist(), "high": matrix.max(axis=0).tolist()}
    folder = Path(out) / each.cell.short
    folder.mkdir(parents=True, exist_ok=True)
    model_path = folder / f"{each.name}.skops"
    skops.io.dump(models, model_path)
    counts = {origin: sum(point["origin"] == origin for point in each.points)
              for origin in ("hypercube", "edge", "refine")}
    meta = {"cell": each.cell.name, "pair": each.pair.name, "later": each.later, "late_pin": each.late_pin,
            "first_pin": each.first_pin, "space": each.space.as_dict(), "seed": seed,
            "training": {"file": training.path.name, "digest": training.digest, "refine_digest": refine_digest,
                         "hypercube": counts["hypercube"], "edge": counts["edge"], "refined": counts["refine"]},
            "model_digest": digest(model_path),
            "figures": {figure: {**each.chosen[figure].describe(), "before": each.before[figure],
                                 "range": ranges[figure]} for figure in FIGURES}}
    publish(folder / f"{each.name}.json", json.dumps(meta, indent=1))


class HalfModel:
    """A saved half: its delay and transition pipelines and what their features need."""

    def __init__(self, meta, models):
        self.meta = meta
        self.models = models
        space = meta["space"]
        self.space = Space(space["states"], space["pin_capacitance"], space["ramp_per_slew"])

    @classmethod
    def load(cls, out, cell_short, name):
        folder = Path(out) / cell_short
        meta_path, model_path = folder / f"{name}.json", folder / f"{name}.skops"
        for path in (meta_path, model_path):
            if not path.exists():
                raise ModelError(f"{path} is missing; {MODEL_AGAIN}")
        shape = Shape(meta_path, MODEL_AGAIN)
        meta = shape.mapping(shape.read(), "", ("space", "figures", "model_digest", "late_pin"))
        if digest(model_path) != meta["model_digest"]:
            raise ModelError(f"{model_path} is not the model that {meta_path.name} describes; {MODEL_AGAIN}")
        try:
            models = skops.io.load(model_path, trusted=TRUSTED)
        except Exception as error:
            raise ModelError(f"{model_path} does not load ({error}); {MODEL_AGAIN}") from None
        return cls(meta, models)

    def predict(self, query, extrapolate=False):
        """Predicted MIS delay and transition from the reference input's crossing, in seconds."""
        low, high = TEMPERATURE_RANGE
        outside = (query.temperature < low) | (query.temperature > high)
        if outside.any() and not extrapolate:
            raise ModelError(f"temperature {query.temperature[outside][0]:g} °C is outside the model's "
                             f"{low:g} to {high:g} °C")
        skew = (query.g < 0) | (query.g > SKEW_LIMIT) | ~np.isfinite(query.g)
        if skew.any():
            raise ModelError(f"g = {query.g[skew][0]:g} is outside the model's 0 to {SKEW_LIMIT:g}")
        unknown = [state for state in query.state if state not in self.space.states]
        if unknown:
            raise ModelError(f"side state {unknown[0]} is not one of the model's "
                             f"({', '.join(self.space.states)})")
        found = {}
        for figure in FIGURES:
            model = self.meta["figures"][figure]
            target = model["target"]
            matrix = features(self.space, query, target, model["features"] == "extended")
            matrix = np.clip(matrix, model["range"]["low"], model["range"]["high"])
            found[figure] = decode(target, figure, self.space, query, self.models[figure].predict(matrix))
        return found


def half_name(pair, later):
    return f"{pair.name}.{getattr(pair.arc, later)}_later"


def half_model(out, pair, later):
    """The saved model of the half whose later input is the first or the second; every prediction loads it here."""
    return HalfModel.load(out, pair.cell.short, half_name(pair, later))


def held_out(out, pair, test_path):
    """Both halves of one pair judged on the test file, read once after the models are fixed."""
    _, points = read_points(test_path, pair, "test")
    found = []
    for later in ROLES[::-1]:
        late_pin = getattr(pair.arc, later)
        model = half_model(out, pair, later)
        members = [point for point in points if half(point) == later]
        if not members:
            raise InputError(f"{test_path}: no test point has {late_pin} as its later input")
        query, simulated = query_of(members, pair.arc.first)
        predicted = model.predict(query)
        shares = {figure: errors(predicted[figure], simulated[figure]) for figure in FIGURES}
        worst = {}
        for figure in FIGURES:
            index = int(np.argmax(shares[figure]))
            point = members[index]
            worst[figure] = {"error": float(shares[figure][index]), "origin": point["origin"],
                             "state": point["state"], "a": point["a"], "slew": point["slew"], "load": point["load"],
                             "temperature": point["temperature"], "simulated": float(simulated[figure][index]),
                             "predicted": float(predicted[figure][index])}
        meta = model.meta
        found.append({
            "cell": pair.cell.short, "pair": pair.name, "late_pin": late_pin,
            "kinds": sorted({point["kind"] for point in members}),
            "figures": meta["figures"], "training": meta["training"],
            "test": sum(point["origin"] == "hypercube" for point in members),
            "directed": sum(point["origin"] == "directed" for point in members),
            "worst": worst, "passed": all(item["error"] <= 1.0 for item in worst.values()),
            "ratios": corner_ratios(model, [point for point in members if point["origin"] == "directed"],
                                    pair.arc.first),
        })
    return found


def corner_ratios(model, points, first_pin):
    """Predicted d_MIS / d_SIS at g = 0 at each directed corner and side state, where d_SIS is 10 ps or more."""
    corners = {}
    for point in points:
        corners.setdefault((point["state"], point["slew"], point["load"]), point)
    found = []
    for (state, slew, load), point in sorted(corners.items()):
        query, _ = query_of([point], first_pin)
        query.g = np.zeros(1)
        d_sis = float(query.d_sis[0])
        ratio = None
        if d_sis >= RATIO_FLOOR:
            ratio = float(model.predict(query)["delay"][0] / d_sis)
        found.append({"state": state, "slew": slew, "load": load, "d_sis": d_sis, "ratio": ratio})
    return found


def report_lines(report):
    lines = [f"{'cell':9} {'pair':22} {'L':3} {'delay model':28} {'cv before':>9} {'after':>6} {'refined':>7} "
             f"{'train':>5} {'test':>4} {'dir':>4} {'delay':>6} {'trans':>6}  verdict"]
    for entry in report["halves"]:
        delay = entry["figures"]["delay"]
        settings = ",".join(f"{value:g}" for value in delay["settings"].values())
        model = f"{delay['family']}({settings}) {delay['target']}"
        lines.append(f"{entry['cell']:9} {entry['pair']:22} {entry['late_pin']:3} {model:28} "
                     f"{delay['before']:9.2f} {delay['score']:6.2f} {entry['training']['refined']:7d} "
                     f"{sum(entry['training'][origin] for origin in ('hypercube', 'edge', 'refined')):5d} "
                     f"{entry['test']:4d} "
                     f"{entry['directed']:4d} {entry['worst']['delay']['error']:6.2f} "
                     f"{entry['worst']['transition']['error']:6.2f}  {'pass' if entry['passed'] else 'MISS'}")
    return lines


def read_report(path):
    """The held-out report; a missing or unreadable one fails."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path} is missing; {MODEL_AGAIN}")
    shape = Shape(path, MODEL_AGAIN)
    report = shape.mapping(shape.read(), "", ("halves",))
    for index, entry in enumerate(shape.items(report["halves"], "halves")):
        shape.mapping(entry, f"halves[{index}]", ("cell", "pair", "late_pin", "passed", "worst"))
        if not isinstance(entry["passed"], bool):
            shape.fail(f"halves[{index}].passed", "is not true or false")
    return report


def missed_cells(report):
    """Cells with a half that missed its held-out bound, each with its worst error."""
    found = {}
    for entry in report["halves"]:
        if not entry["passed"]:
            worst = max(entry["worst"].values(), key=lambda item: item["error"])["error"]
            found[entry["cell"]] = max(found.get(entry["cell"], 0.0), worst)
    return found


def unlisted(missed, pending_text):
    """Missed cells that have no pending row of their own."""
    named = {line.split()[0] for line in pending_text.splitlines() if line.strip()}
    return [cell for cell in missed if f"jetty-effort:fit:{cell}" not in named]
