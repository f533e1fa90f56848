import tomllib
from dataclasses import dataclass
from pathlib import Path

from .bench import InputError
from .cells import CellError, load_catalogue, mis_pairs, resolve
from .measurements import Shape
from .nldm import LEVELS

EDGES = ("rise", "fall")
CASE_KEYS = ("review", "row", "cell", "pin", "output_edge", "slew_ns", "load_ff", "slowest", "fastest", "state")
REVIEW_AGAIN = "run `python scripts/review_cases.py` again"
MIS_AGAIN = "run `python scripts/mis_cases.py` again"
MIS_KEYS = ("review", "row", "cell", "pair", "state", "sigma", "slew_ns", "load_ff", "late", "early")
MIS_FIGURES = ("skew_ps", "arrival_skew", "first_delay_ps", "first_transition_ps", "second_delay_ps",
               "second_transition_ps", "mis_delay_ps", "mis_transition_ps", "late_excess_ps", "early_excess_ps")
SINGLE_KEYS = ("review", "row", "cell", "pin", "output_edge", "state", "slew_ns", "load_ff", "delay_ps",
               "transition_ps")


@dataclass(frozen=True)
class Edge:
    delay_ps: float
    transition_ps: float


@dataclass(frozen=True)
class StateFigures:
    side_state: object
    rise: Edge
    fall: Edge

    @property
    def label(self):
        return self.side_state.label

    def edge(self, name):
        return self.rise if name == "rise" else self.fall


@dataclass
class Case:
    """One measured review point: every sensitising side state of a pin, with its slowest and fastest marked."""
    review: str
    row: int
    cell: object
    pin: str
    output_edge: str
    slew_ns: float
    load_ff: float
    states: list
    slowest: str
    fastest: str

    def delays(self):
        return {state.label: state.edge(self.output_edge).delay_ps for state in self.states}


@dataclass(frozen=True)
class MisCase:
    """One measured MIS point of a review row; skew_ps and arrival_skew are the placed values."""
    review: str
    row: int
    cell: object
    arc: object
    sigma: float
    slew_ns: float
    load_ff: float
    late: str
    early: str
    skew_ps: float
    arrival_skew: float
    first_delay_ps: float
    first_transition_ps: float
    second_delay_ps: float
    second_transition_ps: float
    mis_delay_ps: float
    mis_transition_ps: float
    late_excess_ps: float
    early_excess_ps: float

    @property
    def pair(self):
        return self.arc.name

    @property
    def state(self):
        return self.arc.label

    def _role(self, pin):
        if pin not in (self.arc.first, self.arc.second):
            raise ValueError(f"{self.cell.short} {self.pair} has no input {pin}")
        return "first" if pin == self.arc.first else "second"

    def delay_ps(self, pin):
        """Single-input delay of one input of the pair, after that input's own crossing."""
        return self.first_delay_ps if self._role(pin) == "first" else self.second_delay_ps

    def arrival_ps(self, pin):
        """Arrival of one input of the pair, after the first input's crossing."""
        return self.first_delay_ps if self._role(pin) == "first" else self.skew_ps + self.second_delay_ps


@dataclass(frozen=True)
class SingleCase:
    """One single-input delay of a review row, from the NLDM bench."""
    review: str
    row: int
    cell: object
    side_state: object
    output_edge: str
    slew_ns: float
    load_ff: float
    delay_ps: float
    transition_ps: float

    @property
    def pin(self):
        return self.side_state.pin

    @property
    def state(self):
        return self.side_state.label


def extremes(delays):
    """Labels of the slowest and the fastest state from a label-to-delay mapping.

    A tie goes to the state listed first, which is the catalogue's side-state order."""
    if not delays:
        raise ValueError("no side state to choose from")
    labels = list(delays)
    slowest = max(labels, key=lambda label: delays[label])
    fastest = min(labels, key=lambda label: delays[label])
    return slowest, fastest


def _read(path, advice):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise InputError(f"{path} is missing; {advice}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path} is not text: byte {error.object[error.start]:#04x} at offset {error.start} "
                         f"is not UTF-8; {advice}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML ({error}); {advice}") from None


