import hashlib
import json
import math
import warnings
import zlib
from concurrent.futures import ProcessPoolExecutor
from contextlib import ExitStack
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skops.io
from scipy.linalg import solve_triangular, svd
from sklearn import config_context
from sklearn.ensemble import GradientBoostingRegressor
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from sklearn.linear_model import Ridge
from sklearn.model_selection import KFold
from sklearn.pipeline import make_pipeline
from sklearn.preprocessing import PolynomialFeatures, StandardScaler
from threadpoolctl import threadpool_limits

from .bench import TEMPERATURE_RANGE, InputError, publish
from .measurements import Shape
from .mis import ROLES, SKEW_LIMIT, SLEW_RANGE, Job, half, pair_path, run_jobs
from . import waveform

BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
RATIO_FLOOR = 10e-12
FOLDS = 5
DEGREES = (2, 3, 4)
ALPHAS = (1e-6, 1e-2, 1e-1, 1e0, 1e1)
BOOSTING = ((2, 0.2),)
TREES = (100, 200)
RESTARTS = 2
NOISE_BOUNDS = (1e-10, 1e-1)
TARGETS = ("ratio", "difference", "scaled")
FEATURE_SETS = {"ridge": ("plain", "extended"), "boosting": ("plain",), "gp": ("plain", "causal")}
REGION_TOLERANCE = 0.1e-12
SHOULDER_POINTS = 3
SHOULDER_SCORE = 5.0
FIGURES = ("delay", "transition")
FURTHER_TESTS = ("second", "third")
REFINE_ROUND = 50
REFINE_NEIGHBOURS = 5
REFINE_SPREAD = 0.03
TRUSTED = ["sklearn.tree._tree.Tree", "sklearn.gaussian_process.kernels.Sum",
           "sklearn.gaussian_process.kernels.Product", "sklearn.gaussian_process.kernels.ConstantKernel",
           "sklearn.gaussian_process.kernels.Matern", "sklearn.gaussian_process.kernels.WhiteKernel"]
FIT_FOLDER = "fit"
PICO = 1e12
TRAINING_AGAIN = "run `jetty-effort measure` on that pair again"
MODEL_AGAIN = "run `jetty-effort fit` again"
WAVEFORM_KEYS = ("mis_to_last", "select_stop", "select_start", "stop_level", "start_level")
THRESHOLD_COUNT = 3
SEGMENT_MINIMUM = 5
POINT_KEYS = ("origin", "index", "state", "a", "slew", "load", "temperature", "kind", "g", "first_delay",
              "first_transition", "first_to_last", "second_delay", "second_transition", "second_to_last", "skew",
              "mis_delay", "mis_transition", "late", "early", "shoulder_length", "shoulder_level")


class ModelError(Exception):
    pass


def bound(simulated):
    return np.maximum(BOUND_SHARE * np.abs(simulated), BOUND_FLOOR)


def errors(predicted, simulated):
    """Each point's error as a share of its bound, the larger of 5 % and 2 ps."""
    return np.abs(np.asarray(predicted) - np.asarray(simulated)) / bound(np.asarray(simulated))


@dataclass
class Space:
    """What a half's features and guard need besides the points: its side states, L's pin capacitance, the ramp,
    the sample's declared temperatures and the output's thresholds as shares of its edge."""
    states: list
    pin_capacitance: float
    ramp_per_slew: float
    temperatures: tuple = TEMPERATURE_RANGE
    shares: tuple = ()
    edge: str = ""

    def as_dict(self):
        return {"states": self.states, "pin_capacitance": self.pin_capacitance, "ramp_per_slew": self.ramp_per_slew,
                "temperatures": list(self.temperatures), "shares": list(self.shares), "edge": self.edge}


@dataclass
class Query:
    """Points to predict or fit, as arrays.

    d_sis and t_sis are the reference input's single-input runs, d_other the other input's single-input delay, and
    either marks the points of an 'either' arc. to_last is the time from the output's 50 % crossing to its last
    slew threshold crossing in the reference input's single-input run, and tenths the times of its crossing of
    every tenth of the supply, where the waveform model needs them."""
    g: np.ndarray
    load: np.ndarray
    slew: np.ndarray
    temperature: np.ndarray
    state: list
    d_sis: np.ndarray
    t_sis: np.ndarray
    d_other: np.ndarray
    either: np.ndarray
    to_last: np.ndarray
    tenths: np.ndarray = None

    def __len__(self):
        return len(self.g)

    def take(self, index):
        index = np.flatnonzero(index) if np.asarray(index).dtype == bool else np.asarray(index)
        return Query(self.g[index], self.load[index], self.slew[index], self.temperature[index],
                     [self.state[i] for i in index], self.d_sis[index], self.t_sis[index], self.d_other[index],
                     self.either[index], self.to_last[index], None if self.tenths is None else self.tenths[index])


def reference_role(point, first_pin):
    """The input that the target is measured from: L for 'both', E for 'either'."""
    pin = point["late"] if point["kind"] == "both" else point["early"]
    return "first" if pin == first_pin else "second"


def simulated_of(points, first_pin):
    """The reference input's single-input runs, the other input's delay and the MIS delay measured from the
    reference input's crossing."""
    values = {name: [] for name in ("d_sis", "t_sis", "d_other", "to_last", "delay", "transition")}
    for point in points:
        role = reference_role(point, first_pin)
        other = "second" if role == "first" else "first"
        crossing = 0.0 if role == "first" else point["skew"]
        values["d_sis"].append(point[f"{role}_delay"])
        values["t_sis"].append(point[f"{role}_transition"])
        values["d_other"].append(point[f"{other}_delay"])
        values["to_last"].append(point[f"{role}_to_last"])
        values["delay"].append(point["mis_delay"] - crossing)
        values["transition"].append(point["mis_transition"])
    return {name: np.array(value, dtype=float) for name, value in values.items()}


