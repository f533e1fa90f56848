import math
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .bench import InputError, temperature_tag
from .bounds import DELAYS, TRANSITIONS, extreme_skews, single_input_state
from .cells import PREFIX
from .fit import PICO, bound
from .measurements import Shape
from .mis import ROLES, Job, load_range, pairs_of, run_jobs
from .nldm import nldm_deck
from .order import indexed_tables

SKEWS = (0.0, 0.1, -0.1, 0.25, -0.25, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0)
WIDTH = 0.005
SEARCH_LIMIT = 96
# two runs of the bench closer than this are taken as equal, as in the fit's causal region
RESOLUTION = 0.1e-12
POINTS = {"centre": None, "fast-light": (0, 0), "fast-heavy": (0, -1), "slow-light": (-1, 0), "slow-heavy": (-1, -1)}
KINDS = ("early", "late")
FOLDER = "factors"
CHECK_AGAIN = "remove it and run `jetty-effort factors` again"


class FactorsError(Exception):
    pass


@dataclass
class Candidate:
    """One simulated delay or transition, in seconds, and the run that gave it."""
    value: float
    source: str


@dataclass
class Entry:
    """One early or late entry of one group at one grid point against its simulated extreme, in seconds."""
    cell: str
    pin: str
    when: str
    kind: str
    table: str
    point: str
    slew: float
    load: float
    written: float
    simulated: float
    source: str
    share: float
    stopped: list = field(default_factory=list)

    @property
    def passed(self):
        return self.share <= 1.0 and not self.stopped

    def line(self):
        group = f"{self.cell} {self.pin}{f' when {self.when}' if self.when else ''}"
        stopped = (f"; not passed, because the search of {', '.join(self.stopped)} stopped at its limit of "
                   f"{SEARCH_LIMIT} runs" if self.stopped else "")
        return (f"{group} {self.kind} {self.table} at {self.point} ({self.slew * 1e9:.4g} ns, "
                f"{self.load * 1e15:.4g} fF): written {self.written * PICO:.2f} ps, simulated "
                f"{self.simulated * PICO:.2f} ps ({self.source}), {self.share:.2f} of the bound{stopped}")


@dataclass
class Group:
    """A timing group of the early and late libraries: pin to the output, in the side states its when takes."""
    cell: object
    pin: str
    when: str
    states: list
    index_1: list
    index_2: list
    tables: dict  # {kind: {table: values}}


def parse_points(text):
    """Grid points named by --points: a comma list of centre and the four corners, or all."""
    if text == "all":
        return list(POINTS)
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in POINTS]
    if unknown or not names:
        raise InputError(f"--points {text!r} names {unknown[0] if unknown else 'nothing'}; give all or a comma "
                         f"list of {', '.join(POINTS)}")
    if len(set(names)) != len(names):
        raise InputError(f"--points {text!r} names a point twice")
    return names


def grid_indices(name, rows, columns):
    """The slew and load index of a named grid point; the centre rounds down on an even count."""
    at = POINTS[name]
    if at is None:
        return (rows - 1) // 2, (columns - 1) // 2
    return at[0] % rows, at[1] % columns


def extreme(kind, candidates):
    """The greatest candidate for a late entry, the least for an early one; the first listed wins a tie."""
    if not candidates:
        raise FactorsError(f"no simulated value to hold a {kind} entry to")
    if kind == "late":
        return max(candidates, key=lambda candidate: candidate.value)
    if kind == "early":
        return min(candidates, key=lambda candidate: candidate.value)
    raise FactorsError(f"{kind!r} is neither early nor late")


def share_of_bound(written, simulated):
    """The distance of a written entry from its simulated extreme, as a share of the larger of 5 % and 2 ps."""
    return float(abs(written - simulated) / bound(simulated))


