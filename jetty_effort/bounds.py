from dataclasses import dataclass

import numpy as np

from .bench import InputError
from .fit import ModelError, Query, half_model
from .mis import ROLES, pairs_of
from .nldm import to_last

SKEWS = np.linspace(0.0, 2.0, 41)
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


def mis_entries(out, cell, measured, temperature, header):
    """Early and late delay and transition tables of every pin state of one cell at one temperature.

    Each half adds its late predictions to the pin state of its later input L and its early predictions to that of
    its earlier input E, over arrival skews g in [0, 2] at each grid point. Only a positive late excess and a
    negative early excess count. Returns {pin: {state label: {"early": {table: rows}, "late": {...}}}} in the
    measurement's units."""
    time = header.time
    slews = np.asarray(measured["index_1"], dtype=float) * time
    loads = np.asarray(measured["index_2"], dtype=float) * header.capacitance
    tables = {pin: {state["label"]: {name: np.asarray(state["tables"][name], dtype=float) * time
                                     for name in TIMING_TABLES}
                    for state in entry["states"]}
              for pin, entry in measured["pins"].items()}
    remaining = {pin: {state["label"]: {edge: to_last(state["crossings"][edge], edge, header) * time
                                        for edge in ("rise", "fall")}
                       for state in entry["states"]}
                 for pin, entry in measured["pins"].items()}
    early, late = ({pin: {label: dict(found) for label, found in states.items()} for pin, states in tables.items()}
                   for _ in range(2))

    # every grid point at every skew, skew fastest
    slew, load, skew = (axis.ravel() for axis in np.meshgrid(slews, loads, SKEWS, indexing="ij"))
    shape = (len(slews), len(loads), len(SKEWS))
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
                d_late = np.repeat(tables[late_pin][late_state][delay].ravel(), len(SKEWS))
                d_early = np.repeat(tables[early_pin][early_state][delay].ravel(), len(SKEWS))
                either = arc.kind == "either"
                reference = early_pin if either else late_pin
                reference_state = early_state if either else late_state
                t_sis = np.repeat(tables[reference][reference_state][transition].ravel(), len(SKEWS))
                reference_to_last = np.repeat(remaining[reference][reference_state][arc.output_edge].ravel(),
                                              len(SKEWS))
                d_sis, d_other = (d_early, d_late) if either else (d_late, d_early)
                query = Query(skew, load, slew, np.full(len(skew), float(temperature)), [arc.label] * len(skew),
                              d_sis, t_sis, d_other, np.full(len(skew), either), reference_to_last)
                try:
                    predicted = model.predict(query)
                except ModelError as error:
                    raise InputError(f"{cell.short} {pair.name}, {late_pin} later, at {temperature:g} °C: "
                                     f"{error}") from None

                # excess from each arrival; the two differ by the arrival spread g x slew
                excess = predicted["delay"] - d_sis
                late_excess = excess - skew * slew if either else excess
                early_excess = excess if either else excess + skew * slew
                # once the output has crossed before L's input does, the event and its transition are E's
                caused = late_excess + d_late > 0.0 if either else np.ones(len(skew), dtype=bool)
                late_transition = np.where(caused, predicted["transition"], -np.inf).reshape(shape)
                late_excess = np.max(np.maximum(late_excess, 0.0).reshape(shape), axis=2)
                early_excess = np.min(np.minimum(early_excess, 0.0).reshape(shape), axis=2)
                mis_transition = predicted["transition"].reshape(shape)

                entry = late[late_pin][late_state]
                entry[delay] = np.maximum(entry[delay], tables[late_pin][late_state][delay] + late_excess)
                entry[transition] = np.maximum(entry[transition], np.max(late_transition, axis=2))
                entry = early[early_pin][early_state]
                entry[delay] = np.minimum(entry[delay], tables[early_pin][early_state][delay] + early_excess)
                entry[transition] = np.minimum(entry[transition], np.min(mis_transition, axis=2))

    return {pin: {label: {"early": {name: (early[pin][label][name] / time).tolist() for name in TIMING_TABLES},
                          "late": {name: (late[pin][label][name] / time).tolist() for name in TIMING_TABLES}}
                  for label in states}
            for pin, states in tables.items()}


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