def _catalogue_fault(path, where, error):
    return CellError(f"{path}: {where}: {error}")


def _edge(shape, value, where):
    shape.mapping(value, where, ("delay_ps", "transition_ps"))
    return Edge(shape.number(value["delay_ps"], f"{where}.delay_ps"),
                shape.number(value["transition_ps"], f"{where}.transition_ps"))


def _case(shape, data, where, catalogue):
    path = shape.path
    shape.mapping(data, where, CASE_KEYS)
    try:
        (cell,), _ = resolve([shape.text(data["cell"], f"{where}.cell")], catalogue, add_support=False)
    except CellError as error:
        raise _catalogue_fault(path, f"{where}.cell", error) from None
    pin = shape.text(data["pin"], f"{where}.pin")
    try:
        sides = cell.side_states(pin)
    except CellError as error:
        raise _catalogue_fault(path, f"{where}.pin", error) from None
    edge = shape.text(data["output_edge"], f"{where}.output_edge")
    if edge not in EDGES:
        shape.fail(f"{where}.output_edge", f"is {edge!r}, not one of {', '.join(EDGES)}")
    _above_zero(shape, data, where, ("slew_ns", "load_ff"))
    if isinstance(data["row"], bool) or not isinstance(data["row"], int) or data["row"] < 1:
        shape.fail(f"{where}.row", f"is {data['row']!r}, not a row number")

    states = []
    for number, entry in enumerate(shape.items(data["state"], f"{where}.state")):
        place = f"{where}.state[{number}]"
        shape.mapping(entry, place, ("label",) + EDGES)
        label = shape.text(entry["label"], f"{place}.label")
        try:
            side = cell.side_state(pin, label)
        except CellError as error:
            raise _catalogue_fault(path, f"{place}.label", error) from None
        if any(state.side_state == side for state in states):
            shape.fail(f"{place}.label", f"repeats the side state {side.label}")
        states.append(StateFigures(side, *(_edge(shape, entry[name], f"{place}.{name}") for name in EDGES)))
    missing = [side.label for side in sides if side not in [state.side_state for state in states]]
    if missing:
        raise CellError(f"{path}: {where}.state lacks the side state {', '.join(missing)} of {cell.short} {pin}")

    labels = [state.label for state in states]
    marks = {}
    for key in ("slowest", "fastest"):
        marks[key] = shape.text(data[key], f"{where}.{key}").replace(" ", "")
        if marks[key] not in labels:
            shape.fail(f"{where}.{key}", f"is {data[key]!r}, not one of the case's states {', '.join(labels)}")
    return Case(shape.text(data["review"], f"{where}.review"), data["row"], cell, pin, edge,
                float(data["slew_ns"]), float(data["load_ff"]), states, marks["slowest"], marks["fastest"])


def load_cases(path, catalogue=None):
    """The temperature and the cases of a measured review-case file, checked against the catalogue."""
    catalogue = catalogue or load_catalogue()
    shape = Shape(path, REVIEW_AGAIN)
    data = _read(path, REVIEW_AGAIN)
    shape.mapping(data, "", ("temperature", "case"))
    temperature = shape.number(data["temperature"], "temperature")
    cases = [_case(shape, entry, f"case[{number}]", catalogue)
             for number, entry in enumerate(shape.items(data["case"], "case"))]
    return temperature, cases


def _cell(shape, data, where, catalogue):
    try:
        (cell,), _ = resolve([shape.text(data["cell"], f"{where}.cell")], catalogue, add_support=False)
    except CellError as error:
        raise _catalogue_fault(shape.path, f"{where}.cell", error) from None
    return cell


def _heading(shape, data, where):
    """The review, row, slew and load that every case of the MIS file begins with."""
    if isinstance(data["row"], bool) or not isinstance(data["row"], int) or data["row"] < 1:
        shape.fail(f"{where}.row", f"is {data['row']!r}, not a row number")
    _above_zero(shape, data, where, ("slew_ns", "load_ff"))
    return shape.text(data["review"], f"{where}.review"), data["row"], float(data["slew_ns"]), float(data["load_ff"])


