import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .spice.cache import INCLUDE, library_section

LIBRARY = "sky130_fd_sc_hd"
KIT_NAMES = ("sky130A",)

# the kit ships tt tables at these temperatures only
CORNER_LIBERTY = {"tt": ("tt_025C_1v80", "tt_100C_1v80")}
CORNER_VOLTAGE = {"tt": 1.8}

HEADER_ATTRIBUTES = {
    "time_unit": str,
    "voltage_unit": str,
    "current_unit": str,
    "leakage_power_unit": str,
    "pulling_resistance_unit": str,
    "input_threshold_pct_rise": float,
    "input_threshold_pct_fall": float,
    "output_threshold_pct_rise": float,
    "output_threshold_pct_fall": float,
    "slew_lower_threshold_pct_rise": float,
    "slew_lower_threshold_pct_fall": float,
    "slew_upper_threshold_pct_rise": float,
    "slew_upper_threshold_pct_fall": float,
    "slew_derate_from_library": float,
}

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class KitError(Exception):
    pass


@dataclass
class Header:
    attributes: dict
    capacitive_load_unit: str

    def scale(self, name):
        """SI value of one unit of a header unit attribute, such as time_unit."""
        text = self.capacitive_load_unit if name == "capacitive_load_unit" else self.attributes[name]
        match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)(s|v|a|w|ohm|f)\s*", text.lower())
        if not match:
            raise KitError(f"unreadable unit {name} = {text!r}")
        number = float(match.group(1) or 1.0)
        return number * UNIT_SCALE[match.group(2)]

    @property
    def time(self):
        return self.scale("time_unit")

    @property
    def capacitance(self):
        return self.scale("capacitive_load_unit")

    @property
    def leakage(self):
        return self.scale("leakage_power_unit")

    def threshold(self, name):
        return self.attributes[name] / 100.0


@dataclass
class CellGrid:
    index_1: list
    index_2: list


@dataclass
class Kit:
    name: str
    corner: str
    root: Path
    _header: Header = field(default=None, repr=False)
    _grids: dict = field(default_factory=dict, repr=False)
    _areas: dict = field(default=None, repr=False)

    @property
    def library_root(self):
        return self.root / "libs.ref" / LIBRARY

    @property
    def liberty(self):
        return self.library_root / "lib" / f"{LIBRARY}__{CORNER_LIBERTY[self.corner][0]}.lib"

    @property
    def lef(self):
        return self.library_root / "lef" / f"{LIBRARY}.lef"

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def vdd(self):
        return CORNER_VOLTAGE[self.corner]

    def header(self):
        if self._header is None:
            self._header = read_header(self.liberty)
        return self._header

    def grid(self, cell):
        if cell not in self._grids:
            self._grids[cell] = read_grid(self.liberty, cell)
        return self._grids[cell]

    def area(self, cell):
        if self._areas is None:
            self._areas = read_areas(self.lef)
        if cell not in self._areas:
            raise KitError(f"{cell} has no SIZE in {self.lef}")
        return self._areas[cell]


def open_kit(name="sky130A", corner="tt", pdk_root=None):
    """Locate a kit and check that its corner Liberty, LEF and models exist."""
    if name not in KIT_NAMES:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KIT_NAMES)}")
    if corner not in CORNER_LIBERTY:
        raise KitError(f"unknown corner {corner!r}; known corners: {', '.join(CORNER_LIBERTY)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    kit = Kit(name, corner, Path(pdk_root) / name)
    for path in (kit.root, kit.liberty, kit.lef, kit.models):
        if not path.exists():
            raise KitError(f"kit {name}: {path} is missing")
    return kit


def model_section(kit):
    """The corner's section of the kit's combined library as a library of its own, with absolute paths.

    ngspice reads every section of a library that a .lib line names, which cost about 4.5 s a run on the
    combined library against under 1 s for this one-section copy, for the same models."""
    try:
        body = library_section(kit.models.read_text(errors="replace"), kit.corner)
    except FileNotFoundError:
        raise KitError(f"{kit.models} has no section {kit.corner} ended by .endl")
    lines = [f"* section {kit.corner} of {kit.models}", f".lib {kit.corner}"]
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match:
            kind, target, section = match.groups()
            path = Path(target.strip("\"'"))
            if not path.is_absolute():
                path = kit.models.parent / path
            line = " ".join([f".{kind}", f'"{path}"'] + ([section] if section else []))
        lines.append(line)
    return "\n".join(lines + [f".endl {kit.corner}", ""])


def _strip_comments(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


def _header_text(path):
    """Library text before its first cell group; the reader stops there."""
    chunks = []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(chunks)
            chunks.append(line)
    raise KitError(f"{path}: no cell group found; the header is garbled or the file is cut short")


def read_header(path):
    text = _strip_comments(_header_text(path))
    if not re.match(r"\s*library\s*\(", text):
        raise KitError(f"{path}: does not start with a library group")
    attributes = {}
    for name, kind in HEADER_ATTRIBUTES.items():
        match = re.search(rf"^\s*{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text, flags=re.M)
        if not match:
            raise KitError(f"{path}: header attribute {name} is missing")
        try:
            attributes[name] = kind(match.group(1).strip())
        except ValueError:
            raise KitError(f"{path}: header attribute {name} = {match.group(1)!r} is not a {kind.__name__}")
    match = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not match:
        raise KitError(f"{path}: header attribute capacitive_load_unit is missing")
    header = Header(attributes, f"{float(match.group(1))}{match.group(2)}")
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit"):
        header.scale(name)
    return header


def _cell_text(path, cell):
    lines = []
    inside = False
    start = re.compile(rf"\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)")
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if not inside:
                inside = bool(start.match(line))
            elif re.match(r"\s*cell\s*\(", line):
                break
            if inside:
                lines.append(line)
    if not lines:
        raise KitError(f"{path}: cell {cell} not found")
    return "".join(lines)


def _vector(text):
    return [float(value) for value in text.split(",")]


def read_grid(path, cell):
    """index_1 and index_2 of the cell's first delay table; never its values."""
    text = _cell_text(path, cell)
    match = re.search(r"cell_(?:rise|fall)\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*\"([^\"]+)\"\s*\)\s*;"
                      r"\s*index_2\s*\(\s*\"([^\"]+)\"\s*\)", text)
    if not match:
        raise KitError(f"{path}: cell {cell} has no delay table with index_1 and index_2")
    try:
        grid = CellGrid(_vector(match.group(1)), _vector(match.group(2)))
    except ValueError:
        raise KitError(f"{path}: cell {cell} has an unreadable index vector")
    for vector in (grid.index_1, grid.index_2):
        if len(vector) < 2 or any(b <= a for a, b in zip(vector, vector[1:])) or vector[0] <= 0:
            raise KitError(f"{path}: cell {cell} has an index vector that is not positive and rising")
    return grid


def read_areas(path):
    areas = {}
    macro = None
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) > 1:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                areas[macro] = float(words[1]) * float(words[3])
            elif words[:1] == ["END"] and len(words) > 1 and words[1] == macro:
                macro = None
    if not areas:
        raise KitError(f"{path}: no MACRO with a SIZE")
    return areas
