import re
from dataclasses import dataclass, field
from pathlib import Path

ORDERED_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class OrderError(Exception):
    pass


@dataclass
class Group:
    name: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, name):
        return [group for group in self.groups if group.name == name]


def _tokens(path, text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise OrderError(f"{path}: cannot read the text at offset {position}")
        token = match.group()
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            found.append(token)
        position = match.end()
    return found


def parse_liberty(path):
    """The library group of a Liberty file; a missing, truncated or garbled file fails with its name."""
    path = Path(path)
    if not path.exists():
        raise OrderError(f"{path} is missing")
    tokens = _tokens(path, path.read_text(errors="replace"))
    index = 0

    def fail(what):
        raise OrderError(f"{path}: {what} at token {index} of {len(tokens)}")

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            fail("the file ends inside a statement")
        token = tokens[index]
        if expected is not None and token != expected:
            fail(f"expected {expected!r}, found {token!r}")
        index += 1
        return token

    def arguments():
        take("(")
        values = []
        while tokens[index:index + 1] != [")"]:
            token = take()
            if token != ",":
                values.append(token.strip('"'))
        take(")")
        return values

    def body(group):
        while True:
            if index >= len(tokens):
                fail(f"group {group.name} is not closed")
            if tokens[index] == "}":
                take("}")
                return group
            name = take()
            if tokens[index:index + 1] == [":"]:
                take(":")
                group.attributes[name] = take().strip('"')
                take(";")
            elif tokens[index:index + 1] == ["("]:
                values = arguments()
                if tokens[index:index + 1] == ["{"]:
                    take("{")
                    group.groups.append(body(Group(name, values)))
                else:
                    take(";")
                    group.attributes[name] = values
            else:
                fail(f"{name!r} is neither an attribute nor a group")

    if not tokens:
        raise OrderError(f"{path} is empty")
    name = take()
    if name != "library":
        fail(f"the file starts with {name!r}, not library")
    library = Group(name, arguments())
    take("{")
    body(library)
    if index != len(tokens):
        fail("text follows the library group")
    return library


def _numbers(path, where, values):
    try:
        return [[float(item) for item in row.split(",")] for row in values]
    except ValueError:
        raise OrderError(f"{path}: {where} holds a value that is not a number") from None


def indexed_tables(path):
    """Every delay and transition table of a library with its slews and loads, keyed by cell, output, related pin,
    when and table."""
    found = {}
    for cell in parse_liberty(path).children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                related = timing.attributes.get("related_pin")
                if related is None:
                    raise OrderError(f"{path}: a timing group of {cell.arguments[0]} {pin.arguments[0]} has no "
                                     "related_pin")
                for table in timing.groups:
                    if table.name not in ORDERED_TABLES:
                        continue
                    key = (cell.arguments[0], pin.arguments[0], related, timing.attributes.get("when", ""),
                           table.name)
                    if key in found:
                        raise OrderError(f"{path}: {describe(key)} is written twice")
                    parts = [table.attributes.get(name) for name in ("index_1", "index_2", "values")]
                    if not all(parts):
                        raise OrderError(f"{path}: {describe(key)} lacks index_1, index_2 or values")
                    index_1, index_2 = (_numbers(path, describe(key), part)[0] for part in parts[:2])
                    found[key] = (index_1, index_2, _numbers(path, describe(key), parts[2]))
    return found


def timing_tables(path):
    """Every delay and transition table of a library, keyed by cell, output, related pin, when and table."""
    return {key: values for key, (_, _, values) in indexed_tables(path).items()}


def describe(key):
    cell, pin, related, when, table = key
    return f"{cell} {related} to {pin}{f' when {when}' if when else ''}, {table}"


def check_order(early_path, base_path, late_path):
    """Every delay and transition entry of the early and late libraries against the base: early <= base <= late.
    Returns the number of entries compared; the first entry out of order fails, with both values."""
    early, base, late = (timing_tables(path) for path in (early_path, base_path, late_path))
    if set(early) != set(late):
        key = sorted(set(early) ^ set(late))[0]
        raise OrderError(f"{describe(key)} is in only one of {early_path} and {late_path}")
    compared = 0
    for key in sorted(early):
        if key not in base:
            raise OrderError(f"{describe(key)} of {early_path} is not in {base_path}")
        rows = {"early": early[key], "base": base[key], "late": late[key]}
        shapes = {name: (len(table), {len(row) for row in table}) for name, table in rows.items()}
        if len(set(map(str, shapes.values()))) != 1:
            raise OrderError(f"{describe(key)}: the tables differ in shape between the libraries")
        for row, values in enumerate(rows["base"]):
            for column, value in enumerate(values):
                low, high = rows["early"][row][column], rows["late"][row][column]
                if low > value:
                    raise OrderError(f"library order: {describe(key)} [{row}][{column}]: early {low:g} lies above "
                                     f"base {value:g} ({early_path})")
                if high < value:
                    raise OrderError(f"library order: {describe(key)} [{row}][{column}]: late {high:g} lies below "
                                     f"base {value:g} ({late_path})")
                compared += 1
    if not compared:
        raise OrderError(f"{early_path} and {late_path} hold no delay or transition entry to compare")
    return compared