def query_of(points, first_pin):
    values = simulated_of(points, first_pin)
    query = Query(np.array([point["g"] for point in points], dtype=float),
                  np.array([point["load"] for point in points], dtype=float),
                  np.array([point["slew"] for point in points], dtype=float),
                  np.array([point["temperature"] for point in points], dtype=float),
                  [point["state"] for point in points], values["d_sis"], values["t_sis"], values["d_other"],
                  np.array([point["kind"] == "either" for point in points], dtype=bool), values["to_last"])
    if points and all("first_crossings" in point for point in points):
        query.tenths = np.array([point[f"{reference_role(point, first_pin)}_crossings"] for point in points],
                                dtype=float)
    return query, {figure: values[figure] for figure in FIGURES}


def ramp(space, query):
    return space.ramp_per_slew * query.slew


def timescale(space, query):
    """n: the full input ramp, the reference output transition and abs(d_SIS)."""
    return ramp(space, query) + query.t_sis + np.abs(query.d_sis)


def single_input_delays(query):
    """d_L and d_E: the reference input is E of an 'either' arc and L of a 'both' arc."""
    return np.where(query.either, query.d_other, query.d_sis), np.where(query.either, query.d_sis, query.d_other)


def margin(space, query):
    """m: the time from the start of L's ramp to E's arrival."""
    d_late, _ = single_input_delays(query)
    return d_late + ramp(space, query) / 2 - query.g * query.slew


def transition_margin(space, query):
    """m_t: the margin m plus the time from the output's 50 % crossing to its last slew threshold crossing in the
    reference input's single-input run."""
    return margin(space, query) + query.to_last


def overlap(space, query):
    """o: how long the two input ramps overlap, negative once they are apart."""
    d_late, d_early = single_input_delays(query)
    return ramp(space, query) - np.abs(query.g * query.slew - d_late + d_early)


def features(space, query, target, kind="plain"):
    """The one feature matrix of training and prediction, of the plain, extended or causal set."""
    scale = timescale(space, query)
    spread = query.g * query.slew / scale
    ramp_share = np.log(ramp(space, query) / query.t_sis)
    if kind == "causal":
        columns = [margin(space, query) / scale, transition_margin(space, query) / scale,
                   overlap(space, query) / scale, spread, ramp_share,
                   query.d_sis / (ramp(space, query) + query.t_sis), query.temperature]
    else:
        columns = [query.g, np.log(query.load / space.pin_capacitance), np.log(query.slew), query.temperature]
    if kind == "extended":
        columns += [spread, ramp_share, np.sqrt(query.g)]
    if len(space.states) > 1:
        for label in space.states:
            columns.append(np.array([state == label for state in query.state], dtype=float))
    return np.column_stack(columns)


def in_region(space, query, figure="delay"):
    """'either' points whose later input starts after the output's single-input crossing, at 50 % for the delay
    and at the last slew threshold for the transition."""
    found = margin(space, query) if figure == "delay" else transition_margin(space, query)
    return query.either & (found <= 0)


def held_in_region(inside, found, reference):
    """The rule of the causal region: it holds a training point, and every one there lies within the tolerance of
    the single-input figure."""
    return bool(inside.any()) and bool(np.all(np.abs(found - reference)[inside] <= REGION_TOLERANCE))


def uses_region(figure, space, query, simulated):
    """A model uses its causal region where it holds a training point and every one there has its MIS figure
    within the tolerance of the single-input one."""
    return held_in_region(in_region(space, query, figure), simulated, single_input(query, figure))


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


def gaussian_process(columns, seed, restarts):
    kernel = (ConstantKernel() * Matern(length_scale=np.ones(columns), nu=2.5)
              + WhiteKernel(noise_level=1e-4, noise_level_bounds=NOISE_BOUNDS))
    return make_pipeline(StandardScaler(), GaussianProcessRegressor(kernel, normalize_y=True,
                                                                    n_restarts_optimizer=restarts,
                                                                    random_state=seed))


def pipeline(family, settings, columns, seed, restarts=RESTARTS):
    """A family's pipeline; the Gaussian process optimises its kernel from 1 + restarts starts."""
    if family == "ridge":
        return make_pipeline(StandardScaler(), PolynomialFeatures(settings["degree"]),
                             Ridge(alpha=settings["alpha"]))
    if family == "gp":
        return gaussian_process(columns, seed, restarts)
    return GradientBoostingRegressor(max_depth=settings["depth"], n_estimators=settings["trees"],
                                     learning_rate=settings["rate"], random_state=0)


def folds(count, seed):
    return list(KFold(FOLDS, shuffle=True, random_state=seed).split(np.zeros(count)))


def polynomial_terms(matrix, degree):
    """The ridge pipeline's terms of every point, with the scaler fitted on them all."""
    return PolynomialFeatures(degree).fit_transform(StandardScaler().fit_transform(matrix))


def ridge_left_out(terms, values, alphas):
    """Leave-one-out predictions of ridge with an unpenalised intercept at each alpha, from the hat matrix.

    The centred terms' singular vectors give H = U diag(s^2 / (s^2 + alpha)) U' + 1 1' / n, and each point's
    left-out residual is its residual over 1 - H_ii."""
    centred = terms - terms.mean(axis=0)
    targets = values - values.mean()
    try:
        vectors, singular, _ = np.linalg.svd(centred, full_matrices=False)
    except np.linalg.LinAlgError:
        # LAPACK's divide-and-conquer SVD fails to converge on some finite matrices with one BLAS thread, as on
        # o211ai_1's degree-4 terms of B1 and C1 falling, so take the slower QR iteration there.
        vectors, singular, _ = svd(centred, full_matrices=False, lapack_driver="gesvd")
    projected = vectors.T @ targets
    found = {}
    for alpha in alphas:
        shrink = singular ** 2 / (singular ** 2 + alpha)
        residuals = targets - vectors @ (shrink * projected)
        leverage = (vectors ** 2) @ shrink + 1.0 / len(values)
        found[alpha] = values - residuals / (1.0 - leverage)
    return found