def groups_of(paths, catalogue):
    """Every timing group of the early and late libraries, with the side states that its when takes."""
    found = {}
    tables = {kind: indexed_tables(paths[kind]) for kind in KINDS}
    if set(tables["early"]) != set(tables["late"]):
        key = sorted(set(tables["early"]) ^ set(tables["late"]))[0]
        raise FactorsError(f"{key[0]} {key[2]} to {key[1]} {key[4]} is in only one of {paths['early']} and "
                           f"{paths['late']}")
    for (name, output, pin, when, table), (index_1, index_2, _) in sorted(tables["early"].items()):
        short = name[len(PREFIX):]
        if short not in catalogue:
            raise FactorsError(f"{paths['early']} holds {name}, which the catalogue lacks")
        cell = catalogue[short]
        states = [state for state in cell.side_states(pin) if not when or state.when == when]
        if not states:
            raise FactorsError(f"{paths['early']}: {name} {pin} when {when} is no side state of {pin}")
        key = (name, pin, when)
        group = found.setdefault(key, Group(cell, pin, when, states, index_1, index_2,
                                            {kind: {} for kind in KINDS}))
        if (group.index_1, group.index_2) != (index_1, index_2):
            raise FactorsError(f"{paths['early']}: the tables of {name} {pin} when {when} differ in their indices")
        for kind in KINDS:
            group.tables[kind][table] = tables[kind][name, output, pin, when, table][2]
    if not found:
        raise FactorsError(f"{paths['early']} holds no timing group to check")
    return list(found.values())


def plan(groups, names):
    """The named grid points of each cell, as (name, slew, load) in the library's units."""
    points = {}
    for group in groups:
        rows, columns = len(group.index_1), len(group.index_2)
        for name in names:
            i, j = grid_indices(name, rows, columns)
            at = (name, group.index_1[i], group.index_2[j])
            if at not in points.setdefault(group.cell.short, []):
                points[group.cell.short].append(at)
    return points


