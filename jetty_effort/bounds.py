from dataclasses import dataclass

import numpy as np

from .bench import InputError
from .fit import ModelError, Query, half_model
from .mis import ROLES, pairs_of
from .nldm import to_last

SKEWS = np.linspace(0.0, 2.0, 401)
POINTS_PER_PREDICTION = 13
DELAYS = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Verdict:
    """Whether a cell enters the early and late libraries, and why not."""
    cell: str
    written: bool
    reason: str = ""


def single_input_state(cell, arc, pin):
    """The side state of pin in which it switches alone in an arc: the other input held as the kind puts it."""
    other = arc.second if pin == arc.first else arc.first
    levels = dict(arc.values, **{other: arc.held(pin)})
    for state in cell.side_states(pin):
        if dict(state.values) == levels:
            return state.label
    raise InputError(f"{cell.short} {arc.name} ({arc.label}): {pin} alone does not switch the output with "
                     f"{other} = {levels[other]}")


def verdicts(report, cells):
    """Cells whose every MIS pair of the catalogue has both halves in the held-out report, all passed. A cell with
    no MIS pair enters as it is."""
    halves = {}
    for entry in report["halves"] if report else []:
        halves.setdefault((entry["cell"], entry["pair"]), []).append(entry)
    found = []
    for cell in cells:
        reason = ""
        for pair in pairs_of(cell):
            entries = halves.get((cell.short, pair.name), [])
            if len(entries) != len(ROLES):
                reason = f"the pair {pair.name} has no model"
                break
            missed = [entry for entry in entries if not entry["passed"]]
            if missed:
                reason = (f"the half of {pair.name} with {missed[0]['late_pin']} later missed its held-out bound")
                break
        found.append(Verdict(cell.short, not reason, reason))
    return found


@dataclass
class Prediction:
    """One arc of one half at some grid points over every skew g of SKEWS, in seconds, as arrays of (points,
    skews). The late transition is -inf where the output crossed before L's input did."""
    pair: object
    arc: object
    late_pin: str
    late_state: str
    early_pin: str
    early_state: str
    late_excess: np.ndarray
    early_excess: np.ndarray
    late_transition: np.ndarray
    transition: np.ndarray


def timing_tables(measured, time):
    """Delay and transition tables of every pin state in seconds, {pin: {state label: {table: array}}}."""
    return {pin: {state["label"]: {name: np.asarray(state["tables"][name], dtype=float) * time
                                   for name in TIMING_TABLES}
                  for state in entry["states"]}
            for pin, entry in measured["pins"].items()}


def predictions(out, cell, measured, temperature, header, points=None):
    """Every half's predictions of one cell, arc by arc, over the skews g of SKEWS at the library's temperature, at
    grid points given as (slew index, load index), by default every grid point in row order.

    Each half's later input L takes its late excess and its earlier input E its early excess. The writer and the
    written-factors check both read their extremes from here."""
    time = header.time
    slews = np.asarray(measured["index_1"], dtype=float) * time
    loads = np.asarray(measured["index_2"], dtype=float) * header.capacitance
    if points is None:
        points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    rows, columns = (np.array([point[axis] for point in points], dtype=int) for axis in range(2))
    tables = {pin: {label: {name: values[rows, columns] for name, values in found.items()}
                    for label, found in states.items()}
              for pin, states in timing_tables(measured, time).items()}
    remaining = {pin: {state["label"]: {edge: to_last(state["crossings"][edge], edge, header)[rows, columns] * time
                                        for edge in ("rise", "fall")}
                       for state in entry["states"]}
                 for pin, entry in measured["pins"].items()}
    tenths = {pin: {state["label"]: {edge: np.asarray(state["crossings"][edge], dtype=float)[rows, columns] * time
                                     for edge in ("rise", "fall")}
                    for state in entry["states"]}
              for pin, entry in measured["pins"].items()}

    # every grid point at every skew, skew fastest
    slew = np.repeat(slews[rows], len(SKEWS))
    load = np.repeat(loads[columns], len(SKEWS))
    skew = np.tile(SKEWS, len(points))
    shape = (len(points), len(SKEWS))
    for pair in pairs_of(cell):
        for later in ROLES:
            late_pin = getattr(pair.arc, later)
            try:
                model = half_model(out, pair, later)
            except ModelError as error:
                raise InputError(f"{cell.short} {pair.name}, {late_pin} later: {error}") from None
            early_pin = pair.arc.second if late_pin == pair.arc.first else pair.arc.first
            for arc in pair.arcs:
                delay, transition = DELAYS[arc.output_edge], TRANSITIONS[arc.output_edge]
                late_state = single_input_state(cell, arc, late_pin)
                early_state = single_input_state(cell, arc, early_pin)
                d_late = np.repeat(tables[late_pin][late_state][delay], len(SKEWS))
                d_early = np.repeat(tables[early_pin][early_state][delay], len(SKEWS))
                either = arc.kind == "either"
                reference = early_pin if either else late_pin
                reference_state = early_state if either else late_state
                t_sis = np.repeat(tables[reference][reference_state][transition], len(SKEWS))
                reference_to_last = np.repeat(remaining[reference][reference_state][arc.output_edge],
                                              len(SKEWS))
                d_sis, d_other = (d_early, d_late) if either else (d_late, d_early)
                query = Query(skew, load, slew, np.full(len(skew), float(temperature)), [arc.label] * len(skew),
                              d_sis, t_sis, d_other, np.full(len(skew), either), reference_to_last,
                              np.repeat(tenths[reference][reference_state][arc.output_edge], len(SKEWS), axis=0))
                try:
                    predicted = predicted_in_parts(model, query)
                except ModelError as error:
                    raise InputError(f"{cell.short} {pair.name}, {late_pin} later, at {temperature:g} °C: "
                                     f"{error}") from None

                # excess from each arrival; the two differ by the arrival spread g x slew
                excess = predicted["delay"] - d_sis
                late_excess = excess - skew * slew if either else excess
                early_excess = excess if either else excess + skew * slew
                # once the output has crossed before L's input does, the event and its transition are E's
                caused = late_excess + d_late > 0.0 if either else np.ones(len(skew), dtype=bool)
                yield Prediction(pair, arc, late_pin, late_state, early_pin, early_state,
                                 late_excess.reshape(shape), early_excess.reshape(shape),
                                 np.where(caused, predicted["transition"], -np.inf).reshape(shape),
                                 predicted["transition"].reshape(shape))