def gaussian_process_left_out(model):
    """Leave-one-out predictions of a fitted Gaussian-process pipeline with its kernel held (Rasmussen and
    Williams, Gaussian Processes for Machine Learning, section 5.4.2)."""
    regressor = model[-1]
    lower_inverse = solve_triangular(regressor.L_, np.eye(len(regressor.L_)), lower=True)
    inverse_diagonal = np.sum(lower_inverse ** 2, axis=0)
    residuals = regressor.alpha_.ravel() / inverse_diagonal
    scale = np.ravel(regressor._y_train_std)[0] if regressor.normalize_y else 1.0
    mean = np.ravel(regressor._y_train_mean)[0] if regressor.normalize_y else 0.0
    return (regressor.y_train_.ravel() - residuals) * scale + mean


def cross_predictions(space, query, simulated, figure, target, seed):
    """Predictions of every candidate of one target at points it was not fitted on, keyed by (family, feature
    set, settings), with the fitted Gaussian processes by the same keys.

    The Gaussian process and ridge give leave-one-out predictions in closed form, each Gaussian process from one
    kernel optimisation with its restarts on every point, and boosting gives five shuffled folds."""
    values = encode(target, figure, space, query, simulated)
    matrices = {kind: features(space, query, target, kind) for kind in ("plain", "extended", "causal")}
    found, fitted = {}, {}
    for kind in FEATURE_SETS.get("ridge", ()):
        for degree in DEGREES:
            terms = polynomial_terms(matrices[kind], degree)
            for alpha, predicted in ridge_left_out(terms, values, ALPHAS).items():
                found["ridge", kind, (("degree", degree), ("alpha", alpha))] = predicted

    matrix = matrices["plain"]
    for depth, rate in BOOSTING if "boosting" in FEATURE_SETS else ():
        for train, held in folds(len(query), seed):
            model = GradientBoostingRegressor(max_depth=depth, n_estimators=max(TREES), learning_rate=rate,
                                              random_state=0).fit(matrix[train], values[train])
            for trees, predicted in enumerate(model.staged_predict(matrix[held]), 1):
                if trees in TREES:
                    key = ("boosting", "plain", (("depth", depth), ("rate", rate), ("trees", trees)))
                    found.setdefault(key, np.empty(len(query)))[held] = predicted

    for kind in FEATURE_SETS.get("gp", ()):
        matrix = matrices[kind]
        key = ("gp", kind, ())
        fitted[key] = gaussian_process(matrix.shape[1], seed, RESTARTS).fit(matrix, values)
        found[key] = gaussian_process_left_out(fitted[key])
    return {key: decode(target, figure, space, query, predicted) for key, predicted in found.items()}, fitted


def changeover_of(points, first_pin):
    """The select node's stop and start times from the reference input's crossing, the output's levels there and
    the MIS crossings of the three thresholds."""
    times, levels, crossings = [], [], []
    for point in points:
        crossing = 0.0 if reference_role(point, first_pin) == "first" else point["skew"]
        times.append([point["select_stop"] - crossing, point["select_start"] - crossing])
        levels.append([point["stop_level"], point["start_level"]])
        crossings.append([point["mis_delay"] - crossing, point["mis_to_last"], point["mis_transition"]])
    times, levels, crossings = (np.array(value, dtype=float).T for value in (times, levels, crossings))
    return {"times": times, "levels": levels, "crossings": waveform.edge_crossings(*crossings)}


def takes_waveform(space, points):
    """A half whose points record the select node's changeover and hold a shoulder takes the waveform model as a
    candidate."""
    return (bool(space.shares) and all(key in point for point in points for key in WAVEFORM_KEYS + ("first_crossings",))
            and any(point["shoulder_length"] > 0 for point in points))


def quantity_names():
    return ["stop", "start", "stop_level", "start_level"] + list(waveform.SEGMENTS)


def waveform_matrix(space, query, times, crossings=None):
    """The features of the waveform model's quantities. The times take the causal set. The levels add the stop
    and start times less the single-input 50 % crossing, over n. The paths stack one row per point and
    threshold, with the threshold's share and the stop and start times less its single-input crossing."""
    matrix = features(space, query, "scaled", "causal")
    if times is None:
        return matrix
    scale = timescale(space, query)
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    if crossings is None:
        return np.column_stack([matrix, (times[0] - single[1]) / scale, (times[1] - single[1]) / scale])
    return np.vstack([np.column_stack([matrix, np.full(len(query), share), (times[0] - single[index]) / scale,
                                       (times[1] - single[index]) / scale])
                      for index, share in enumerate(space.shares)])


def threshold_regions(space, query):
    """'either' points whose later input starts after the single-input output has crossed a threshold, one row of
    the three thresholds each."""
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    return query.either & (margin(space, query) + single - single[1] <= 0)


def uses_threshold_regions(space, query, change):
    """The waveform model takes the single-input crossing of a threshold in its region where the region holds a
    training point and every one there crosses within the tolerance of the single-input crossing."""
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    return held_in_region(threshold_regions(space, query), change["crossings"], single)


def waveform_values(space, query, change, region=False):
    """Each quantity's target and its rows: the times and levels take one row per point, and each path one row
    per point and threshold, those whose crossing lies on it and, with region, outside the threshold's region."""
    scale = timescale(space, query)
    every = np.ones(len(query), dtype=bool)
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    found = {"stop": (change["times"][0] / scale, every), "start": (change["times"][1] / scale, every)}
    shares, tenths = waveform.edge_tenths(query.tenths.T, space.edge)
    for name, level in zip(waveform.LEVELS, change["levels"]):
        found[name] = (waveform.time_at(shares, tenths, level) / scale, every)
    placed = waveform.targets(change["crossings"], single, change["times"], change["levels"], space.shares, scale)
    segments = np.concatenate([segment for segment, _ in placed])
    values = np.concatenate([value for _, value in placed])
    outside = ~threshold_regions(space, query).ravel() if region else np.ones(len(values), dtype=bool)
    for number, name in enumerate(waveform.SEGMENTS):
        found[name] = (values, (segments == number) & outside)
    return found


