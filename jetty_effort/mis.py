import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from .bench import TEMPERATURE_RANGE, InputError, publish
from .cells import initial_level, mis_pairs
from .netlists import extracted, instance
from .nldm import CROSSINGS, LEVELS, SETTLE_MIN, SETTLE_PER_LOAD, SETTLED_SHARE, START, TAIL
from .spice import DeckError, render
from .spice.render import STEP_LIMITS, STEP_PER_EDGE, max_step

SKEW_LIMIT = 2.0
SLEW_RANGE = (0.01e-9, 1.5e-9)
DIRECTED_SKEWS = (-0.25, -0.05, 0.05, 0.25)
DIRECTED_TEMPERATURE = 27.0
EDGE_SKEWS = (0.02, 0.15, 0.6, 1.8, 2.0)
TEST_SHARE = 5
POINTS_PER_DECK = 25
PLACEMENT_TOLERANCE = 0.05e-12
PROBE = START / 2
STILL_SHARE = 0.05
ROLES = ("first", "second")
EDGE_FIGURES = ("delay", "transition", "to_last", "start", "end")
CARRIED = [f"{role}_{figure}" for role in ROLES for figure in EDGE_FIGURES] + ["coarse", "step", "stop", "finish"]
MEASURES = CARRIED + ["skew"] + [f"mis_{figure}" for figure in EDGE_FIGURES] + ["first_time", "second_time"]
MEASURES += ["shoulder_length", "shoulder_area"]
PLAIN_MEASURES = {role: [f"{role}_{figure}" for figure in EDGE_FIGURES] for role in ROLES}
PLAIN_MEASURES["both"] = ["skew"] + [f"mis_{figure}" for figure in EDGE_FIGURES]
SELECT_MEASURES = ["select_stop", "select_start", "stop_level", "start_level"]
SELECT_STOP = 0.1
SELECT_START = 0.5
FOLDER = "mis"


@dataclass
class Pair:
    """A pair with edges of one cell and its arcs, one per side state."""
    cell: object
    arcs: list

    @property
    def name(self):
        return self.arcs[0].name

    @property
    def arc(self):
        return self.arcs[0]

    def state(self, label):
        for arc in self.arcs:
            if arc.label == label:
                return arc
        known = ", ".join(arc.label for arc in self.arcs)
        raise InputError(f"{self.cell.short} {self.name}: side state {label} is not one of its arcs ({known})")


def pairs_of(cell):
    return [Pair(cell, arcs) for arcs in mis_pairs(cell).values()]


def parse_pairs(text, cells):
    """Pairs with edges named by --pairs: all, none, or a comma list of CELL and CELL:X:Y."""
    by_short = {cell.short: cell for cell in cells}
    if text == "all":
        return [pair for cell in cells for pair in pairs_of(cell)]
    if text == "none":
        return []
    chosen = []
    for item in text.split(","):
        short, *pins = item.strip().split(":")
        if short not in by_short:
            raise InputError(f"--pairs names {short!r}, which is not among the measured cells "
                             f"({', '.join(by_short)})")
        cell = by_short[short]
        found = pairs_of(cell)
        if pins:
            if len(pins) != 2 or not all(pins):
                raise InputError(f"--pairs item {item!r} is not CELL or CELL:X:Y")
            unknown = [pin for pin in pins if pin not in cell.inputs]
            if unknown:
                raise InputError(f"--pairs item {item!r}: {short} has no input {unknown[0]}")
            found = [pair for pair in found if {pair.arc.first, pair.arc.second} == set(pins)]
            if not found:
                raise InputError(f"--pairs item {item!r}: {short} {pins[0]} and {pins[1]} form no MIS arc")
        for pair in found:
            if any(pair.cell is other.cell and pair.name == other.name for other in chosen):
                raise InputError(f"--pairs names {short} {pair.name} twice")
            chosen.append(pair)
    return chosen


def load_range(kit, cell):
    """The first and last index_2 values of a cell, in farads."""
    index_2 = kit.grid(cell.name).index_2
    unit = kit.header().capacitance
    return index_2[0] * unit, index_2[-1] * unit


def _log_scale(unit, bounds):
    low, high = bounds
    return low * (high / low) ** unit