def predicted_in_parts(model, query):
    """A model's predictions of a long query, a few grid points at a time.

    A Gaussian process holds a matrix of every query point by every training point, and at 401 skews on a 13 by 13
    grid with 500 training points one prediction of the whole grid took 1.7 GB."""
    size = POINTS_PER_PREDICTION * len(SKEWS)
    parts = [model.predict(query.take(np.arange(start, min(start + size, len(query)))))
             for start in range(0, len(query), size)]
    return {figure: np.concatenate([part[figure] for part in parts]) for figure in ("delay", "transition")}


def mis_entries(out, cell, measured, temperature, header):
    """Early and late delay and transition tables of every pin state of one cell at one temperature.

    Each half adds its late predictions to the pin state of its later input L and its early predictions to that of
    its earlier input E, over arrival skews g in [0, 2] at each grid point. Only a positive late excess and a
    negative early excess count. Returns {pin: {state label: {"early": {table: rows}, "late": {...}}}} in the
    measurement's units."""
    time = header.time
    tables = timing_tables(measured, time)
    shape = (len(measured["index_1"]), len(measured["index_2"]))
    early, late = ({pin: {label: dict(found) for label, found in states.items()} for pin, states in tables.items()}
                   for _ in range(2))
    for found in predictions(out, cell, measured, temperature, header):
        delay, transition = DELAYS[found.arc.output_edge], TRANSITIONS[found.arc.output_edge]
        late_excess = np.max(np.maximum(found.late_excess, 0.0), axis=1).reshape(shape)
        early_excess = np.min(np.minimum(found.early_excess, 0.0), axis=1).reshape(shape)

        entry = late[found.late_pin][found.late_state]
        entry[delay] = np.maximum(entry[delay], tables[found.late_pin][found.late_state][delay] + late_excess)
        entry[transition] = np.maximum(entry[transition], np.max(found.late_transition, axis=1).reshape(shape))
        entry = early[found.early_pin][found.early_state]
        entry[delay] = np.minimum(entry[delay], tables[found.early_pin][found.early_state][delay] + early_excess)
        entry[transition] = np.minimum(entry[transition], np.min(found.transition, axis=1).reshape(shape))

    return {pin: {label: {"early": {name: (early[pin][label][name] / time).tolist() for name in TIMING_TABLES},
                          "late": {name: (late[pin][label][name] / time).tolist() for name in TIMING_TABLES}}
                  for label in states}
            for pin, states in tables.items()}


def extreme_skews(out, cell, measured, temperature, header, points):
    """The skews g at which the writer took each half's extremes at some grid points, each with its neighbours on
    SKEWS: the greatest late excess and late transition, which L's late entries take, and the least early excess
    and transition, which E's early entries take.

    Returns {(pair name, arc label, later pin, point): {"late": [g, ...], "early": [g, ...]}}."""
    last = len(SKEWS) - 1
    found = {}
    for prediction in predictions(out, cell, measured, temperature, header, points):
        chosen = {"late": [np.argmax(prediction.late_excess, axis=1), np.argmax(prediction.late_transition, axis=1)],
                  "early": [np.argmin(prediction.early_excess, axis=1), np.argmin(prediction.transition, axis=1)]}
        for number, point in enumerate(points):
            key = (prediction.pair.name, prediction.arc.label, prediction.late_pin, point)
            found[key] = {}
            for kind, indices in chosen.items():
                near = {index for at in indices for index in range(at[number] - 1, at[number] + 2)}
                found[key][kind] = sorted(float(SKEWS[index]) for index in near if 0 <= index <= last)
    return found


def with_entries(measured, entries, kind):
    """A copy of a cell's measurement whose delay and transition tables are the early or late ones."""
    found = {**measured, "pins": {}}
    for pin, entry in measured["pins"].items():
        states = []
        for state in entry["states"]:
            tables = dict(state["tables"])
            if entries is not None:
                tables.update(entries[pin][state["label"]][kind])
            states.append({**state, "tables": tables})
        found["pins"][pin] = {**entry, "states": states}
    return found