def group_left_out(model, groups):
    """Predictions of a fitted Gaussian-process pipeline at its training rows, each group of rows left out
    together with the kernel held (Rasmussen and Williams, section 5.4.2, taken over a block)."""
    regressor = model[-1]
    lower_inverse = solve_triangular(regressor.L_, np.eye(len(regressor.L_)), lower=True)
    inverse = lower_inverse.T @ lower_inverse
    alpha = regressor.alpha_.ravel()
    residuals = np.empty(len(alpha))
    for group in np.unique(groups):
        rows = np.flatnonzero(groups == group)
        residuals[rows] = np.linalg.solve(inverse[np.ix_(rows, rows)], alpha[rows])
    scale = np.ravel(regressor._y_train_std)[0] if regressor.normalize_y else 1.0
    mean = np.ravel(regressor._y_train_mean)[0] if regressor.normalize_y else 0.0
    return (regressor.y_train_.ravel() - residuals) * scale + mean


def waveform_fit(space, query, change, seed, left_out=False, region=False):
    """Every quantity's Gaussian process, and with left_out each one's predictions at rows it was not fitted on:
    a point's rows are left out together, and the rows of a path that it did not see are predicted plainly. A path
    with fewer than SEGMENT_MINIMUM rows has no model."""
    points = np.arange(len(query))
    models, predicted = {}, {}
    for name, (values, members) in waveform_values(space, query, change, region).items():
        if members.sum() < SEGMENT_MINIMUM:
            models[name] = None
            continue
        if name in waveform.SEGMENTS:
            matrix, groups = waveform_matrix(space, query, change["times"], True), np.tile(points, len(space.shares))
        else:
            matrix, groups = waveform_matrix(space, query, None if name in waveform.TIMES else change["times"]), points
        with quiet():
            models[name] = gaussian_process(matrix.shape[1], seed, RESTARTS).fit(matrix[members], values[members])
            if left_out:
                found = models[name].predict(matrix)
                found[members] = group_left_out(models[name], groups[members])
                predicted[name] = found
    return models, predicted


def waveform_figures(space, query, quantities, region=False):
    """Delay and transition of the waveform that the quantities describe; a path without a model places its
    crossing at the single-input one, the straight share of the shoulder or the start, and with region a threshold
    in its region is crossed at the single-input crossing."""
    scale = timescale(space, query)
    times = (quantities["stop"] * scale, quantities["start"] * scale)
    shares, tenths = waveform.edge_tenths(query.tenths.T, space.edge)
    levels = tuple(waveform.level_at(shares, tenths, quantities[name] * scale) for name in waveform.LEVELS)
    paths = {name: None if quantities.get(name) is None else np.reshape(quantities[name], (len(space.shares), -1))
             for name in waveform.SEGMENTS}
    zero = np.zeros(len(query))
    values = []
    for index, share in enumerate(space.shares):
        fallback = (zero, waveform.linear_share(levels, share), zero)
        values.append([fallback[number] if paths[name] is None else paths[name][index]
                       for number, name in enumerate(waveform.SEGMENTS)])
    single = waveform.edge_crossings(query.d_sis, query.to_last, query.t_sis)
    crossings = waveform.derived(single, times, levels, space.shares, scale, values)
    if region:
        crossings = np.where(threshold_regions(space, query), single, crossings)
    return waveform.figures(crossings)


def waveform_candidates(space, query, points, first_pin, simulated, seed):
    """The waveform model's candidates for delay and transition, scored by the gate's measure at points that each
    quantity was not fitted on."""
    change = changeover_of(points, first_pin)
    region = uses_threshold_regions(space, query, change)
    models, predicted = waveform_fit(space, query, change, seed, left_out=True, region=region)
    found = waveform_figures(space, query, predicted, region)
    candidates = {}
    for figure in FIGURES:
        residuals = errors(found[figure], simulated[figure])
        candidates[figure] = Candidate("waveform", {}, "crossings", float(residuals.max()), residuals, "causal",
                                       region, models)
    return candidates


@dataclass
class Candidate:
    family: str
    settings: dict
    target: str
    score: float
    residuals: np.ndarray = field(repr=False, default=None)
    features: str = "plain"
    region: bool = False
    fitted: object = field(repr=False, default=None)

    def describe(self):
        return {"family": self.family, "settings": self.settings, "target": self.target,
                "features": self.features, "region": self.region, "score": self.score}


def choose(candidates):
    """The candidate with the lowest cross-validation score; the first listed wins a tie."""
    if not candidates:
        raise ModelError("no candidate model to choose from")
    return min(candidates, key=lambda candidate: candidate.score)


def fitted_part(space, query, region, figure):
    """The points that a model is fitted on: all of them, or those outside a used causal region."""
    return ~in_region(space, query, figure) if region else np.ones(len(query), dtype=bool)


def with_region(query, simulated, part, predicted, figure):
    """Errors of every point, those in a used causal region predicted as the single-input figure."""
    found = np.empty(len(query))
    found[part] = errors(predicted, simulated[part])
    found[~part] = errors(single_input(query, figure)[~part], simulated[~part])
    return found


def select(space, query, simulated, figure, seed, region=False, extra=None):
    """Every family, feature set, setting and target, and the waveform model where extra gives it, scored with the
    gate's own measure at points that each was not fitted on. A chosen Gaussian process keeps its fitted pipeline,
    which is the refit's exactly."""
    part = fitted_part(space, query, region, figure)
    fitted = query.take(part)
    candidates = [] if extra is None else [extra]
    for target in targets_for(figure, fitted):
        with quiet():
            found, models = cross_predictions(space, fitted, simulated[part], figure, target, seed)
        for (family, kind, settings), predicted in found.items():
            residuals = with_region(query, simulated, part, predicted, figure)
            candidates.append(Candidate(family, dict(settings), target, float(residuals.max()), residuals, kind,
                                        region, models.get((family, kind, settings))))
    chosen = choose(candidates)
    for candidate in candidates:
        if candidate is not chosen:
            candidate.fitted = None
    return chosen


