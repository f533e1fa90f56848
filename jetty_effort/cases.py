import tomllib
from dataclasses import dataclass

from .bench import InputError
from .cells import CellError, load_catalogue, resolve
from .measurements import Shape

EDGES = ("rise", "fall")
CASE_KEYS = ("review", "row", "cell", "pin", "output_edge", "slew_ns", "load_ff", "slowest", "fastest", "state")
REVIEW_AGAIN = "run `python scripts/review_cases.py` again"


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


def extremes(delays):
    """Labels of the slowest and the fastest state from a label-to-delay mapping.

    A tie goes to the state listed first, which is the catalogue's side-state order."""
    if not delays:
        raise ValueError("no side state to choose from")
    labels = list(delays)
    slowest = max(labels, key=lambda label: delays[label])
    fastest = min(labels, key=lambda label: delays[label])
    return slowest, fastest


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
    for key in ("slew_ns", "load_ff"):
        if shape.number(data[key], f"{where}.{key}") <= 0.0:
            shape.fail(f"{where}.{key}", f"is {data[key]:g}, not above zero")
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
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise InputError(f"{path} is missing; {REVIEW_AGAIN}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path} is not text: byte {error.object[error.start]:#04x} at offset {error.start} "
                         f"is not UTF-8; {REVIEW_AGAIN}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML ({error}); {REVIEW_AGAIN}") from None

    shape.mapping(data, "", ("temperature", "case"))
    temperature = shape.number(data["temperature"], "temperature")
    cases = [_case(shape, entry, f"case[{number}]", catalogue)
             for number, entry in enumerate(shape.items(data["case"], "case"))]
    return temperature, cases