def hypercube(pair, count, seed, loads, temperatures=TEMPERATURE_RANGE):
    """Latin hypercube points of one pair, a drawn denser near zero, side states dealt in equal shares."""
    unit = qmc.LatinHypercube(d=4, seed=seed).random(count)
    signed = 2.0 * unit[:, 0] - 1.0
    skews = SKEW_LIMIT * np.sign(signed) * signed ** 2
    slews = _log_scale(unit[:, 1], SLEW_RANGE)
    load_values = _log_scale(unit[:, 2], loads)
    low, high = temperatures
    temperatures = low + (high - low) * unit[:, 3]
    shares = np.random.default_rng((seed, 0)).permutation(np.arange(count) % len(pair.arcs))
    return [{"origin": "hypercube", "index": index, "state": pair.arcs[share].label, "a": float(skews[index]),
             "slew": float(slews[index]), "load": float(load_values[index]),
             "temperature": float(temperatures[index])}
            for index, share in enumerate(shares)]


def directed(pair, loads, temperature=DIRECTED_TEMPERATURE):
    """g = 0.05 and 0.25 on each side at the four slew and load corners at 27 °C, in every side state."""
    points = []
    for arc in pair.arcs:
        for slew in SLEW_RANGE:
            for load in loads:
                for skew in DIRECTED_SKEWS:
                    points.append({"origin": "directed", "index": len(points), "state": arc.label, "a": skew,
                                   "slew": slew, "load": load, "temperature": temperature})
    return points


def edge_temperatures(library_temperatures, temperatures=TEMPERATURE_RANGE):
    """Both ends of the sample's temperatures and every library temperature of the run within them."""
    low, high = temperatures
    return sorted(set(temperatures) | {float(value) for value in library_temperatures if low <= value <= high})


def edges(pair, loads, library_temperatures=(), temperatures=TEMPERATURE_RANGE):
    """Training points at the four slew and load corners at the end and library temperatures, side states dealt
    in turn.

    A hypercube of a few hundred points leaves the corners nearly empty, and a model fitted without them
    extrapolates there, where the directed points and the library's corner entries lie."""
    points = []
    for slew in SLEW_RANGE:
        for load in loads:
            for temperature in edge_temperatures(library_temperatures, temperatures):
                for skew in EDGE_SKEWS:
                    for sign in (1.0, -1.0):
                        arc = pair.arcs[len(points) % len(pair.arcs)]
                        points.append({"origin": "edge", "index": len(points), "state": arc.label,
                                       "a": sign * skew, "slew": slew, "load": load, "temperature": temperature})
    return points


def half(point):
    """Which input arrives later: the second for a ≥ 0, the first otherwise."""
    return "second" if point["a"] >= 0 else "first"


def split(points, seed):
    """Training and test points: a seeded permutation moves one fifth of each half into the test points."""
    generator = np.random.default_rng((seed, 1))
    train, test = [], []
    for later in ROLES[::-1]:
        members = [point for point in points if half(point) == later]
        order = generator.permutation(len(members))
        moved = set(order[:round(len(members) / TEST_SHARE)].tolist())
        for position, point in enumerate(members):
            (test if position in moved else train).append(point)
    return train, test


def point_key(point):
    return (point["origin"], point["index"], point["state"], point.get("a"), point.get("sigma"), point["slew"],
            point["load"], point["temperature"])


