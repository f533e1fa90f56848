import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent.parent / "decks"

STEP_PER_RAMP = 100
STEP_PER_EDGE = 50
STEP_LIMITS = (0.2e-12, 5e-12)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@dataclass
class Deck:
    """One rendered circuit and its points; ngspice runs all points in one session."""
    name: str
    text: str
    points: list
    measures: list
    spiceinit: str = SPICEINIT
    plain: bool = False
    tags: dict = field(default_factory=dict)


def _spice_number(value):
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise ValueError(f"non-finite value {value} in a deck")
    return f"{value:.6g}"


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_environment.filters["sp"] = _spice_number


def render(template, name, points, measures, plain=False, **context):
    text = _environment.get_template(template).render(points=points, measures=measures, plain=plain, **context)
    return Deck(name, text, points, list(measures), plain=plain)


def max_step(ramp, edge=0.0):
    """Transient step limit: the larger of the full input ramp over 100 and the output edge over 50, held between limits."""
    return min(max(ramp / STEP_PER_RAMP, edge / STEP_PER_EDGE, STEP_LIMITS[0]), STEP_LIMITS[1])
