import json
import math
import re
import shlex
from functools import cached_property
from pathlib import Path

from .bench import TEMPERATURE_RANGE, InputError, publish, temperature_tag
from .cells import load_catalogue
from .kit import open_kit
from .netlists import Thresholds
from .nldm import LEVELS, TABLES

MANIFEST = "manifest.json"
SENSES = ("positive_unate", "negative_unate")
DELAYS = {"cell_rise": "rise", "cell_fall": "fall"}
TRANSITIONS = ("rise_transition", "fall_transition")
MEASURE_AGAIN = "run `jetty-effort measure` on that cell again"
TAG = re.compile(r"^(n?)(\d+)C\.json$")


def _kind(value):
    if isinstance(value, bool):
        return "a boolean"
    return {dict: "an object", list: "a list", str: "a string", int: "a number", float: "a number",
            type(None): "null"}.get(type(value), type(value).__name__)


class Shape:
    """Checks one JSON file's structure and names the file and the key of the first fault."""

    def __init__(self, path, advice):
        self.path = path
        self.advice = advice

    @property
    def way_out(self):
        return self.advice() if callable(self.advice) else self.advice

    def fail(self, where, what):
        raise InputError(f"{self.path}: {where or 'the top level'} {what}; {self.way_out}")

    def read(self):
        try:
            return json.loads(Path(self.path).read_text())
        except UnicodeDecodeError as error:
            raise InputError(f"{self.path} is not text: byte {error.object[error.start]:#04x} at offset "
                             f"{error.start} is not UTF-8; {self.way_out}") from None
        except json.JSONDecodeError as error:
            raise InputError(f"{self.path} is not valid JSON ({error.msg} at line {error.lineno} column "
                             f"{error.colno}); {self.way_out}") from None

    def mapping(self, value, where, keys=()):
        if not isinstance(value, dict):
            self.fail(where, f"is {_kind(value)}, not an object")
        for key in keys:
            if key not in value:
                self.fail(where, f"has no key {key!r}")
        return value

    def items(self, value, where, count=None):
        if not isinstance(value, list):
            self.fail(where, f"is {_kind(value)}, not a list")
        if not value:
            self.fail(where, "is empty")
        if count is not None and len(value) != count:
            self.fail(where, f"has {len(value)} entries, not {count}")
        return value

    def number(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"is {_kind(value)}, not a number")
        if not math.isfinite(value):
            self.fail(where, f"is {value}, not a finite number")
        return float(value)

    def numbers(self, value, where, count=None):
        return [self.number(item, f"{where}[{index}]")
                for index, item in enumerate(self.items(value, where, count))]

    def positive(self, value, where):
        if self.number(value, where) <= 0.0:
            self.fail(where, f"is {value!r}, not positive")
        return float(value)

    def rising(self, value, where):
        """An index vector: positive entries, each above the one before."""
        found = [self.positive(item, f"{where}[{index}]") for index, item in enumerate(self.items(value, where))]
        for index in range(1, len(found)):
            if found[index] <= found[index - 1]:
                self.fail(f"{where}[{index}]", f"is {found[index]!r}, not above {where}[{index - 1}] "
                                               f"({found[index - 1]!r})")
        return found

    def text(self, value, where):
        if not isinstance(value, str):
            self.fail(where, f"is {_kind(value)}, not a string")
        return value

    def levels(self, value, where, names):
        self.mapping(value, where, names)
        for name in value:
            if name not in names:
                self.fail(where, f"names {name!r}, which is not one of {', '.join(names) or 'no input'}")
            if isinstance(value[name], bool) or value[name] not in (0, 1):
                self.fail(f"{where}.{name}", f"is {value[name]!r}, not 0 or 1")
        return value