def _settings(bench, arc, point, load_max, side_pins, step_scale=1.0, window_scale=1.0):
    vdd = bench.kit.vdd
    ramp = bench.thresholds.full_ramp(point["slew"])
    settle = (SETTLE_MIN + SETTLE_PER_LOAD * point["load"] / load_max) * window_scale
    cross = START + ramp / 2
    first_start, second_start = initial_level(arc.first_edge), initial_level(arc.second_edge)
    by_arrival = "a" in point
    if by_arrival == ("sigma" in point):
        raise InputError(f"an MIS point gives {'both' if by_arrival else 'neither'} of a and sigma: {point}")
    held = {role: arc.held(getattr(arc, role)) * vdd for role in ROLES}
    levels = dict(arc.values)
    return {
        "label": f"{arc.label}, {'a' if by_arrival else 'sigma'} = "
                 f"{point['a' if by_arrival else 'sigma']:.4g}, slew {point['slew'] * 1e9:.4g} ns, "
                 f"load {point['load'] * 1e15:.4g} fF, {point['temperature']:.4g} C",
        "common": {"ramp": ramp, "cload": point["load"],
                   **{f"side_{pin}": levels[pin] * vdd for pin in side_pins}},
        "first": {"first_from": first_start * vdd, "first_to": (1 - first_start) * vdd, "first_time": cross,
                  "second_from": held["first"], "second_to": held["first"], "second_time": cross},
        "second": {"second_from": second_start * vdd, "second_to": (1 - second_start) * vdd, "second_time": cross,
                   "first_from": held["second"], "first_to": held["second"], "first_time": cross},
        "both": {"first_from": first_start * vdd, "first_to": (1 - first_start) * vdd,
                 "second_from": second_start * vdd, "second_to": (1 - second_start) * vdd},
        "temp": point["temperature"], "stop": START + ramp + settle, "finish": START + ramp + settle + TAIL,
        "cross": cross, "floor": max_step(ramp) / step_scale, "ceiling": STEP_LIMITS[1] / step_scale,
        "per_slew": bench.thresholds.full_ramp(1.0, arc.output_edge) / (STEP_PER_EDGE * step_scale),
        "lead": (point["a"] if by_arrival else point["sigma"]) * point["slew"], "by_arrival": by_arrival,
    }


def measures_of(pair, plain=None):
    """The measures of a pair's deck; a cell with a select node adds the changeover of its paths and the output's
    crossing of every tenth of the supply in each transient."""
    found = PLAIN_MEASURES[plain] if plain else MEASURES
    if pair.cell.select_node:
        runs = [plain] if plain else ["first", "second", "mis"]
        found = found + [f"{'mis' if run == 'both' else run}_{name}" for run in runs for name in CROSSINGS]
        if plain in (None, "both"):
            found = found + SELECT_MEASURES
    return found


def carried_of(pair):
    """Figures of the single-input runs that the session keeps for the MIS run of the same point."""
    names = list(EDGE_FIGURES) + (list(CROSSINGS) if pair.cell.select_node else [])
    return names, [f"{role}_{name}" for role in ROLES for name in names] + ["coarse", "step", "stop", "finish"]


def select_levels(pair):
    """The select node's voltages where the old path stops and the new one starts, as shares of the supply.

    The node is the output of the cell's inverter on its select input, so it starts at the rail opposite to that
    input's start."""
    arc = pair.arc
    if pair.cell.select_input not in (arc.first, arc.second):
        raise InputError(f"{pair.cell.short} {pair.name}: the select input {pair.cell.select_input} does not "
                         f"switch in the pair")
    edge = arc.first_edge if pair.cell.select_input == arc.first else arc.second_edge
    start = 1 - initial_level(edge)
    direction = 1 - 2 * start
    return start + direction * SELECT_STOP, start + direction * SELECT_START


def _context(bench, pair):
    arc = pair.arc
    cell = pair.cell
    netlist = extracted(cell.name, bench.netlists)
    side_pins = [name for name, _ in arc.values]
    nets = {arc.first: "in_first", arc.second: "in_second", cell.output: "y",
            **{pin: f"side_{pin}" for pin in side_pins}}
    thresholds = bench.thresholds
    slew_from, slew_to = thresholds.slew_points(arc.output_edge)
    select, tenths = None, []
    edge_figures, carried = carried_of(pair)
    if cell.select_node:
        tenths = [level * bench.kit.vdd for level in LEVELS]
        stop, start = select_levels(pair)
        select = {"node": f"x_dut.{cell.select_node}", "stop": stop * bench.kit.vdd, "start": start * bench.kit.vdd}
    return side_pins, dict(
        models=bench.models, netlist=str(netlist), vdd=bench.kit.vdd, sides=side_pins, arc=arc,
        dut=dict(cell=cell.name, instance=instance(netlist, cell.name, nets)),
        first={"role": "first", "input": arc.first_edge}, second={"role": "second", "input": arc.second_edge},
        out=arc.output_edge, input_mid=thresholds.input_mid, output_mid=thresholds.output_mid(arc.output_edge),
        slew_from=slew_from, slew_to=slew_to, probe=PROBE, still_share=STILL_SHARE,
        still_low=SETTLED_SHARE * bench.kit.vdd, still_high=(1 - SETTLED_SHARE) * bench.kit.vdd,
        coarse_step=STEP_LIMITS[1], tail=TAIL, carried=carried, edge_figures=edge_figures, select=select,
        tenths=tenths)


