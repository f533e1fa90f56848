import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
CATALOGUE = Path(__file__).resolve().parent.parent / "cells.toml"
SUPPORT_CELLS = ("inv_1", "buf_1")
GATE_CELL = "nand2_8"
SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")


class CellError(Exception):
    pass


class Function:
    """A Liberty function (! ' & * | + ^ and parentheses) over named inputs."""

    TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in self.TOKEN.finditer(text.strip()):
            name, symbol = match.groups()
            if symbol is not None and symbol not in "!'&*|+^()01":
                raise CellError(f"function {text!r}: unexpected {symbol!r}")
            self.tokens.append(name or symbol)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CellError(f"function {text!r}: trailing {self.tokens[self.position]!r}")
        self.inputs = sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise CellError(f"function {self.text!r}: ends too early")
        self.position += 1
        return token

    # Liberty binds XOR tighter than AND, the reverse of C and Verilog.
    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._not())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or not (token in ("(", "!", "0", "1") or token[0].isalpha() or token[0] == "_"):
                break
            node = ("and", node, self._xor())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CellError(f"function {self.text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if not (token[0].isalpha() or token[0] == "_"):
            raise CellError(f"function {self.text!r}: unexpected {token!r}")
        return ("pin", token)

    def __call__(self, state):
        return self._evaluate(self.tree, state)

    def _evaluate(self, node, state):
        kind = node[0]
        if kind == "pin":
            return int(state[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], state)
        left = self._evaluate(node[1], state)
        right = self._evaluate(node[2], state)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass(frozen=True)
class SideState:
    """Values of the other inputs that let one pin switch the output."""
    pin: str
    values: tuple  # ((name, value), ...) in input order
    sense: str  # positive_unate or negative_unate

    @property
    def label(self):
        return ",".join(f"{name}={value}" for name, value in self.values) or "none"

    @property
    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in self.values)

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{value}" for name, value in self.values)

    def state(self, level):
        return dict(self.values, **{self.pin: level})


