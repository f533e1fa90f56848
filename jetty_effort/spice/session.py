import math
import re
import subprocess
from pathlib import Path

POINT_LINE = re.compile(r"^jetty-point (\d+)(.*)$")


class DeckError(Exception):
    pass


def parse_points(output, deck, path):
    """Every point's measures from the tagged lines; a point missing a finite measure fails the deck."""
    found = {}
    for line in output.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        values = {}
        for item in match.group(2).split():
            name, _, text = item.partition("=")
            values[name.lower()] = text
        found[int(match.group(1))] = values
    results = []
    for index in range(len(deck.points)):
        if index not in found:
            raise DeckError(f"{path}: point {index} printed no result")
        point = {}
        for name in deck.measures:
            text = found[index].get(name.lower(), "")
            try:
                value = float(text)
            except ValueError:
                raise DeckError(f"{path}: point {index}: measure {name} failed ({text!r})") from None
            if not math.isfinite(value):
                raise DeckError(f"{path}: point {index}: measure {name} is not finite ({text})")
            point[name] = value
        results.append(point)
    return results


def run_deck(deck, folder):
    """Run one deck in its worker's folder with one ngspice thread; keep the deck and log only on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.spiceinit)
    path = folder / f"{deck.name}.sp"
    log = folder / f"{deck.name}.log"
    path.write_text(deck.text)
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    try:
        if completed.returncode != 0:
            raise DeckError(f"{path}: ngspice exited with {completed.returncode}")
        results = parse_points(output, deck, path)
    except DeckError:
        log.write_text(output)
        raise
    path.unlink()
    return results


PLAIN_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|\S+)")


def run_plain(deck, folder):
    """Run a one-point deck whose .meas results ngspice prints as NAME = VALUE."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.spiceinit)
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    values = {}
    for line in output.splitlines():
        match = PLAIN_MEASURE.match(line)
        if match and match.group(1).lower() in [name.lower() for name in deck.measures]:
            values[match.group(1).lower()] = match.group(2)
    tagged = " ".join(f"{name}={values.get(name.lower(), '')}" for name in deck.measures)
    try:
        if completed.returncode != 0:
            raise DeckError(f"{path}: ngspice exited with {completed.returncode}")
        result = parse_points(f"jetty-point 0 {tagged}", deck, path)
    except DeckError:
        (folder / f"{deck.name}.log").write_text(output)
        raise
    path.unlink()
    return result
