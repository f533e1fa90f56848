import math
import re
import signal
import subprocess
import threading
from pathlib import Path

POINT_LINE = re.compile(r"^jetty-point (\d+)(.*)$")
ERROR_LINE = re.compile(r"^\s*error\b", re.I)
PLAIN_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|\S+)")


class DeckError(Exception):
    pass


class Stopped(Exception):
    """The run was interrupted and this deck's ngspice was ended with it."""


class Children:
    """The ngspice processes of one run, so that an interruption can end every one of them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def run(self, arguments, folder):
        with self.lock:
            if self.stopped:
                raise Stopped()

            # start ngspice in its own session, so that a terminal's Ctrl-C reaches only the parent,
            # which then ends every child itself
            process = subprocess.Popen(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       stdin=subprocess.DEVNULL, text=True, errors="replace",
                                       start_new_session=True)
            self.running.add(process)
        try:
            output, errors = process.communicate()
        finally:
            with self.lock:
                self.running.discard(process)
        if self.stopped:
            raise Stopped()
        return process.returncode, output, errors

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.kill()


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


def first_error(errors, output):
    """ngspice's first line that starts with Error, looked for on stderr before stdout."""
    for line in errors.splitlines() + output.splitlines():
        if ERROR_LINE.match(line):
            return line.strip()
    return None


def _exit_message(path, returncode, errors, output):
    if returncode < 0:
        status = f"ngspice was ended by {signal.Signals(-returncode).name}"
    else:
        status = f"ngspice exited with {returncode}"
    line = first_error(errors, output)
    return f"{path}: {status}, " + (f"first error: {line}" if line else "with no error line")


def _session(deck, folder, children, parse):
    """Run one deck in its worker's folder; keep the deck and ngspice's log only when it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.spiceinit)
    path = folder / f"{deck.name}.sp"
    log = folder / f"{deck.name}.log"
    path.write_text(deck.text)
    try:
        returncode, output, errors = (children or Children()).run(["ngspice", "-b", path.name], folder)
    except Stopped:
        path.unlink(missing_ok=True)
        raise
    text = output + errors
    try:
        if returncode != 0:
            raise DeckError(_exit_message(path, returncode, errors, output))
        results = parse(text, deck, path)
    except DeckError as error:
        if not text.strip():
            raise DeckError(f"{error}; ngspice printed nothing") from None
        log.write_text(text)
        raise DeckError(f"{error}; log in {log}") from None
    path.unlink()
    log.unlink(missing_ok=True)
    return results


def run_deck(deck, folder, children=None):
    """Run a looped deck whose points print tagged jetty-point lines."""
    return _session(deck, folder, children, parse_points)


def _parse_plain(text, deck, path):
    values = {}
    names = [name.lower() for name in deck.measures]
    for line in text.splitlines():
        match = PLAIN_MEASURE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = match.group(2)
    tagged = " ".join(f"{name}={values.get(name.lower(), '')}" for name in deck.measures)
    return parse_points(f"jetty-point 0 {tagged}", deck, path)


def run_plain(deck, folder, children=None):
    """Run a one-point deck whose .meas results ngspice prints as NAME = VALUE."""
    return _session(deck, folder, children, _parse_plain)