def _above_zero(shape, data, where, keys):
    for key in keys:
        if shape.number(data[key], f"{where}.{key}") <= 0.0:
            shape.fail(f"{where}.{key}", f"is {data[key]:g}, not above zero")


def _pair_arc(shape, data, where, cell, label):
    """The case's MIS pair name and its arc in the side state label; an unknown pair or state fails."""
    path = shape.path
    name = shape.text(data["pair"], f"{where}.pair")
    pairs = {arcs[0].name: arcs for arcs in mis_pairs(cell).values()}
    if name not in pairs:
        raise CellError(f"{path}: {where}.pair: {cell.short} has no MIS pair {name}; "
                        f"its pairs are {', '.join(pairs)}")
    arcs = {arc.label: arc for arc in pairs[name]}
    if label not in arcs:
        raise CellError(f"{path}: {where}.state: side state {label} is not one of the arcs of {cell.short} "
                        f"{name} ({', '.join(arcs)})")
    return name, arcs[label]


def _mis_case(shape, data, where, catalogue):
    shape.mapping(data, where, MIS_KEYS + MIS_FIGURES)
    cell = _cell(shape, data, where, catalogue)
    name, arc = _pair_arc(shape, data, where, cell, shape.text(data["state"], f"{where}.state").replace(" ", ""))
    review, row, slew, load = _heading(shape, data, where)
    sigma = shape.number(data["sigma"], f"{where}.sigma")

    inputs = (arc.first, arc.second)
    late = shape.text(data["late"], f"{where}.late")
    if late not in inputs:
        shape.fail(f"{where}.late", f"is {late!r}, not one of the pair's inputs {', '.join(inputs)}")
    other = arc.second if late == arc.first else arc.first
    if shape.text(data["early"], f"{where}.early") != other:
        shape.fail(f"{where}.early", f"is {data['early']!r}, not {other}, the input that is not late")
    figures = {key: shape.number(data[key], f"{where}.{key}") for key in MIS_FIGURES}
    return MisCase(review, row, cell, arc, sigma, slew, load, late, other, **figures)


def _single_case(shape, data, where, catalogue):
    path = shape.path
    shape.mapping(data, where, SINGLE_KEYS)
    cell = _cell(shape, data, where, catalogue)
    pin = shape.text(data["pin"], f"{where}.pin")
    try:
        cell.side_states(pin)
    except CellError as error:
        raise _catalogue_fault(path, f"{where}.pin", error) from None
    try:
        side = cell.side_state(pin, shape.text(data["state"], f"{where}.state"))
    except CellError as error:
        raise _catalogue_fault(path, f"{where}.state", error) from None
    edge = shape.text(data["output_edge"], f"{where}.output_edge")
    if edge not in EDGES:
        shape.fail(f"{where}.output_edge", f"is {edge!r}, not one of {', '.join(EDGES)}")
    review, row, slew, load = _heading(shape, data, where)
    return SingleCase(review, row, cell, side, edge, slew, load,
                      shape.number(data["delay_ps"], f"{where}.delay_ps"),
                      shape.number(data["transition_ps"], f"{where}.transition_ps"))


def load_mis_cases(path, catalogue=None):
    """The temperature, the MIS cases and the single-input cases of a measured MIS case file."""
    catalogue = catalogue or load_catalogue()
    shape = Shape(path, MIS_AGAIN)
    data = _read(path, MIS_AGAIN)
    shape.mapping(data, "", ("temperature", "mis", "single"))
    temperature = shape.number(data["temperature"], "temperature")
    mis = [_mis_case(shape, entry, f"mis[{number}]", catalogue)
           for number, entry in enumerate(shape.items(data["mis"], "mis"))]
    single = [_single_case(shape, entry, f"single[{number}]", catalogue)
              for number, entry in enumerate(shape.items(data["single"], "single"))]
    return temperature, mis, single