def mis_deck(bench, pair, points, name, load_max, step_scale=1.0, window_scale=1.0):
    """The looped deck of one pair's points; each point runs both inputs alone and then together.

    The step test scales the step and the settle window."""
    side_pins, context = _context(bench, pair)
    rendered = [_settings(bench, pair.state(point["state"]), point, load_max, side_pins, step_scale, window_scale)
                for point in points]
    initial = {"ramp": 10e-12, "cload": 1e-15, "first_from": 0, "first_to": 0, "first_time": 100e-12,
               "second_from": 0, "second_to": 0, "second_time": 100e-12, **{f"side_{pin}": 0 for pin in side_pins}}
    deck = render("mis.sp.j2", name, rendered, measures_of(pair), initial=initial, **context)
    deck.tags["points"] = points
    return deck


def plain_decks(bench, pair, point, row, name, load_max):
    """The three transients of one looped point as plain decks, with the session's step and placement."""
    side_pins, context = _context(bench, pair)
    settings = _settings(bench, pair.state(point["state"]), point, load_max, side_pins)
    step = f"{row['step']:.6g}"
    decks = []
    for run in ("first", "second", "both"):
        if run == "both":
            values = dict(settings["both"], first_time=row["first_time"], second_time=row["second_time"])
            stop, finish = f"{row['stop']:.6g}", f"{row['finish']:.6g}"
        else:
            values = settings[run]
            stop, finish = f"{settings['stop']:.6g}", f"{settings['finish']:.6g}"
        initial = {**settings["common"], **values}
        decks.append(render("mis.sp.j2", f"{name}_{run}", [settings], measures_of(pair, run), plain=True, run=run,
                            initial=initial, step=step, stop=stop, finish=finish, **context))
    return decks


def _level(deck, index, name, value, rail, vdd):
    if abs(value / vdd - rail) > SETTLED_SHARE:
        raise DeckError(f"{deck.name}: point {index}: the output is at {value / vdd:.3f} of the supply at "
                        f"{name}, not at {rail:g}")


def row(bench, pair, deck, index, point, result):
    """One point's record; a point whose output did not start or settle at its rails, or whose skew was not
    placed as asked, fails the deck."""
    arc = pair.state(point["state"])
    vdd = bench.kit.vdd
    start, end = (0.0, 1.0) if arc.output_edge == "rise" else (1.0, 0.0)
    for prefix in ("first_", "second_", "mis_"):
        _level(deck, index, f"{prefix}start", result[f"{prefix}start"], start, vdd)
        _level(deck, index, f"{prefix}end", result[f"{prefix}end"], end, vdd)
    slew = point["slew"]
    first_delay, second_delay = result["first_delay"], result["second_delay"]
    skew = result["skew"]
    arrival = {"first": first_delay, "second": skew + second_delay}
    arrival_skew = (arrival["second"] - arrival["first"]) / slew
    if "a" in point:
        error = abs(arrival_skew - point["a"]) * slew
        asked = f"arrival skew {point['a']:.6g}"
    else:
        error = abs(skew - point["sigma"] * slew)
        asked = f"input skew {point['sigma']:.6g} slews"
    if error > PLACEMENT_TOLERANCE:
        raise DeckError(f"{deck.name}: point {index}: the {asked} was not placed; the run gave arrival skew "
                        f"{arrival_skew:.6g} and input skew {skew / slew:.6g} slews")
    later = half(point) if "a" in point else ("second" if arrival_skew >= 0 else "first")
    earlier = "first" if later == "second" else "second"
    return {
        **point, "kind": arc.kind, "g": abs(arrival_skew),
        "first_delay": first_delay, "first_transition": result["first_transition"],
        "first_to_last": result["first_to_last"],
        "second_delay": second_delay, "second_transition": result["second_transition"],
        "second_to_last": result["second_to_last"],
        "skew": skew, "sigma": skew / slew, "arrival_skew": arrival_skew,
        "mis_delay": result["mis_delay"], "mis_transition": result["mis_transition"],
        "mis_to_last": result["mis_to_last"],
        **shoulder(result, vdd),
        **changeover(result, arc.output_edge, vdd),
        # each run's crossings of the tenths, timed from the input crossing that its delay starts at
        **{f"{run}_crossings": [result[f"{run}_{name}"] for name in CROSSINGS]
           for run in ("first", "second", "mis") if f"{run}_{CROSSINGS[0]}" in result},
        "late": getattr(arc, later), "early": getattr(arc, earlier),
        "late_excess": result["mis_delay"] - arrival[later],
        "early_excess": result["mis_delay"] - arrival[earlier],
        "step": result["step"], "stop": result["stop"], "finish": result["finish"],
        "first_time": result["first_time"], "second_time": result["second_time"],
    }