@dataclass
class Cell:
    name: str
    output: str
    function: Function
    role: str
    select_node: str = ""
    select_input: str = ""

    @property
    def short(self):
        return self.name[len(PREFIX):]

    @property
    def inputs(self):
        return self.function.inputs

    @property
    def drive(self):
        return int(self.short.rsplit("_", 1)[1])

    def states(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def side_states(self, pin):
        """Every side state of the other inputs that sensitises pin, with its sense."""
        if pin not in self.inputs:
            raise CellError(f"{self.short} has no input {pin}; its inputs are {', '.join(self.inputs)}")
        others = [name for name in self.inputs if name != pin]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            values = tuple(zip(others, levels))
            low = self.function(dict(values, **{pin: 0}))
            high = self.function(dict(values, **{pin: 1}))
            if low != high:
                found.append(SideState(pin, values, "positive_unate" if high else "negative_unate"))
        return found

    def side_state(self, pin, label):
        """The side state of pin written as a label such as B=1,C=1."""
        for state in self.side_states(pin):
            if state.label == label.replace(" ", ""):
                return state
        known = ", ".join(repr(state.label) for state in self.side_states(pin))
        raise CellError(f"{self.short}: side state {label} does not sensitise pin {pin}; "
                        f"its side states are {known}")

    def timing_sense(self, pin):
        senses = {state.sense for state in self.side_states(pin)}
        return senses.pop() if len(senses) == 1 else "non_unate"


def load_catalogue(path=CATALOGUE):
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    cells = {}
    for name, entry in data.items():
        if not name.startswith(PREFIX):
            raise CellError(f"{path}: {name} is not a {PREFIX} cell")
        cell = Cell(name, entry["output"], Function(entry["function"]), entry.get("role", ""),
                    entry.get("select_node", ""), entry.get("select_input", ""))
        if bool(cell.select_node) != bool(cell.select_input) or (cell.select_input and
                                                                 cell.select_input not in cell.inputs):
            raise CellError(f"{path}: {name} needs both select_node and select_input, the latter one of its "
                            f"inputs")
        cells[cell.short] = cell
    return cells


def is_nand2_or_nor2(function):
    """True when the function has two inputs and the truth table of NAND or NOR."""
    if len(function.inputs) != 2:
        return False
    first, second = function.inputs
    table = [function({first: a, second: b}) for a, b in itertools.product((0, 1), repeat=2)]
    return table in ([1, 1, 1, 0], [1, 0, 0, 0])


def resolve(names, catalogue=None, add_support=True):
    """Cells by short or full name, with the support cells added; refuses unknown and repeated names.

    nand2_8 is added too when no cell has a two-input NAND or NOR function, because abc cannot map
    with a library that lacks one.
    """
    catalogue = catalogue or load_catalogue()
    chosen = []
    for name in names:
        short = name[len(PREFIX):] if name.startswith(PREFIX) else name
        if short not in catalogue:
            raise CellError(f"unknown cell {name!r}; known cells: {', '.join(catalogue)}")
        if short in chosen:
            raise CellError(f"cell {short} is named twice")
        chosen.append(short)
    added = [name for name in SUPPORT_CELLS if add_support and name not in chosen]
    if add_support and not any(is_nand2_or_nor2(catalogue[name].function) for name in added + chosen):
        if GATE_CELL not in catalogue:
            raise CellError(f"no cell has a two-input NAND or NOR function and the catalogue lacks {GATE_CELL}")
        added.append(GATE_CELL)
    return [catalogue[name] for name in added + chosen], added


EDGES = ("rise", "fall")
MIS_KINDS = ("either", "both")


def initial_level(edge):
    return 0 if edge == "rise" else 1


@dataclass(frozen=True)
class MisArc:
    """Two inputs of one cell, each with its own edge, in one side state of the other inputs."""
    cell: str
    first: str
    second: str
    first_edge: str
    second_edge: str
    values: tuple  # ((name, value), ...) of the other inputs, in input order
    kind: str  # either or both
    output_edge: str

    @property
    def pair(self):
        return (self.cell, self.first, self.first_edge, self.second, self.second_edge)

    @property
    def name(self):
        return pair_name(self.first, self.first_edge, self.second, self.second_edge)

    @property
    def label(self):
        return ",".join(f"{name}={value}" for name, value in self.values) or "none"

    @property
    def opposite_edges(self):
        """Inputs that switch opposite ways, which the statement of work's MIS does not cover."""
        return self.first_edge != self.second_edge

    def levels(self, first, second):
        return dict(self.values, **{self.first: first, self.second: second})

    def held(self, pin):
        """Level of the other input while pin switches alone: its initial value for either, its final for both."""
        edge = self.second_edge if pin == self.first else self.first_edge
        start = initial_level(edge)
        return start if self.kind == "either" else 1 - start


def pair_name(first, first_edge, second, second_edge):
    return f"{first}_{first_edge}_{second}_{second_edge}"


def mis_patterns(cell):
    """Every input pair with an edge each, in every side state, as (arc or None, pattern)."""
    found = []
    for first, second in itertools.combinations(cell.inputs, 2):
        others = [name for name in cell.inputs if name not in (first, second)]
        for first_edge, second_edge in itertools.product(EDGES, repeat=2):
            x0, y0 = initial_level(first_edge), initial_level(second_edge)
            for levels in itertools.product((0, 1), repeat=len(others)):
                values = tuple(zip(others, levels))

                def output(x, y):
                    return cell.function(dict(values, **{first: x, second: y}))

                pattern = (output(x0, y0), output(1 - x0, y0), output(x0, 1 - y0), output(1 - x0, 1 - y0))
                start, first_alone, second_alone, both = pattern
                kind = None
                if first_alone == second_alone == both != start:
                    kind = "either"
                elif first_alone == second_alone == start != both:
                    kind = "both"
                arc = None
                if kind:
                    arc = MisArc(cell.short, first, second, first_edge, second_edge, values, kind,
                                 "rise" if both > start else "fall")
                found.append((arc, {"cell": cell.short, "first": first, "first_edge": first_edge,
                                    "second": second, "second_edge": second_edge, "values": values,
                                    "pattern": pattern}))
    return found


def mis_arcs(cell):
    """The MIS arcs of a cell: pairs with edges in each side state whose pattern is either or both."""
    return [arc for arc, _ in mis_patterns(cell) if arc]


def mis_skipped(cell):
    """Patterns of two inputs that are neither either nor both, listed with their output values."""
    return [pattern for arc, pattern in mis_patterns(cell) if arc is None]


def mis_pairs(cell):
    """MIS arcs grouped by pair with edges, in catalogue order."""
    pairs = {}
    for arc in mis_arcs(cell):
        pairs.setdefault(arc.pair, []).append(arc)
    return pairs