def input_edge(sense, output_edge):
    """The input edge that drives an output edge of an arc of the given sense."""
    if sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def check_measured(data, path, cell, temperature, thresholds):
    """What measure wrote for one cell at one temperature, checked as far as write relies on it.

    Beyond the structure, the index vectors rise, capacitances and transitions are positive, and no delay lies
    below minus half the full input ramp of its slew, which thresholds give."""
    shape = Shape(path, MEASURE_AGAIN)
    shape.mapping(data, "", ("cell", "temperature", "index_1", "index_2", "pins", "leakage"))
    if data["cell"] != cell.name:
        shape.fail("cell", f"is {data['cell']!r}, not {cell.name}")
    if shape.number(data["temperature"], "temperature") != temperature:
        shape.fail("temperature", f"is {data['temperature']:g} °C, not {temperature:g} °C")
    slews = shape.rising(data["index_1"], "index_1")
    loads = shape.rising(data["index_2"], "index_2")

    pins = shape.mapping(data["pins"], "pins", cell.inputs)
    for pin in pins:
        if pin not in cell.inputs:
            shape.fail("pins", f"names {pin!r}, which is not an input of {cell.short} (its inputs are "
                               f"{', '.join(cell.inputs)})")
    for pin in cell.inputs:
        states = shape.mapping(pins[pin], f"pins.{pin}", ("states",))["states"]
        others = [name for name in cell.inputs if name != pin]
        sides = cell.side_states(pin)
        seen = []
        for number, state in enumerate(shape.items(states, f"pins.{pin}.states")):
            where = f"pins.{pin}.states[{number}]"
            shape.mapping(state, where, ("state", "label", "sense", "when", "sdf_cond", "capacitance", "tables",
                                         "crossings"))
            shape.levels(state["state"], f"{where}.state", others)
            side = next((side for side in sides if dict(side.values) == state["state"]), None)
            if side is None:
                levels = ",".join(f"{name}={state['state'][name]}" for name in others)
                known = ", ".join(repr(known.label) for known in sides)
                shape.fail(f"{where}.state", f"is {levels}, which does not sensitise {cell.short} {pin} (its side "
                                             f"states are {known})")
            if side in seen:
                shape.fail(f"{where}.state", f"repeats the side state {side.label}")
            seen.append(side)
            for key in ("label", "when", "sdf_cond"):
                expected = getattr(side, key)
                if shape.text(state[key], f"{where}.{key}") != expected:
                    shape.fail(f"{where}.{key}", f"is {state[key]!r}, not {expected!r}, which its state gives")
            if state["sense"] not in SENSES:
                shape.fail(f"{where}.sense", f"is {state['sense']!r}, not one of {', '.join(SENSES)}")
            if state["sense"] != side.sense:
                shape.fail(f"{where}.sense", f"is {state['sense']}, but the function of {cell.short} makes {pin} "
                                             f"{side.sense} in the state {side.label}")
            capacitance = shape.mapping(state["capacitance"], f"{where}.capacitance", ("rise", "fall"))
            for edge in ("rise", "fall"):
                shape.positive(capacitance[edge], f"{where}.capacitance.{edge}")
            tables = shape.mapping(state["tables"], f"{where}.tables", TABLES)
            for name in TABLES:
                rows = shape.items(tables[name], f"{where}.tables.{name}", len(slews))
                for row, values in enumerate(rows):
                    shape.numbers(values, f"{where}.tables.{name}[{row}]", len(loads))
            for name in TRANSITIONS:
                for row, values in enumerate(tables[name]):
                    for column, value in enumerate(values):
                        shape.positive(value, f"{where}.tables.{name}[{row}][{column}]")

            crossings = shape.mapping(state["crossings"], f"{where}.crossings", ("rise", "fall"))
            for edge in ("rise", "fall"):
                rows = shape.items(crossings[edge], f"{where}.crossings.{edge}", len(slews))
                for row, values in enumerate(rows):
                    for column, times in enumerate(shape.items(values, f"{where}.crossings.{edge}[{row}]",
                                                               len(loads))):
                        place = f"{where}.crossings.{edge}[{row}][{column}]"
                        times = shape.numbers(times, place, len(LEVELS))
                        for level in range(1, len(LEVELS)):
                            step = times[level] - times[level - 1]
                            if (step <= 0) if edge == "rise" else (step >= 0):
                                order = "after" if edge == "rise" else "before"
                                shape.fail(f"{place}[{level}]",
                                           f"is {times[level]!r}, not {order} {times[level - 1]!r}, the crossing "
                                           f"of {LEVELS[level - 1]:g} of the supply on a "
                                           f"{'rising' if edge == 'rise' else 'falling'} output")

            # the output cannot cross before its input starts to move
            for name, output_edge in DELAYS.items():
                edge = input_edge(state["sense"], output_edge)
                for row, values in enumerate(tables[name]):
                    floor = -thresholds.full_ramp(slews[row], edge) / 2
                    for column, value in enumerate(values):
                        if value < floor:
                            shape.fail(f"{where}.tables.{name}[{row}][{column}]",
                                       f"is {value!r}, below {floor:.6g}, which is minus half the full ramp of "
                                       f"its {'rising' if edge == 'rise' else 'falling'} input at index_1[{row}]")
        missing = [side.label for side in sides if side not in seen]
        if missing:
            shape.fail(f"pins.{pin}.states", f"lacks the side state {', '.join(missing)} of {cell.short} {pin}")

    rows = shape.items(data["leakage"], "leakage", 2 ** len(cell.inputs))
    for number, row in enumerate(rows):
        where = f"leakage[{number}]"
        shape.mapping(row, where, ("state", "output", "leakage"))
        shape.levels(row["state"], f"{where}.state", cell.inputs)
        shape.number(row["output"], f"{where}.output")
        shape.number(row["leakage"], f"{where}.leakage")
    return data