def shoulder(result, vdd):
    """Length of the MIS output's stillness between its rails before its last movement, and its mean level as a
    share of the supply; the level is None where the output never stops."""
    length, area = result["shoulder_length"], result["shoulder_area"]
    level = area / length / vdd if length > 0 else None
    return {"shoulder_length": length, "shoulder_level": level}


def changeover(result, edge, vdd):
    """The select node's stop and start times from the first input's crossing and the output's level at each, as
    a share of its edge; empty for a cell without a select node."""
    if "select_start" not in result:
        return {}
    found = {"select_stop": result["select_stop"], "select_start": result["select_start"]}
    for name in ("stop_level", "start_level"):
        level = result[name] / vdd
        found[name] = level if edge == "rise" else 1.0 - level
    return found


@dataclass
class Job:
    """Points of one pair to simulate, cut into decks of at most POINTS_PER_DECK points."""
    pair: Pair
    points: list
    stem: str
    load_max: float
    decks: list = field(default_factory=list)

    def build(self, bench):
        self.decks = [mis_deck(bench, self.pair, self.points[start:start + POINTS_PER_DECK],
                               f"{self.stem}_{start // POINTS_PER_DECK:03d}", self.load_max)
                      for start in range(0, len(self.points), POINTS_PER_DECK)]
        return self.decks


def run_jobs(bench, jobs, label="mis"):
    """Rows of every job's points, all decks in one run so that the cores stay busy."""
    decks = [deck for job in jobs for deck in job.build(bench)]
    results = bench.run(decks, label)
    if len(results) != len(decks):
        raise DeckError(f"{label}: {len(results)} results for {len(decks)} decks")
    remaining = iter(results)
    rows = []
    for job in jobs:
        found = []
        for deck in job.decks:
            deck_results = next(remaining)
            if len(deck_results) != len(deck.tags["points"]):
                raise DeckError(f"{deck.name}: {len(deck_results)} results for {len(deck.tags['points'])} points")
            for index, (point, result) in enumerate(zip(deck.tags["points"], deck_results)):
                found.append(row(bench, job.pair, deck, index, point, result))
        rows.append(found)
    return rows


def measure_points(bench, pair, points, stem):
    """Rows of any list of points of one pair, such as the refinement points that the fit asks for."""
    job = Job(pair, points, stem, load_range(bench.kit, pair.cell)[1])
    return run_jobs(bench, [job], stem)[0]


def pair_path(root, pair, part):
    return Path(root) / FOLDER / pair.cell.short / f"{pair.name}.{part}.json"