def single_input_runs(bench, groups, points, temperature, tag):
    """Delay and transition of each pin state at each point, {(cell, pin, state, slew, load): {edge: (d, t)}}."""
    decks, keys = [], []
    seen = set()
    for group in groups:
        slews = sorted({slew for _, slew, _ in points[group.cell.short]})
        loads = sorted({load for _, _, load in points[group.cell.short]})
        for state in group.states:
            if (group.cell.short, group.pin, state.label) in seen:
                continue
            seen.add((group.cell.short, group.pin, state.label))
            name = f"factors_{group.cell.short}_{group.pin}_{len(decks):03d}_{tag}"
            decks.append(nldm_deck(bench, group.cell, state, temperature, slews, loads, name,
                                   load_max=group.index_2[-1]))
            keys.append((group.cell.short, group.pin, state.label, slews, loads))
    found = {}
    for (short, pin, label, slews, loads), results in zip(keys, bench.run(decks, f"factors {tag} single-input")):
        if len(results) != len(slews) * len(loads):
            raise FactorsError(f"{short} {pin} ({label}): {len(results)} results for {len(slews) * len(loads)} "
                               "points")
        for index, result in enumerate(results):
            slew, load = slews[index // len(loads)], loads[index % len(loads)]
            found[short, pin, label, slew, load] = {
                edge: (result[f"delay_{edge}"], result[f"slew_{edge}"]) for edge in ("rise", "fall")}
    return found


@dataclass
class Sweep:
    """The MIS rows of a check by (cell, pair, state, slew, load), the count of runs by what asked them, the
    bisection runs of each half, keyed by the same and its later pin, and the halves whose search stopped."""
    rows: dict
    runs: Counter
    added: Counter
    stopped: set


@dataclass
class Checked:
    """The entries of one temperature and the count of MIS runs by what asked them."""
    entries: list
    runs: Counter


def delay_from(row, arc, pin):
    """An MIS run's delay measured from the crossing of one input of its arc."""
    return row["mis_delay"] - (row["skew"] if pin == arc.second else 0.0)


def differ(first, second):
    """Whether two simulated values differ by more than the bound of either."""
    return share_of_bound(first, second) > 1.0 or share_of_bound(second, first) > 1.0


def turns(before, middle, after):
    """Whether the middle of three neighbours is the greatest or the least of them by more than RESOLUTION."""
    return middle > max(before, after) + RESOLUTION or middle < min(before, after) - RESOLUTION


def midpoints(skews, stepped, turning):
    """Midpoints of the intervals between sorted skews that the search splits next: those wider than WIDTH whose
    ends differ by more than the bound in a series of stepped, or that bracket an interior extreme of a series of
    turning."""
    chosen = set()
    for values in stepped:
        chosen.update(k for k in range(len(skews) - 1) if differ(values[k], values[k + 1]))
    for values in turning:
        for k in range(1, len(skews) - 1):
            if turns(*values[k - 1:k + 2]):
                chosen.update((k - 1, k))

    # two neighbours of the writer's grid count as WIDTH apart
    return [(skews[k] + skews[k + 1]) / 2 for k in sorted(chosen) if round(skews[k + 1] - skews[k], 9) > WIDTH]


def half_skews(rows, arc, later):
    """The skews that the search asks next in one half of one arc's runs at one grid point, the half whose later
    input is the first or the second.

    Differences are read on the transition and on the delay from the input that the output follows, L for 'both'
    and E for 'either'. The delay from the other input carries the arrival spread g x slew as well, which would be
    bisected down to WIDTH wherever the input is slow, so only its interior extremes count."""
    sign = 1.0 if later == "second" else -1.0
    runs = sorted((row for row in rows if sign * row["a"] >= 0.0), key=lambda row: row["a"])
    late_pin = getattr(arc, later)
    early_pin = arc.first if late_pin == arc.second else arc.second
    followed, other = (early_pin, late_pin) if arc.kind == "either" else (late_pin, early_pin)
    delays = {pin: [delay_from(row, arc, pin) for row in runs] for pin in (followed, other)}
    transitions = [row["mis_transition"] for row in runs]
    return midpoints([row["a"] for row in runs], [delays[followed], transitions],
                     [delays[followed], delays[other], transitions])


def simulate(bench, pairs, layers, temperature, stem):
    """Rows of the skews that each layer asks, {(cell, pair, state, slew, load): [a, ...]}, every pair in one batch,
    a pair's points in the order of the layers."""
    header = bench.kit.header()
    swept = {}
    for layer in layers:
        for (short, name, label, slew, load), skews in layer.items():
            points = swept.setdefault((short, name), [])
            for skew in skews:
                points.append({"origin": "factors", "index": len(points), "state": label, "a": skew,
                               "slew": slew * header.time, "load": load * header.capacitance,
                               "temperature": temperature, "grid": [slew, load]})
    jobs = [Job(pairs[key], points, f"factors_{key[0]}_{key[1]}_{stem}", load_range(bench.kit, pairs[key].cell)[1])
            for key, points in swept.items()]
    found = {}
    for job, rows in zip(jobs, run_jobs(bench, jobs, f"factors {stem} MIS") if jobs else []):
        for row in rows:
            slew, load = row["grid"]
            found.setdefault((job.pair.cell.short, job.pair.name, row["state"], slew, load), []).append(row)
    return found


def search(bench, pairs, points, temperature, tag, asked=None):
    """Every arc of each pair at its cell's points, at the fixed skews and at any skews asked, {(cell, pair, state,
    slew, load): [a, ...]}, and then at the midpoints that bisection asks, in rounds of one batch each.

    A half whose bisection would pass SEARCH_LIMIT runs stops, and the check fails its entries."""
    by_name = {(pair.cell.short, pair.name): pair for pair in pairs}
    fixed = {(pair.cell.short, pair.name, arc.label, slew, load): list(SKEWS)
             for pair in pairs for arc in pair.arcs for _, slew, load in points[pair.cell.short]}
    unknown = sorted(set(asked or {}) - set(fixed))
    if unknown:
        raise FactorsError(f"{unknown[0][0]} {unknown[0][1]} ({unknown[0][2]}) is asked at a point that is not swept")
    known = {round(skew, 9) for skew in SKEWS}
    extra = {key: [skew for skew in skews if round(skew, 9) not in known] for key, skews in (asked or {}).items()}
    sweep = Sweep({}, Counter(swept=sum(map(len, fixed.values())), writer=sum(map(len, extra.values()))),
                  Counter(), set())

    layers = [fixed, extra]
    number = 0
    while layers:
        stem = tag if number == 0 else f"{tag}_bisection_{number:02d}"
        for key, rows in simulate(bench, by_name, layers, temperature, stem).items():
            sweep.rows.setdefault(key, []).extend(rows)
        wanted = {}
        for key, rows in sweep.rows.items():
            arc = by_name[key[:2]].state(key[2])
            for later in ROLES:
                half = key + (getattr(arc, later),)
                skews = [] if half in sweep.stopped else half_skews(rows, arc, later)
                if not skews:
                    continue
                if sweep.added[half] + len(skews) > SEARCH_LIMIT:
                    sweep.stopped.add(half)
                    continue
                sweep.added[half] += len(skews)
                wanted.setdefault(key, []).extend(skews)
        sweep.runs["bisection"] += sum(map(len, wanted.values()))
        layers = [wanted] if wanted else []
        number += 1
    return sweep


def describe_half(half):
    short, name, label, slew, load, late_pin = half
    return f"{short} {name} ({label}) with {late_pin} later at {slew:g}, {load:g}"


def mis_runs(bench, pairs, points, temperature, tag):
    """The sweep and its bisection without the writer's extremes, {(cell, pair, state, slew, load): rows}; a
    search that stops at its limit fails."""
    sweep = search(bench, pairs, points, temperature, tag)
    if sweep.stopped:
        raise FactorsError(f"the search of {describe_half(min(sweep.stopped))} stopped at its limit of "
                           f"{SEARCH_LIMIT} runs")
    return sweep.rows


def grid_index(values, value, cell, axis):
    """The index of a library's grid value in a measurement's own; Liberty keeps seven significant digits."""
    for index, each in enumerate(values):
        if math.isclose(each, value, rel_tol=1e-6):
            return index
    raise FactorsError(f"{cell}: the library's {axis} {value:g} is not among the measurement's, so the writer's "
                       "extremes there are unknown")


def writer_runs(out, catalogue, measured, points, temperature, header):
    """The skews of the writer's own extremes and their neighbours at each cell's points, {(cell, pair, state,
    slew, load): [a, ...]}, with a = g in a half whose later input is the second and a = -g in the other."""
    asked = {}
    for short, named in points.items():
        cell = catalogue[short]
        by_name = {pair.name: pair for pair in pairs_of(cell)}
        if not by_name:
            continue
        if short not in measured:
            raise FactorsError(f"{short} has no measurement at {temperature:g} °C, so the writer's extremes are "
                               "unknown")
        data = measured[short]
        at = {(grid_index(data["index_1"], slew, short, "slew"), grid_index(data["index_2"], load, short, "load")):
              (slew, load) for _, slew, load in named}
        for (name, label, late_pin, point), kinds in extreme_skews(out, cell, data, temperature, header,
                                                                    list(at)).items():
            arc = by_name[name].state(label)
            sign = 1.0 if late_pin == arc.second else -1.0
            skews = asked.setdefault((short, name, label, *at[point]), set())
            skews.update(sign * skew + 0.0 for skew in kinds["late"] + kinds["early"])
    return {key: sorted(skews) for key, skews in asked.items()}


def candidates_of(group, edge, slew, load, single, mis, stopped=()):
    """The simulated delays and transitions that hold the group's entries at one point, by kind, with the halves
    feeding each kind whose search stopped at its limit."""
    found = {kind: {"delay": [], "transition": [], "stopped": []} for kind in KINDS}
    labels = {state.label for state in group.states}
    short, pin = group.cell.short, group.pin
    for state in group.states:
        if (short, pin, state.label, slew, load) not in single:
            raise FactorsError(f"{short} {pin} ({state.label}) has no single-input run at {slew:g}, {load:g}")
        delay, transition = single[short, pin, state.label, slew, load][edge]
        for kind in KINDS:
            found[kind]["delay"].append(Candidate(delay, f"single-input {state.label}"))
            found[kind]["transition"].append(Candidate(transition, f"single-input {state.label}"))
    for pair in pairs_of(group.cell):
        if pin not in (pair.arc.first, pair.arc.second):
            continue
        other = pair.arc.second if pin == pair.arc.first else pair.arc.first
        for arc in pair.arcs:
            if arc.output_edge != edge or single_input_state(group.cell, arc, pin) not in labels:
                continue
            key = (short, pair.name, arc.label, slew, load)
            if key not in mis:
                raise FactorsError(f"{short} {pair.name} ({arc.label}) has no MIS run at {slew:g}, {load:g}")
            for kind, late_pin in (("late", pin), ("early", other)):
                if key + (late_pin,) in stopped:
                    found[kind]["stopped"].append(describe_half(key + (late_pin,)))
            for row in mis[key]:
                delay = delay_from(row, arc, pin)
                source = f"{pair.name} ({arc.label}) a = {row['a']:+g}"
                for kind in KINDS:
                    # a = 0 puts both inputs' arrivals together, so it counts for either order
                    if row[kind] != pin and row["a"] != 0.0:
                        continue
                    found[kind]["delay"].append(Candidate(delay, source))
                    if kind == "late" and arc.kind == "either" and delay <= 0.0:
                        continue
                    found[kind]["transition"].append(Candidate(row["mis_transition"], source))
    return found


def check_temperature(bench, catalogue, paths, temperature, names, out, measured):
    """Every early and late entry of one temperature's libraries at the named grid points against its sweep, its
    bisection and the runs at the writer's extremes. out is the fit's folder and measured each cell's measurement
    at that temperature, which the writer read."""
    header = bench.kit.header()
    tag = temperature_tag(temperature)
    groups = groups_of(paths, catalogue)
    points = plan(groups, names)
    pairs = [pair for short in points for pair in pairs_of(catalogue[short])]
    asked = writer_runs(out, catalogue, measured, points, temperature, header)
    single = single_input_runs(bench, groups, points, temperature, tag)
    sweep = search(bench, pairs, points, temperature, tag, asked)
    entries = []
    for group in groups:
        for edge, delay in DELAYS.items():
            if delay not in group.tables["early"]:
                continue
            for name in names:
                i, j = grid_indices(name, len(group.index_1), len(group.index_2))
                slew, load = group.index_1[i], group.index_2[j]
                found = candidates_of(group, edge, slew, load, single, sweep.rows, sweep.stopped)
                for kind in KINDS:
                    for figure, written_table in (("delay", delay), ("transition", TRANSITIONS[edge])):
                        if written_table not in group.tables[kind]:
                            raise FactorsError(f"{paths[kind]}: {group.cell.name} {group.pin} when {group.when} "
                                               f"has {delay} but no {written_table}")
                        written = group.tables[kind][written_table][i][j] * header.time
                        chosen = extreme(kind, found[kind][figure])
                        entries.append(Entry(group.cell.short, group.pin, group.when, kind, written_table, name,
                                             slew * header.time, load * header.capacitance, written, chosen.value,
                                             chosen.source, share_of_bound(written, chosen.value),
                                             found[kind]["stopped"]))
    return Checked(entries, sweep.runs)


def worst_by_group(entries):
    """The worst entry of each group and kind, in the order the groups come; an entry that is not passed comes
    before any that is."""
    found = {}
    for entry in entries:
        key = (entry.cell, entry.pin, entry.when, entry.kind)
        if key not in found or (not entry.passed, entry.share) > (not found[key].passed, found[key].share):
            found[key] = entry
    return list(found.values())


def missed_cells(entries):
    """Cells with an entry past the bound, each with its worst share."""
    found = {}
    for entry in entries:
        if not entry.passed:
            found[entry.cell] = max(found.get(entry.cell, 0.0), entry.share)
    return found


def report_path(build):
    return Path(build) / FOLDER / "report.json"


def read_report(path):
    """The written-factors report; a missing or garbled one fails with its name."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path} is missing; {CHECK_AGAIN}")
    shape = Shape(path, CHECK_AGAIN)
    report = shape.mapping(shape.read(), "", ("fit", "points", "temperatures"))
    for tag, entry in shape.mapping(report["temperatures"], "temperatures").items():
        shape.mapping(entry, f"temperatures.{tag}", ("missed", "entries"))
        for cell, value in shape.mapping(entry["missed"], f"temperatures.{tag}.missed").items():
            shape.number(value, f"temperatures.{tag}.missed.{cell}")
    return report


def report_of(fit_digest, names, results, earlier=None):
    """The report of every checked temperature: every entry, and the missed cells with those that an earlier
    report of the same fit left out, so that write keeps them out. An earlier report's other temperatures stay."""
    same = bool(earlier) and earlier["fit"] == fit_digest
    temperatures = {tag: entry for tag, entry in earlier["temperatures"].items() if tag not in results} if same else {}
    for tag, entries in results.items():
        missed = missed_cells(entries)
        if same:
            for cell, share in earlier["temperatures"].get(tag, {"missed": {}})["missed"].items():
                missed[cell] = max(missed.get(cell, 0.0), share)
        temperatures[tag] = {"missed": missed, "entries": [asdict(entry) for entry in entries]}
    return {"fit": fit_digest, "points": names, "bound": "max(5 %, 2 ps)", "temperatures": temperatures}


def left_out(build, fit_digest, temperature):
    """Cells that missed the written-factors check at a temperature, from the report of the same fit; None when
    there is no such report."""
    path = report_path(build)
    if not path.exists():
        return None
    report = read_report(path)
    if report["fit"] != fit_digest:
        return None
    entry = report["temperatures"].get(temperature_tag(temperature))
    return None if entry is None else dict(entry["missed"])