HELD_OUT_CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mis_held_out.toml"
HELD_OUT_AGAIN = "run `python scripts/held_out_cases.py` again"
HELD_OUT_KEYS = ("name", "cell", "pair", "state", "a", "slew_ns", "load_ff", "temperature", "figure",
                 "probe_simulated_ps", "probe_predicted_ps", "point")
HELD_OUT_FIGURES = ("delay", "transition")
POINT_FIGURES = ("g", "skew", "first_delay", "first_transition", "first_to_last", "second_delay",
                 "second_transition", "second_to_last", "mis_delay", "mis_transition", "shoulder_length")
CHANGEOVER_FIGURES = ("mis_to_last", "select_stop", "select_start", "stop_level", "start_level")
CHANGEOVER_CROSSINGS = ("first_crossings", "second_crossings", "mis_crossings")


@dataclass(frozen=True)
class HeldOutCase:
    """An MIS point simulated apart from the project's sample, judged as a test point of its half; point is the
    project's bench record of it, in seconds and farads."""
    name: str
    cell: object
    pair: str
    figure: str
    probe_simulated_ps: float
    probe_predicted_ps: float
    point: dict


def _held_out_case(shape, data, where, catalogue):
    shape.mapping(data, where, HELD_OUT_KEYS)
    cell = _cell(shape, data, where, catalogue)
    name, arc = _pair_arc(shape, data, where, cell, shape.text(data["state"], f"{where}.state"))
    figure = shape.text(data["figure"], f"{where}.figure")
    if figure not in HELD_OUT_FIGURES:
        shape.fail(f"{where}.figure", f"is {figure!r}, not one of {', '.join(HELD_OUT_FIGURES)}")
    _above_zero(shape, data, where, ("slew_ns", "load_ff"))
    for key in ("a", "temperature", "probe_simulated_ps", "probe_predicted_ps"):
        shape.number(data[key], f"{where}.{key}")

    place = f"{where}.point"
    record = shape.mapping(data["point"], place, POINT_FIGURES + ("late", "early", "kind"))
    figures = {key: shape.number(record[key], f"{place}.{key}") for key in POINT_FIGURES}
    inputs = {arc.first, arc.second}
    late, early = shape.text(record["late"], f"{place}.late"), shape.text(record["early"], f"{place}.early")
    if {late, early} != inputs:
        shape.fail(place, f"has late {late} and early {early}, not the pair's inputs")
    if shape.text(record["kind"], f"{place}.kind") != arc.kind:
        shape.fail(f"{place}.kind", f"is {record['kind']!r}, not {arc.kind}, the arc's kind")
    if cell.select_node:
        shape.mapping(record, place, CHANGEOVER_FIGURES + CHANGEOVER_CROSSINGS)
        figures.update({key: shape.number(record[key], f"{place}.{key}") for key in CHANGEOVER_FIGURES})
        figures.update({key: shape.numbers(record[key], f"{place}.{key}", len(LEVELS))
                        for key in CHANGEOVER_CROSSINGS})
    level = record.get("shoulder_level")
    if level is not None:
        level = shape.number(level, f"{place}.shoulder_level")
    point = {"origin": "case", "index": 0, "state": arc.label, "a": float(data["a"]),
             "slew": data["slew_ns"] * 1e-9, "load": data["load_ff"] * 1e-15,
             "temperature": float(data["temperature"]), "kind": arc.kind,
             "late": late, "early": early, **figures, "shoulder_level": level}
    return HeldOutCase(shape.text(data["name"], f"{where}.name"), cell, name, figure,
                       float(data["probe_simulated_ps"]), float(data["probe_predicted_ps"]), point)


def load_held_out_cases(path, catalogue=None):
    """The held-out MIS cases of a generated case file."""
    catalogue = catalogue or load_catalogue()
    shape = Shape(path, HELD_OUT_AGAIN)
    data = _read(path, HELD_OUT_AGAIN)
    shape.mapping(data, "", ("case",))
    return [_held_out_case(shape, entry, f"case[{number}]", catalogue)
            for number, entry in enumerate(shape.items(data["case"], "case"))]