def measured_files(root, catalogue):
    """Every measurement file in root's cell folders, as {(short, temperature): path}. A file gives its own
    temperature where it can be read, and its tag's otherwise."""
    found = {}
    for short in catalogue:
        for path in sorted((Path(root) / short).glob("*.json")):
            match = TAG.match(path.name)
            if not match:
                continue
            temperature = float(match.group(2)) * (-1 if match.group(1) else 1)
            try:
                written = json.loads(path.read_text()).get("temperature")
                if temperature_tag(written) == path.stem:
                    temperature = float(written)
            except (ValueError, TypeError, AttributeError, OverflowError):
                pass
            found[short, temperature] = path
    return found


def remeasure_commands(root, catalogue, listed=None):
    """measure commands that list every cell of root at every temperature that it holds or has files for,
    with the runs taken from the ngspice cache; cells with the same temperatures share one command."""
    temperatures = {short: set(values) for short, values in (listed or {}).items()}
    for short, temperature in measured_files(root, catalogue):
        temperatures.setdefault(short, set()).add(temperature)
    groups = {}
    for short in catalogue:
        if temperatures.get(short):
            groups.setdefault(tuple(sorted(temperatures[short])), []).append(short)
    build = Path(root).parent
    where = "" if build == Path("build") else f" --build {shlex.quote(str(build))}"
    return [f"`jetty-effort measure --cells {','.join(cells)} --temps {','.join(f'{value:g}' for value in group)} "
            f"--samples 0{where}`" for group, cells in groups.items()]


def manifest_advice(root, catalogue):
    commands = remeasure_commands(root, catalogue)
    if not commands:
        return "remove it and run `jetty-effort measure` again on the cells you need"
    return (f"remove it and run {' and '.join(commands)}, which list every cell that {root} holds again, "
            "taking the runs from the ngspice cache")