def cross_residuals(space, query, simulated, figure, candidate, seed):
    """Errors of one chosen candidate at points that it was not fitted on, by the selection's own rule, for
    refinement."""
    part = fitted_part(space, query, candidate.region, figure)
    fitted = query.take(part)
    matrix = features(space, fitted, candidate.target, candidate.features)
    values = encode(candidate.target, figure, space, fitted, simulated[part])
    with quiet():
        if candidate.family == "ridge":
            terms = polynomial_terms(matrix, candidate.settings["degree"])
            predicted = ridge_left_out(terms, values, [candidate.settings["alpha"]])[candidate.settings["alpha"]]
        elif candidate.family == "gp":
            predicted = gaussian_process_left_out(pipeline("gp", candidate.settings, matrix.shape[1], seed)
                                                  .fit(matrix, values))
        else:
            predicted = np.empty(len(fitted))
            for train, held in folds(len(fitted), seed):
                model = pipeline(candidate.family, candidate.settings, matrix.shape[1], seed)
                model.fit(matrix[train], values[train])
                predicted[held] = model.predict(held_to(matrix[held], matrix[train]))
    return with_region(query, simulated, part, decode(candidate.target, figure, space, fitted, predicted), figure)


def quiet():
    """One BLAS thread, no parameter checks and no optimiser warnings in a fit worker."""
    stack = ExitStack()
    stack.enter_context(threadpool_limits(1))

    # skip scikit-learn's checks of every tree's settings, which take a third of the boosting time
    stack.enter_context(config_context(skip_parameter_validation=True, assume_finite=True))
    stack.enter_context(warnings.catch_warnings())
    warnings.simplefilter("ignore", ConvergenceWarning)
    return stack


def _select_half(arguments):
    space, points, first_pin, seed, chosen = arguments
    query, simulated = query_of(points, first_pin)
    shaped = None
    if takes_waveform(space, points) and (chosen is None or any(chosen[figure].family == "waveform"
                                                                for figure in FIGURES)):
        shaped = waveform_candidates(space, query, points, first_pin, simulated, seed)
    found = {}
    for figure in FIGURES:
        region = uses_region(figure, space, query, simulated[figure])
        if chosen is None:
            found[figure] = select(space, query, simulated[figure], figure, seed, region,
                                   shaped[figure] if shaped else None)
        elif chosen[figure].family == "waveform":
            found[figure] = replace(chosen[figure], score=math.nan, fitted=None, region=shaped[figure].region,
                                    residuals=shaped[figure].residuals)
        else:
            kept = replace(chosen[figure], region=region, fitted=None)
            found[figure] = replace(kept, score=math.nan,
                                    residuals=cross_residuals(space, query, simulated[figure], figure, kept, seed))
    return found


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
            elif key == "shoulder_level":
                if point[key] is not None or point["shoulder_length"] != 0:
                    shape.number(point[key], f"{where}.{key}")
            elif key != "index":
                shape.number(point[key], f"{where}.{key}")
        if pair.cell.select_node:
            shape.mapping(point, where, WAVEFORM_KEYS)
            for key in WAVEFORM_KEYS:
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


def unit_point(point, loads, temperatures=TEMPERATURE_RANGE):
    """A point's place in the hypercube's unit space: skew, slew, load and temperature."""
    low, high = temperatures
    return np.array([math.sqrt(abs(point["a"]) / SKEW_LIMIT),
                     math.log(point["slew"] / SLEW_RANGE[0]) / math.log(SLEW_RANGE[1] / SLEW_RANGE[0]),
                     math.log(point["load"] / loads[0]) / math.log(loads[1] / loads[0]),
                     (point["temperature"] - low) / (high - low) if high > low else 0.0])


def refinement_points(points, residuals, count, loads, generator, start, temperatures=TEMPERATURE_RANGE):
    """count new points near the worst cross-validation errors, each in its parent's half and side state."""
    order = np.argsort(-np.asarray(residuals), kind="stable")
    parents = order[:max(1, math.ceil(count / REFINE_NEIGHBOURS))]
    low, high = temperatures
    found = []
    while len(found) < count:
        for parent in parents[:count - len(found)]:
            point = points[parent]

            # keep a negative skew off zero, which belongs to the other half
            sign = 1.0 if point["a"] >= 0 else -1.0
            floor = 0.0 if sign > 0 else 1e-3
            moved = unit_point(point, loads, temperatures) + generator.normal(0.0, REFINE_SPREAD, 4)
            moved = np.clip(moved, 0.0, 1.0)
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
    temperatures: tuple
    halves: list


def space_of(pair, manifest, bench):
    unit = bench.kit.header().capacitance

    def build(later):
        pin = getattr(pair.arc, later)
        edge = pair.arc.first_edge if later == "first" else pair.arc.second_edge
        return Space([arc.label for arc in pair.arcs], pin_capacitance(manifest, pair, pin, edge) * unit,
                     bench.thresholds.full_ramp(1.0),
                     shares=waveform.threshold_shares(bench.thresholds, pair.arc.output_edge),
                     edge=pair.arc.output_edge)
    return build


def load_training(root, pair, space_of_pair):
    path = pair_path(root, pair, "train")
    data, points = read_points(path, pair, "train")
    shape = Shape(path, TRAINING_AGAIN)
    space = shape.mapping(data.get("space"), "space", ("load", "temperature"))
    loads = shape.numbers(space["load"], "space.load", 2)
    temperatures = tuple(shape.numbers(space["temperature"], "space.temperature", 2))
    low, high = TEMPERATURE_RANGE
    if not low <= temperatures[0] <= temperatures[1] <= high:
        shape.fail("space.temperature", f"is {list(temperatures)}, not a range within {low:g} to {high:g} °C")
    return Training(pair, path, digest(path), loads, temperatures,
                    halves_of(pair, points, lambda later: replace(space_of_pair(later), temperatures=temperatures)))


def parallel_map(function, items, jobs):
    if jobs <= 1 or len(items) <= 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


def select_all(halves, seed, jobs, chosen=False):
    """Every half's delay and transition model chosen afresh, or only the chosen ones' residuals."""
    work = [(each.space, each.points, each.first_pin, seed, each.chosen if chosen else None) for each in halves]
    return parallel_map(_select_half, work, jobs)


def pair_stream(pair):
    """A number of the pair's own for its refinement generator, so that the pairs fitted beside it change
    nothing."""
    return zlib.crc32(f"{pair.cell.short} {pair.name}".encode())


