import math
import os
from dataclasses import dataclass
from pathlib import Path

from .kit import model_section, open_kit
from .netlists import EXTRACTED, Thresholds
from .spice import Cache, run_decks

BUILD = Path("build")
TEMPERATURE_RANGE = (-40.0, 125.0)
COMPARISON = 100.0


class InputError(Exception):
    pass


@dataclass
class Bench:
    """What every bench needs: the kit, its thresholds, the extracted netlists and the runner."""
    kit: object
    thresholds: Thresholds
    netlists: Path
    cache: Cache
    jobs: int
    build: Path = BUILD
    models: Path = None

    @classmethod
    def open(cls, kit="sky130A", corner="tt", netlists=EXTRACTED, jobs=None, build=BUILD):
        kit = open_kit(kit, corner)
        thresholds = Thresholds.from_header(kit.header(), kit.vdd)
        build = Path(build)
        models = write_models(kit, build / "models")
        return cls(kit, thresholds, Path(netlists), Cache(build / "cache.sqlite"), jobs or os.cpu_count(), build,
                   models)

    def run(self, decks, label):
        return run_decks(decks, self.cache, self.build / "runs", jobs=self.jobs, label=label)


def parse_temperatures(text):
    """Temperatures in °C from a comma list, each inside the declared range."""
    try:
        temperatures = [float(item) for item in text.split(",")]
    except ValueError:
        raise InputError(f"--temps {text!r} is not a comma-separated list of numbers in °C")
    if not all(math.isfinite(temperature) for temperature in temperatures):
        raise InputError(f"--temps {text!r} holds a temperature that is not a finite number of °C")
    if len(set(temperatures)) != len(temperatures):
        raise InputError(f"--temps {text!r} names a temperature twice")
    tags = {}
    for temperature in temperatures:
        tag = temperature_tag(temperature)
        if tag in tags:
            raise InputError(f"--temps {text!r}: {tags[tag]:g} and {temperature:g} °C both take the Liberty tag "
                             f"{tag}, so one library would overwrite the other")
        tags[tag] = temperature
    for temperature in temperatures:
        if not TEMPERATURE_RANGE[0] <= temperature <= TEMPERATURE_RANGE[1]:
            raise InputError(f"temperature {temperature:g} °C is outside {TEMPERATURE_RANGE[0]:g} to "
                             f"{TEMPERATURE_RANGE[1]:g} °C, the edge of every model")
    return temperatures


def with_comparison(temperatures):
    """The temperatures with 100 °C added where they lie on both sides of it, and whether it was added.

    100 °C is the comparison corner, the only temperature besides 25 °C at which the kit ships tt tables."""
    tags = {temperature_tag(temperature) for temperature in temperatures}
    if temperature_tag(COMPARISON) in tags or not min(temperatures) < COMPARISON < max(temperatures):
        return list(temperatures), False
    return sorted(list(temperatures) + [COMPARISON]), True


def temperature_tag(temperature):
    """Liberty corner spelling of a temperature: n40C, 027C, 125C."""
    value = int(round(temperature))
    return f"n{-value:02d}C" if value < 0 else f"{value:03d}C"


def write_models(kit, folder):
    """The kit's model section in a file of its own, rewritten only when its text changes.

    The path is absolute, because ngspice runs in a run folder below the build."""
    path = Path(folder).resolve() / f"{kit.name}_{kit.corner}.lib.spice"
    text = model_section(kit)
    if not path.exists() or path.read_text() != text:
        publish(path, text)
    return path


def publish(path, text):
    """Write text to path through a partial file, so that an interruption never leaves half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # a partial file of each process's own, because two commands may write the same file at once
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