class Manifest:
    """What build/measure holds: the kit, the corner, and every cell with the temperatures it was measured at."""

    def __init__(self, root, kit, corner, cells=None, catalogue=None):
        self.root = Path(root)
        self.kit = kit
        self.corner = corner
        self.catalogue = catalogue or load_catalogue()
        self.cells = cells or {}

    @property
    def path(self):
        return self.root / MANIFEST

    @classmethod
    def load(cls, root, catalogue=None):
        catalogue = catalogue or load_catalogue()
        path = Path(root) / MANIFEST
        if not path.exists():
            commands = remeasure_commands(root, catalogue)
            if commands:
                raise InputError(f"{path} is missing; run {' and '.join(commands)}, which list every cell that "
                                 f"{root} holds again, taking the runs from the ngspice cache")
            raise InputError(f"{path} is missing; run `jetty-effort measure` first")
        shape = Shape(path, lambda: manifest_advice(root, catalogue))
        data = shape.mapping(shape.read(), "", ("kit", "corner", "cells"))
        kit = shape.text(data["kit"], "kit")
        corner = shape.text(data["corner"], "corner")
        cells = {}
        for short, temperatures in shape.mapping(data["cells"], "cells").items():
            if short not in catalogue:
                shape.fail(f"cells.{short}", "is not a cell of the catalogue")
            cells[short] = shape.numbers(temperatures, f"cells.{short}")
            for temperature in cells[short]:
                if not TEMPERATURE_RANGE[0] <= temperature <= TEMPERATURE_RANGE[1]:
                    shape.fail(f"cells.{short}", f"holds {temperature:g} °C, outside {TEMPERATURE_RANGE[0]:g} "
                                                 f"to {TEMPERATURE_RANGE[1]:g} °C")
        return cls(root, kit, corner, cells, catalogue)

    @classmethod
    def open(cls, root, kit, corner, catalogue=None):
        """The manifest that a measure of kit and corner adds to: the one in root, or a new one."""
        if not (Path(root) / MANIFEST).exists():
            return cls(root, kit, corner, catalogue=catalogue)
        manifest = cls.load(root, catalogue)
        if (manifest.kit, manifest.corner) != (kit, corner):
            raise InputError(f"{manifest.path} holds cells measured on kit {manifest.kit} at corner "
                             f"{manifest.corner}, not kit {kit} at corner {corner}; measure into another "
                             "--build folder")
        return manifest

    def temperatures(self):
        return sorted({temperature for temperatures in self.cells.values() for temperature in temperatures})

    def cells_at(self, temperature):
        """Cells measured at one temperature, in catalogue order."""
        return [short for short in self.catalogue if temperature in self.cells.get(short, ())]

    def check_tags(self, temperatures):
        """Refuses a temperature whose Liberty tag an earlier measure's temperature already has."""
        for temperature in temperatures:
            for known in self.temperatures():
                if known != temperature and temperature_tag(known) == temperature_tag(temperature):
                    raise InputError(f"{temperature:g} °C takes the Liberty tag {temperature_tag(temperature)}, "
                                     f"which {known:g} °C already has in {self.path}")

    def measured_path(self, short, temperature):
        return self.root / short / f"{temperature_tag(temperature)}.json"

    def add(self, short, temperature, measured):
        publish(self.measured_path(short, temperature), json.dumps(measured))
        temperatures = self.cells.setdefault(short, [])
        if temperature not in temperatures:
            temperatures.append(temperature)
            temperatures.sort()

    def save(self):
        cells = {short: self.cells[short] for short in self.catalogue if short in self.cells}
        publish(self.path, json.dumps({"kit": self.kit, "corner": self.corner, "cells": cells}, indent=1))

    @cached_property
    def thresholds(self):
        """The delay and slew thresholds of the kit that the manifest names, which its cells were measured at."""
        kit = open_kit(self.kit, self.corner)
        return Thresholds.from_header(kit.header(), kit.vdd)

    def read(self, cell, temperature):
        path = self.measured_path(cell.short, temperature)
        if not path.exists():
            raise InputError(f"{path} is missing; {MEASURE_AGAIN}")
        return check_measured(Shape(path, MEASURE_AGAIN).read(), path, cell, temperature, self.thresholds)

    def unlisted(self):
        """Measurement files in the cell folders that the manifest does not list."""
        listed = {(short, temperature_tag(temperature)) for short, values in self.cells.items() for temperature in values}
        return [path for (short, temperature), path in measured_files(self.root, self.catalogue).items()
                if (short, temperature_tag(temperature)) not in listed]

    def advice(self):
        return " and ".join(remeasure_commands(self.root, self.catalogue, self.cells))

    def summary(self, temperature):
        return f"{', '.join(self.cells_at(temperature))} at {temperature:g} °C"