def refine(bench, trainings, count, seed, jobs, log=print):
    """Adds up to count points to every pair near its worst cross-validation errors, in rounds."""
    remaining = count
    round_number = 0
    while remaining > 0:
        size = min(REFINE_ROUND, remaining)
        work = []
        for training in trainings:
            points, residuals = [], []
            for each in training.halves:
                points += each.points
                residuals += np.maximum(each.chosen["delay"].residuals,
                                        each.chosen["transition"].residuals).tolist()
            generator = np.random.default_rng((seed, 2, pair_stream(training.pair), round_number))
            start = count - remaining
            new = refinement_points(points, residuals, size, training.loads, generator, start,
                                    training.temperatures)
            pair = training.pair
            work.append(Job(pair, new, f"refine_{pair.cell.short}_{pair.name}_{round_number:02d}",
                            training.loads[1]))
        log(f"refinement round {round_number + 1}: {size} points for each of {len(trainings)} pairs")
        gained = []
        for training, rows in zip(trainings, run_jobs(bench, work, "refine")):
            for each in training.halves:
                added = [row for row in rows if half(row) == each.later]
                each.points += added
                each.refined += len(added)
                if added:
                    gained.append(each)
        remaining -= size
        round_number += 1

        # a half that gained no point this round keeps its residuals, which would come out the same
        if remaining > 0:
            for each, found in zip(gained, select_all(gained, seed, jobs, chosen=True)):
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

        # a half that gained no point would choose exactly as before, so only the others choose again
        changed = [each for each in halves if each.refined]
        for each, found in zip(changed, select_all(changed, seed, jobs)):
            each.chosen = found
    refitted = iter(parallel_map(_refit_half, [(each.space, each.points, each.first_pin, each.chosen, seed)
                                       for each in halves], jobs))
    for training in trainings:
        refined = [point for each in training.halves for point in each.points if point["origin"] == "refine"]
        refine_path = Path(out) / training.pair.cell.short / f"{training.pair.name}.refine.json"
        publish(refine_path, json.dumps({"cell": training.pair.cell.name, "pair": training.pair.name,
                                         "seed": seed, "points": refined}, indent=1))
        for each in training.halves:
            save_half(out, each, training, digest(refine_path), seed, *next(refitted))
    return halves


def _refit_half(arguments):
    """The chosen pipelines of one half fitted on every training point, with their feature ranges and kernels."""
    space, points, first_pin, chosen, seed = arguments
    query, simulated = query_of(points, first_pin)
    models, ranges, kernels = {}, {}, {}
    for figure in FIGURES:
        if chosen[figure].family == "waveform":
            models[figure], ranges[figure], kernels[figure] = waveform_refit(space, query, points, first_pin,
                                                                             chosen[figure], seed)
            continue
        part = fitted_part(space, query, chosen[figure].region, figure)
        fitted = query.take(part)
        matrix = features(space, fitted, chosen[figure].target, chosen[figure].features)
        values = encode(chosen[figure].target, figure, space, fitted, simulated[figure][part])
        if chosen[figure].fitted is not None:
            models[figure] = chosen[figure].fitted
        else:
            model = pipeline(chosen[figure].family, chosen[figure].settings, matrix.shape[1], seed)
            with quiet():
                models[figure] = model.fit(matrix, values)
        ranges[figure] = {"low": matrix.min(axis=0).tolist(), "high": matrix.max(axis=0).tolist()}
        if chosen[figure].family == "gp":
            kernels[figure] = str(models[figure][-1].kernel_)
    return models, ranges, kernels


def waveform_refit(space, query, points, first_pin, chosen, seed):
    """The waveform model's quantities fitted on every training point, with each one's feature range and kernel."""
    change = changeover_of(points, first_pin)
    models = chosen.fitted
    if models is None:
        models, _ = waveform_fit(space, query, change, seed, region=chosen.region)
    values = waveform_values(space, query, change, chosen.region)
    ranges, kernels = {}, {}
    for name, model in models.items():
        if model is None:
            continue
        if name in waveform.SEGMENTS:
            matrix = waveform_matrix(space, query, change["times"], True)
        else:
            matrix = waveform_matrix(space, query, None if name in waveform.TIMES else change["times"])
        matrix = matrix[values[name][1]]
        ranges[name] = {"low": matrix.min(axis=0).tolist(), "high": matrix.max(axis=0).tolist()}
        kernels[name] = str(model[-1].kernel_)
    return models, ranges, kernels


def save_half(out, each, training, refine_digest, seed, models, ranges, kernels):
    query, _ = query_of(each.points, each.first_pin)
    folder = Path(out) / each.cell.short
    folder.mkdir(parents=True, exist_ok=True)
    model_path = folder / f"{each.name}.skops"
    skops.io.dump(models, model_path)
    counts = {origin: sum(point["origin"] == origin for point in each.points)
              for origin in ("hypercube", "edge", "refine")}
    meta = {"cell": each.cell.name, "pair": each.pair.name, "later": each.later, "late_pin": each.late_pin,
            "first_pin": each.first_pin, "space": each.space.as_dict(), "seed": seed,
            "training": {"file": training.path.name, "digest": training.digest, "refine_digest": refine_digest,
                         "hypercube": counts["hypercube"], "edge": counts["edge"], "refined": counts["refine"],
                         "in_region": int(in_region(each.space, query).sum()),
                         "in_transition_region": int(in_region(each.space, query, "transition").sum())},
            "model_digest": digest(model_path),
            "figures": {figure: {**each.chosen[figure].describe(), "before": each.before[figure],
                                 "range": ranges[figure], **({"kernel": kernels[figure]} if figure in kernels else {})}
                        for figure in FIGURES},
            "shoulders": shoulders(each)}
    publish(folder / f"{each.name}.json", json.dumps(meta, indent=1))


def shoulders(each):
    """The worst cross-validation points of a half, with the shoulders of their MIS outputs."""
    residuals = np.maximum(each.chosen["delay"].residuals, each.chosen["transition"].residuals)
    found = []
    for index in np.argsort(-residuals, kind="stable")[:SHOULDER_POINTS]:
        point = each.points[index]
        found.append({"error": float(residuals[index]),
                      **{key: point[key] for key in ("origin", "state", "a", "slew", "load", "temperature",
                                                      "shoulder_length", "shoulder_level")}})
    return found