def measure_mis(bench, pairs, samples, seed, root, library_temperatures=(), temperatures=TEMPERATURE_RANGE):
    """The hypercube, directed and edge points of every pair, split and written as training and test files.

    temperatures is the sample's range; a sample narrowed to one temperature puts its directed points there."""
    directed_temperature = temperatures[0] if temperatures[0] == temperatures[1] else DIRECTED_TEMPERATURE
    jobs = []
    for pair in pairs:
        loads = load_range(bench.kit, pair.cell)
        points = (hypercube(pair, samples, seed, loads, temperatures) + directed(pair, loads, directed_temperature)
                  + edges(pair, loads, library_temperatures, temperatures))
        jobs.append(Job(pair, points, f"mis_{pair.cell.short}_{pair.name}", loads[1]))
    summary = []
    for job, rows in zip(jobs, run_jobs(bench, jobs)):
        pair = job.pair
        base = [row for row in rows if row["origin"] == "hypercube"]
        train, test = split(base, seed)
        train += [row for row in rows if row["origin"] == "edge"]
        test += [row for row in rows if row["origin"] == "directed"]
        header = {"cell": pair.cell.name, "pair": pair.name, "first": pair.arc.first,
                  "first_edge": pair.arc.first_edge, "second": pair.arc.second, "second_edge": pair.arc.second_edge,
                  "output_edge": pair.arc.output_edge, "opposite_edges": pair.arc.opposite_edges,
                  "arcs": [{"state": dict(arc.values), "label": arc.label, "kind": arc.kind} for arc in pair.arcs],
                  "seed": seed, "samples": samples,
                  "space": {"a": [-SKEW_LIMIT, SKEW_LIMIT], "slew": list(SLEW_RANGE),
                            "load": list(load_range(bench.kit, pair.cell)),
                            "temperature": list(temperatures)}}
        for part, points in (("train", train), ("test", test)):
            publish(pair_path(root, pair, part), json.dumps({**header, "part": part, "points": points}, indent=1))
        summary.append(summarise(pair, rows, len(train), len(test)))
    return summary


def measure_second(bench, pairs, samples, seed, root, temperatures=TEMPERATURE_RANGE, part="second"):
    """A further test file of each pair, second or third: the test fifth of a hypercube drawn with another seed,
    simulated alone."""
    jobs = []
    for pair in pairs:
        loads = load_range(bench.kit, pair.cell)
        _, test = split(hypercube(pair, samples, seed, loads, temperatures), seed)
        jobs.append(Job(pair, test, f"{part}_{pair.cell.short}_{pair.name}", loads[1]))
    for job, rows in zip(jobs, run_jobs(bench, jobs, part)):
        pair = job.pair
        publish(pair_path(root, pair, part),
                json.dumps({"cell": pair.cell.name, "pair": pair.name, "part": part, "seed": seed,
                            "samples": samples, "points": rows}, indent=1))
    return [len(job.points) for job in jobs]


def summarise(pair, rows, train, test):
    """Largest late excess and most negative early excess of a pair, each with its reference delay."""
    arc = pair.arc

    def delay_of(row, pin):
        return row["first_delay"] if pin == arc.first else row["second_delay"]

    late = max(rows, key=lambda row: row["late_excess"])
    early = min(rows, key=lambda row: row["early_excess"])
    return {"cell": pair.cell.short, "pair": pair.name, "kind": "/".join(sorted({a.kind for a in pair.arcs})),
            "opposite_edges": arc.opposite_edges, "side_states": len(pair.arcs), "train": train, "test": test,
            "late_excess": late["late_excess"], "late_reference": delay_of(late, late["late"]),
            "early_excess": early["early_excess"], "early_reference": delay_of(early, early["early"])}


def summary_lines(summary):
    lines = [f"{'cell':9} {'pair':22} {'kind':7} {'states':>6} {'train':>5} {'test':>5} "
             f"{'late excess (ps, share)':>24} {'early excess (ps, share)':>25}"]
    for entry in summary:
        def figure(excess, reference):
            share = f"{excess / reference:+.2f}" if reference > 0 else "n/a"
            return f"{excess * 1e12:+9.1f} {share:>6}"

        note = " beyond the statement of work" if entry["opposite_edges"] else ""
        lines.append(f"{entry['cell']:9} {entry['pair']:22} {entry['kind']:7} {entry['side_states']:6d} "
                     f"{entry['train']:5d} {entry['test']:5d} "
                     f"{figure(entry['late_excess'], entry['late_reference']):>24} "
                     f"{figure(entry['early_excess'], entry['early_reference']):>25}{note}")
    return lines