class HalfModel:
    """A saved half: its delay and transition pipelines and what their features need."""

    def __init__(self, meta, models):
        self.meta = meta
        self.models = models
        space = meta["space"]
        self.space = Space(space["states"], space["pin_capacitance"], space["ramp_per_slew"],
                           tuple(space["temperatures"]), tuple(space.get("shares", ())), space.get("edge", ""))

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
        for figure, model in meta["figures"].items():
            if model.get("family") != "waveform":
                continue
            if len(meta["space"].get("shares", ())) != THRESHOLD_COUNT:
                raise ModelError(f"{meta_path} has a waveform model of the {figure} but no threshold shares; "
                                 f"{MODEL_AGAIN}")
            found = models.get(figure) if isinstance(models, dict) else None
            missing = [name for name in quantity_names()
                       if not isinstance(found, dict) or name not in found
                       or (found[name] is not None and name not in model.get("range", {}))]
            if missing:
                raise ModelError(f"{model_path} lacks the waveform model's quantity {missing[0]} of the {figure}; "
                                 f"{MODEL_AGAIN}")
        return cls(meta, models)

    def predict(self, query, extrapolate=False):
        """Predicted MIS delay and transition from the reference input's crossing, in seconds."""
        low, high = self.space.temperatures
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
            if model["family"] == "waveform":
                found[figure] = self.waveform(query, figure)[figure]
                continue
            target = model["target"]
            matrix = features(self.space, query, target, model["features"])
            matrix = np.clip(matrix, model["range"]["low"], model["range"]["high"])
            with quiet():
                predicted = self.models[figure].predict(matrix)
            found[figure] = decode(target, figure, self.space, query, predicted)
            if model["region"]:
                inside = in_region(self.space, query, figure)
                found[figure][inside] = single_input(query, figure)[inside]
        return found


    def waveform(self, query, figure):
        """Delay and transition of the waveform model that the figure chose, each quantity's features clipped to
        the range it was fitted on; the levels and paths are placed by the predicted times."""
        if query.tenths is None:
            raise ModelError(f"the waveform model of the {figure} needs the reference input's crossing of every "
                             f"tenth of the supply, which the query lacks")
        ranges = self.meta["figures"][figure]["range"]
        models = self.models[figure]
        scale = timescale(self.space, query)
        quantities = {}
        with quiet():
            for name in quantity_names():
                if models[name] is None:
                    quantities[name] = None
                    continue
                times = None if name in waveform.TIMES else (quantities["stop"] * scale, quantities["start"] * scale)
                matrix = waveform_matrix(self.space, query, times, True if name in waveform.SEGMENTS else None)
                quantities[name] = models[name].predict(np.clip(matrix, ranges[name]["low"], ranges[name]["high"]))
        return waveform_figures(self.space, query, quantities, self.meta["figures"][figure]["region"])


def half_name(pair, later):
    return f"{pair.name}.{getattr(pair.arc, later)}_later"


def pair_files(out, pair):
    """Every file that a fit saves for one pair: its refinement points and each half's description and model."""
    folder = Path(out) / pair.cell.short
    return [folder / f"{pair.name}.refine.json"] + [folder / f"{half_name(pair, later)}{suffix}"
                                                    for later in ROLES for suffix in (".json", ".skops")]


def half_model(out, pair, later):
    """The saved model of the half whose later input is the first or the second; every prediction loads it here."""
    return HalfModel.load(out, pair.cell.short, half_name(pair, later))


def judged(model, points, first_pin):
    """The worst delay and transition errors of a model over some points, as shares of the bound."""
    query, simulated = query_of(points, first_pin)
    predicted = model.predict(query)
    worst = {}
    for figure in FIGURES:
        shares = errors(predicted[figure], simulated[figure])
        index = int(np.argmax(shares))
        point = points[index]
        worst[figure] = {"error": float(shares[index]), "origin": point["origin"], "state": point["state"],
                         "a": point["a"], "slew": point["slew"], "load": point["load"],
                         "temperature": point["temperature"], "simulated": float(simulated[figure][index]),
                         "predicted": float(predicted[figure][index])}
    return {"points": len(points), "in_region": int(in_region(model.space, query).sum()),
            "in_transition_region": int(in_region(model.space, query, "transition").sum()), "worst": worst,
            "passed": all(item["error"] <= 1.0 for item in worst.values())}


def within(model, point):
    low, high = model.space.temperatures
    return low <= point["temperature"] <= high


def test_halves(path, pair, part):
    """The points of a test file by half; a file that lacks either half fails."""
    _, points = read_points(path, pair, part)
    found = {}
    for later in ROLES:
        found[later] = [point for point in points if half(point) == later]
        if not found[later]:
            raise InputError(f"{path}: no test point has {getattr(pair.arc, later)} as its later input; "
                             f"{TRAINING_AGAIN}")
    return found


def held_out(out, pair, test_path, further=None, cases=()):
    """Both halves of one pair judged on the test file, read once after the models are fixed, and on the further
    test files that further maps by part and on the held-out cases of the pair."""
    points = test_halves(test_path, pair, "test")
    extra = {part: (path, test_halves(path, pair, part)) for part, path in (further or {}).items()}
    found = []
    for later in ROLES[::-1]:
        late_pin = getattr(pair.arc, later)
        model = half_model(out, pair, later)
        members = points[later]
        main = judged(model, members, pair.arc.first)
        meta = model.meta
        entry = {
            "cell": pair.cell.short, "pair": pair.name, "late_pin": late_pin,
            "kinds": sorted({point["kind"] for point in members}),
            "figures": meta["figures"], "training": meta["training"], "shoulders": meta["shoulders"],
            "test": sum(point["origin"] == "hypercube" for point in members),
            "directed": sum(point["origin"] == "directed" for point in members),
            "test_in_region": main["in_region"], "test_in_transition_region": main["in_transition_region"],
            "worst": main["worst"], "passed": main["passed"],
            "ratios": corner_ratios(model, [point for point in members if point["origin"] == "directed"],
                                    pair.arc.first),
        }
        for part, (path, halves) in extra.items():
            entry[part] = {"file": Path(path).name, **judged(model, halves[later], pair.arc.first)}
            entry["passed"] = entry["passed"] and entry[part]["passed"]
        entry["cases"] = []
        for case in cases:
            if half(case.point) != later:
                continue
            if not within(model, case.point):
                entry["cases"].append({"name": case.name, "judged": False,
                                       "reason": f"{case.point['temperature']:g} °C lies outside the sample's "
                                                 f"temperatures"})
                continue
            result = judged(model, [case.point], pair.arc.first)
            entry["cases"].append({"name": case.name, "judged": True, "worst": result["worst"],
                                   "passed": result["passed"]})
            entry["passed"] = entry["passed"] and result["passed"]
        found.append(entry)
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


def model_name(model):
    settings = ",".join(f"{value:g}" for value in model["settings"].values())
    return f"{model['family']}({settings}) {model['features']} {model['target']}"


def choice_counts(report):
    """How often each family, setting, feature set and target was chosen, for delays and transitions."""
    counts = {figure: {part: {} for part in ("family", "settings", "features", "target")} for figure in FIGURES}
    for entry in report["halves"]:
        for figure in FIGURES:
            model = entry["figures"][figure]
            settings = " ".join(f"{name} {value:g}" for name, value in model["settings"].items())
            for part, choice in (("family", model["family"]), ("settings", f"{model['family']} {settings}".strip()),
                                 ("features", model["features"]), ("target", model["target"])):
                counts[figure][part][choice] = counts[figure][part].get(choice, 0) + 1
    return counts


def report_lines(report):
    """The held-out table, how often each choice was made, and the shoulders of halves that stay hard to fit."""
    lines = [f"{'cell':9} {'pair':22} {'L':3} {'delay model':38} {'region':>10} {'t region':>10} {'cv before':>9} "
             f"{'after':>6} "
             f"{'refined':>7} {'train':>5} {'test':>4} {'dir':>4} {'delay':>6} {'trans':>6} {'second':>6} "
             f"{'third':>6}  verdict"]
    for entry in report["halves"]:
        delay = entry["figures"]["delay"]
        region = f"{'used' if delay['region'] else 'no'} {entry['training']['in_region']}/{entry['test_in_region']}"
        transition = entry["figures"]["transition"]
        transition_region = (f"{'used' if transition['region'] else 'no'} "
                             f"{entry['training']['in_transition_region']}/"
                             f"{entry['test_in_transition_region']}")
        extra = [f"{max(item['error'] for item in entry[part]['worst'].values()):6.2f}" if part in entry
                 else f"{'-':>6}" for part in FURTHER_TESTS]
        lines.append(f"{entry['cell']:9} {entry['pair']:22} {entry['late_pin']:3} {model_name(delay):38} "
                     f"{region:>10} {transition_region:>10} {delay['before']:9.2f} {delay['score']:6.2f} "
                     f"{entry['training']['refined']:7d} "
                     f"{sum(entry['training'][origin] for origin in ('hypercube', 'edge', 'refined')):5d} "
                     f"{entry['test']:4d} {entry['directed']:4d} {entry['worst']['delay']['error']:6.2f} "
                     f"{entry['worst']['transition']['error']:6.2f} {' '.join(extra)}  "
                     f"{'pass' if entry['passed'] else 'MISS'}")
    lines.append("region, t region: whether the delay and the transition model use their causal regions, with "
                 "the training and test points in each")

    for entry in report["halves"]:
        for case in entry.get("cases", []):
            where = f"{entry['cell']} {entry['pair']} L = {entry['late_pin']}, case {case['name']}"
            if not case["judged"]:
                lines.append(f"{where}: not judged, {case['reason']}")
                continue
            errors_text = ", ".join(f"{figure} {case['worst'][figure]['error']:.2f}" for figure in FIGURES)
            lines.append(f"{where}: {errors_text} times the bound, {'pass' if case['passed'] else 'MISS'}")

    for figure, found in choice_counts(report).items():
        for part, counted in found.items():
            lines.append(f"{figure} models by {part}: "
                         + ", ".join(f"{choice} {count}" for choice, count in sorted(counted.items())))

    for entry in report["halves"]:
        score = max(entry["figures"][figure]["score"] for figure in FIGURES)
        if score <= SHOULDER_SCORE:
            continue
        lines.append(f"{entry['cell']} {entry['pair']} L = {entry['late_pin']}: cross-validation score {score:.2f} "
                     f"after refinement; its worst points:")
        for point in entry["shoulders"]:
            shoulder = "no shoulder" if point["shoulder_level"] is None else \
                f"shoulder {point['shoulder_length'] * PICO:.0f} ps at {point['shoulder_level']:.2f} of the supply"
            lines.append(f"  {point['error']:6.2f} at a = {point['a']:+.3f}, {point['slew'] * 1e9:.3f} ns, "
                         f"{point['load'] * 1e15:.2f} fF, {point['temperature']:.1f} °C, {point['state']}: "
                         f"{shoulder}")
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


def worst_error(entry):
    """A half's worst error over its test files and its judged cases."""
    judged_parts = [entry["worst"]] + [entry[part]["worst"] for part in FURTHER_TESTS if part in entry]
    judged_parts += [case["worst"] for case in entry.get("cases", []) if case["judged"]]
    return max(item["error"] for part in judged_parts for item in part.values())


def missed_cells(report):
    """Cells with a half that missed its held-out bound, each with its worst error."""
    found = {}
    for entry in report["halves"]:
        if not entry["passed"]:
            found[entry["cell"]] = max(found.get(entry["cell"], 0.0), worst_error(entry))
    return found


def unlisted(missed, pending_text, check="fit"):
    """Missed cells that have no pending row jetty-effort:CHECK:CELL of their own."""
    named = {line.split()[0] for line in pending_text.splitlines() if line.strip()}
    return [cell for cell in missed if f"jetty-effort:{check}:{cell}" not in named]
