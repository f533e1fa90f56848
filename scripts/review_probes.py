import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue
from jetty_effort.netlists import extracted, instance
from jetty_effort.nldm import grid
from jetty_effort.spice import DeckError, render
from jetty_effort.spice.render import max_step

TEMPERATURE = 27.0
START = 100e-12
SETTLE = 1e-9
SETTLE_PER_FARAD = 1e4
SETTLED_SHARE = 0.02
TAIL = 20e-12
POINTS_PER_DECK = 12
TIE = 1e-9
ARRIVAL_SKEWS = (-2, -1, -0.5, -0.25, -0.1, 0, 0.1, 0.25, 0.5, 1, 2)
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
PS = 1e-12
NS = 1e-9
FF = 1e-15


def bound(value):
    return max(BOUND_SHARE * abs(value), BOUND_FLOOR)


@dataclass
class Transient:
    cell: object
    initial: dict
    final: dict
    slew: float
    load: float
    starts: dict = field(default_factory=dict)
    output_time: float = None
    transition: float = None

    @property
    def out(self):
        before, after = self.cell.function(self.initial), self.cell.function(self.final)
        if before == after:
            raise ValueError(f"{self.cell.short}: {self.initial} to {self.final} does not switch the output")
        return "rise" if after else "fall"

    def moving(self):
        return [pin for pin in self.cell.inputs if self.initial[pin] != self.final[pin]]


def crossing_share(bench, edge):
    """Share of the ramp at which an input edge crosses the delay threshold."""
    share = bench.thresholds.input_mid / bench.kit.vdd
    return share if edge == "rise" else 1.0 - share


def crossing(bench, transient, pin):
    ramp = bench.thresholds.full_ramp(transient.slew)
    edge = "rise" if transient.final[pin] else "fall"
    return transient.starts.get(pin, START) + ramp * crossing_share(bench, edge)


def single_delay(bench, transient):
    """Output 50 % time less the crossing of the one input that moves."""
    (pin,) = transient.moving()
    return transient.output_time - crossing(bench, transient, pin)


def deck_point(bench, transient, finer=1):
    vdd = bench.kit.vdd
    thresholds = bench.thresholds
    ramp = thresholds.full_ramp(transient.slew)
    params = {"ramp": ramp, "cload": transient.load}
    for pin in transient.cell.inputs:
        name = pin.lower()
        params[f"initial_{name}"] = vdd * transient.initial[pin]
        params[f"final_{name}"] = vdd * transient.final[pin]
        params[f"start_{name}"] = transient.starts.get(pin, START)
    last = max([transient.starts.get(pin, START) for pin in transient.moving()])

    # 10 ns of settling per pF of load; the settled-output check in simulate catches a window that is too short
    end = last + ramp + SETTLE + SETTLE_PER_FARAD * transient.load
    out = transient.out
    slew_from, slew_to = thresholds.slew_points(out)
    step = max_step(ramp) / finer
    return {"params": params, "temp": TEMPERATURE, "step": step, "end": end, "stop": end + TAIL, "out": out,
            "output_mid": thresholds.output_mid(out), "slew_from": slew_from, "slew_to": slew_to}


def simulate(bench, transients, label, finer=1):
    """Output 50 % time and transition of every transient, in decks of one cell each."""
    by_cell = {}
    for index, transient in enumerate(transients):
        by_cell.setdefault(transient.cell.short, []).append(index)
    decks, owners = [], []
    for short, indices in by_cell.items():
        cell = transients[indices[0]].cell
        netlist = extracted(cell.name, bench.netlists)
        nets = {pin: f"in_{pin.lower()}" for pin in cell.inputs}
        nets[cell.output] = "y"
        for first in range(0, len(indices), POINTS_PER_DECK):
            chunk = indices[first:first + POINTS_PER_DECK]
            points = [deck_point(bench, transients[index], finer) for index in chunk]
            decks.append(render("review_probes.sp.j2", f"review_{label}_{short}_{first // POINTS_PER_DECK}",
                                points, ["output_time", "transition", "final"], models=bench.models,
                                netlist=str(netlist), vdd=bench.kit.vdd, inputs=cell.inputs, cell=cell.name,
                                instance=instance(netlist, cell.name, nets)))
            owners.append(chunk)
    results = bench.run(decks, f"review {label}")
    for deck, chunk, result in zip(decks, owners, results):
        for position, (index, values) in enumerate(zip(chunk, result)):
            transient = transients[index]
            expected = 1.0 if transient.out == "rise" else 0.0
            if abs(values["final"] / bench.kit.vdd - expected) > SETTLED_SHARE:
                raise DeckError(f"{deck.name}: point {position}: output did not settle "
                                f"({values['final'] / bench.kit.vdd:.3f} of the supply at the window's end)")
            transient.output_time = values["output_time"]
            transient.transition = values["transition"]


@dataclass(frozen=True)
class Arc:
    cell: object
    edges: tuple
    side: tuple

    @property
    def pins(self):
        return [pin for pin, _ in self.edges]

    def state(self, switched=()):
        levels = dict(self.side)
        for pin, edge in self.edges:
            before = 0 if edge == "rise" else 1
            levels[pin] = 1 - before if pin in switched else before
        return levels

    @property
    def kind(self):
        first, second = self.pins
        outputs = [self.cell.function(self.state(switched))
                   for switched in ((), (first,), (second,), (first, second))]
        none, one, other, both = outputs
        if one == other == both != none:
            return "either"
        if one == other == none != both:
            return "both"
        raise ValueError(f"{self.cell.short} {self.edges} in {self.side} is not a multiple-input switching arc")

    def single(self, pin, slew, load):
        """pin alone, the other input held at its initial value for 'either' and its final value for 'both'."""
        other = [name for name in self.pins if name != pin]
        held = () if self.kind == "either" else tuple(other)
        return Transient(self.cell, self.state(held), self.state(held + (pin,)), slew, load)

    def pair(self, bench, slew, load, separation):
        """Both inputs, the second crossing separation seconds after the first."""
        ramp = bench.thresholds.full_ramp(slew)
        (first, first_edge), (second, second_edge) = self.edges
        offset = separation + ramp * (crossing_share(bench, first_edge) - crossing_share(bench, second_edge))
        starts = {first: START + max(0.0, -offset), second: START + max(0.0, offset)}
        return Transient(self.cell, self.state(), self.state(self.pins), slew, load, starts)


class Sweep:
    """One arc at one slew and load: both single-input runs, then the pair at each skew."""

    def __init__(self, arc, slew, load, arrival_skews=(), input_skews=()):
        self.arc, self.slew, self.load = arc, slew, load
        self.skews = [("arrival", skew) for skew in arrival_skews] + [("input", skew) for skew in input_skews]
        self.singles = [arc.single(pin, slew, load) for pin in arc.pins]
        self.pairs = []

    def single_delays(self, bench):
        return [single_delay(bench, transient) for transient in self.singles]

    def place(self, bench):
        delays = self.single_delays(bench)
        for placed, skew in self.skews:
            separation = skew * self.slew
            if placed == "arrival":
                separation += delays[0] - delays[1]
            self.pairs.append(self.arc.pair(bench, self.slew, self.load, separation))
        return self.pairs

    def rows(self, bench):
        """Each pair's skews, excesses and the entries of each pin's group: late where it arrives last."""
        delays = self.single_delays(bench)
        rows = []
        for (placed, _), pair in zip(self.skews, self.pairs):
            crossings = [crossing(bench, pair, pin) for pin in self.arc.pins]
            arrivals = [time + delay for time, delay in zip(crossings, delays)]
            a = (arrivals[1] - arrivals[0]) / self.slew
            late = pair.output_time - max(arrivals)
            early = pair.output_time - min(arrivals)
            last = [a <= TIE, a >= -TIE]
            rows.append({
                "placed": placed,
                "a": 0.0 if abs(a) <= TIE else a,
                "sigma": (crossings[1] - crossings[0]) / self.slew,
                "late_excess": late,
                "early_excess": early,
                "late_entries": [delay + late if is_last else None for delay, is_last in zip(delays, last)],
                "early_entries": [delay + early if not is_last or abs(a) <= TIE else None
                                  for delay, is_last in zip(delays, last)],
                "transition": pair.transition,
            })
        return rows


def arc(catalogue, cell, edges, side):
    return Arc(catalogue[cell], tuple(edges.items()), tuple(side.items()))


def ps(value):
    return f"{value / PS:.1f}"


def print_table(header, rows):
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


class OppositeEdges:
    title = "1. mux2i_1 S with A0 on opposite edges, A1 = 0, 0.1 ns, 10 fF"

    def __init__(self, catalogue):
        self.both = Sweep(arc(catalogue, "mux2i_1", {"A0": "rise", "S": "fall"}, {"A1": 0}),
                          0.1 * NS, 10 * FF, arrival_skews=ARRIVAL_SKEWS, input_skews=(0.0,))
        self.either = Sweep(arc(catalogue, "mux2i_1", {"A0": "fall", "S": "rise"}, {"A1": 0}),
                            0.1 * NS, 10 * FF, arrival_skews=ARRIVAL_SKEWS)
        self.sweeps = [self.both, self.either]
        self.singles = []

    def report(self, bench):
        held = []
        for name, sweep, side, pick in (("A0 rise, S fall", self.both, "late", max),
                                        ("A0 fall, S rise", self.either, "early", min)):
            delays = sweep.single_delays(bench)
            rows = sweep.rows(bench)
            print(f"{name} ({sweep.arc.kind}): single-input delay A0 {ps(delays[0])} ps, S {ps(delays[1])} ps")
            print_table(["a", "sigma", "late excess (ps)", "early excess (ps)", "transition (ps)"],
                        [[f"{row['a']:+.2f}", f"{row['sigma']:+.2f}", ps(row["late_excess"]),
                          ps(row["early_excess"]), ps(row["transition"])] for row in rows])
            extreme = pick(rows, key=lambda row: row[f"{side}_excess"])
            excess = extreme[f"{side}_excess"]
            entries = {pin: entry for pin, entry in zip(sweep.arc.pins, extreme[f"{side}_entries"])
                       if entry is not None}
            delay = max(entries.values())
            print(f"{name}: {side} excess {ps(excess)} ps at a = {extreme['a']:+.2f}, {side} entries "
                  + ", ".join(f"{pin} {ps(entry)} ps" for pin, entry in entries.items())
                  + f", bound on the larger {ps(bound(delay))} ps")
            print()
            held.append(abs(excess) > bound(delay))
        return all(held)


class SkewOfTheWorst:
    title = "2. late delay against skew, 0.1 ns, 10 fF"

    def __init__(self, catalogue, opposite):
        self.named = [
            ("a22oi_4 A1, A2 rise, B1 B2 = 00",
             Sweep(arc(catalogue, "a22oi_4", {"A1": "rise", "A2": "rise"}, {"B1": 0, "B2": 0}),
                   0.1 * NS, 10 * FF, arrival_skews=ARRIVAL_SKEWS, input_skews=(0.0,))),
            ("nand2_8 A, B rise",
             Sweep(arc(catalogue, "nand2_8", {"A": "rise", "B": "rise"}, {}),
                   0.1 * NS, 10 * FF, arrival_skews=ARRIVAL_SKEWS, input_skews=(0.0,))),
            ("mux2i_1 A0 rise, S fall, A1 = 0", opposite.both),
        ]
        self.sweeps = [sweep for _, sweep in self.named[:2]]
        self.singles = []

    def report(self, bench):
        held = []
        for name, sweep in self.named:
            rows = sweep.rows(bench)
            pins = sweep.arc.pins

            def entry(row, index):
                value = row["late_entries"][index]
                return "-" if value is None else ps(value)

            print(name)
            print_table(["placed by", "a", "sigma", "late excess (ps)"] + [f"late {pin} (ps)" for pin in pins],
                        [[row["placed"], f"{row['a']:+.2f}", f"{row['sigma']:+.2f}", ps(row["late_excess"])]
                         + [entry(row, index) for index in range(2)] for row in rows])

            # the group whose late half holds sigma = 0 is the one that a check at sigma = 0 would judge
            together = next(row for row in rows if row["placed"] == "input")
            index = 1 if together["a"] > 0 else 0
            half = [row for row in rows if row["late_entries"][index] is not None]
            worst = max(half, key=lambda row: row["late_entries"][index])
            least = min(half, key=lambda row: row["late_entries"][index])
            greatest = worst["late_entries"][index]
            miss = greatest - together["late_entries"][index]
            print(f"{name}: {pins[index]} late, greatest {ps(greatest)} ps at a = {worst['a']:+.2f} "
                  f"(sigma = {worst['sigma']:+.2f}), least {ps(least['late_entries'][index])} ps, "
                  f"{ps(together['late_entries'][index])} ps at sigma = 0, which is {ps(miss)} ps short; "
                  f"bound {ps(bound(greatest))} ps")
            print()
            held.append(miss > bound(greatest))
        return any(held)


class RatioNearZeroDelay:
    title = "3. nand2_8 A and B rising together at 1.5 ns, ratio and difference on A's own delay"

    loads = [value * FF for value in np.arange(0.5, 8.01, 0.25)]

    def __init__(self, catalogue, bench):
        self.capacitance = bench.kit.header().capacitance
        self.grid_loads = grid(bench.kit, catalogue["nand2_8"])[1]
        nand = arc(catalogue, "nand2_8", {"A": "rise", "B": "rise"}, {})
        self.sweeps = [Sweep(nand, 1.5 * NS, load, input_skews=(0.0,)) for load in self.loads]
        self.singles = []

    def report(self, bench):
        single, mis, rows = [], [], []
        for load, sweep in zip(self.loads, self.sweeps):
            delays = sweep.single_delays(bench)
            pair = sweep.pairs[0]
            single.append(delays[0])
            mis.append(pair.output_time - crossing(bench, pair, "A"))
            ratio = f"{mis[-1] / single[-1]:.2f}" if single[-1] > 0 else "-"
            rows.append([f"{load / FF:.2f}", ps(delays[0]), ps(delays[1]), ps(mis[-1]), ratio,
                         ps(mis[-1] - single[-1])])
        print_table(["load (fF)", "d A (ps)", "d B (ps)", "d MIS (ps)", "ratio", "difference (ps)"], rows)
        single, mis, loads = np.array(single), np.array(mis), np.array(self.loads)

        crossings = {}
        for level in (0.0, 10 * PS):
            index = int(np.argmax(single >= level))
            if index == 0 or single[index - 1] >= level:
                raise DeckError(f"A's delay does not cross {level / PS:g} ps inside the load sweep")
            share = (level - single[index - 1]) / (single[index] - single[index - 1])
            crossings[level] = (loads[index - 1] + share * (loads[index] - loads[index - 1]), index)

        # straight lines through the four loads around the 10 ps crossing
        load_at_ten, index = crossings[10 * PS]
        window = slice(max(index - 2, 0), index + 2)
        single_slope, single_offset = np.polyfit(loads[window], single[window], 1)
        mis_slope, mis_offset = np.polyfit(loads[window], mis[window], 1)
        d_sis = single_slope * load_at_ten + single_offset
        d_mis = mis_slope * load_at_ten + mis_offset
        ratio_slope = (mis_slope * d_sis - d_mis * single_slope) / d_sis ** 2
        difference_slope = mis_slope - single_slope
        allowed = bound(d_mis) / d_sis

        grid_loads = [value * self.capacitance for value in self.grid_loads]
        above = min(value for value in grid_loads if value > load_at_ten)
        below = max(value for value in grid_loads if value < load_at_ten)
        spacing = above - below
        print(f"d A crosses 0 at {crossings[0.0][0] / FF:.2f} fF and 10 ps at {load_at_ten / FF:.2f} fF, "
              f"between the grid loads {below / FF:.2f} and {above / FF:.2f} fF")
        print(f"at 10 ps: d MIS {ps(d_mis)} ps, ratio {d_mis / d_sis:.2f}, ratio slope {ratio_slope * FF:.2f} "
              f"per fF ({ratio_slope / single_slope * PS:.2f} per ps of d A), difference {ps(d_mis - d_sis)} ps, "
              f"difference slope {difference_slope * FF / PS:.2f} ps per fF")
        print(f"bound {ps(bound(d_mis))} ps: the ratio may be off by {allowed:.2f}, which it moves in "
              f"{allowed / abs(ratio_slope) / FF:.3f} fF; the difference moves by the bound in "
              f"{bound(d_mis) / abs(difference_slope) / FF:.1f} fF")
        print()

        # the case holds when one grid interval moves the ratio past its allowance but not the difference
        return abs(ratio_slope) * spacing > allowed and abs(difference_slope) * spacing < bound(d_mis)


class TransitionTogether:
    title = "4. a22oi_4 A1 and A2 falling together, B1 B2 = 00"

    def __init__(self, catalogue, bench):
        kit_grid = bench.kit.grid(catalogue["a22oi_4"].name)
        header = bench.kit.header()
        corners = [(kit_grid.index_1[i], kit_grid.index_2[j]) for i in (0, -1) for j in (0, -1)]
        corners.append((kit_grid.index_1[3], kit_grid.index_2[3]))
        pair = arc(catalogue, "a22oi_4", {"A1": "fall", "A2": "fall"}, {"B1": 0, "B2": 0})
        self.sweeps = [Sweep(pair, slew * header.time, load * header.capacitance, input_skews=(0.0,))
                       for slew, load in corners]
        self.singles = []

    def report(self, bench):
        held, rows = [], []
        for sweep in self.sweeps:
            delays = sweep.single_delays(bench)
            pair = sweep.pairs[0]
            single_transition = min(transient.transition for transient in sweep.singles)
            d_mis = pair.output_time - crossing(bench, pair, "A1")
            rows.append([f"{sweep.slew / NS:.4g}", f"{sweep.load / FF:.4g}", ps(delays[0]), ps(delays[1]),
                         ps(d_mis), ps(sweep.singles[0].transition), ps(sweep.singles[1].transition),
                         ps(pair.transition), f"{100 * (1 - d_mis / min(delays)):.1f}",
                         f"{100 * (1 - pair.transition / single_transition):.1f}"])
            held.append(single_transition - pair.transition > bound(single_transition))
        print_table(["slew (ns)", "load (fF)", "d A1 (ps)", "d A2 (ps)", "d MIS (ps)", "t A1 (ps)", "t A2 (ps)",
                     "t MIS (ps)", "delay cut (%)", "transition cut (%)"], rows)
        return any(held)


class EveryStateEarly:
    title = "5. a22oi_4 A2 = 1, A1 rising, 0.1 ns, 10 fF"

    def __init__(self, catalogue):
        self.with_b1 = Sweep(arc(catalogue, "a22oi_4", {"A1": "rise", "B1": "rise"}, {"A2": 1, "B2": 1}),
                             0.1 * NS, 10 * FF, input_skews=(0.0,))
        self.with_b2 = Sweep(arc(catalogue, "a22oi_4", {"A1": "rise", "B2": "rise"}, {"A2": 1, "B1": 1}),
                             0.1 * NS, 10 * FF, input_skews=(0.0,))
        self.sweeps = [self.with_b1, self.with_b2]
        self.alone = Transient(catalogue["a22oi_4"], {"A1": 0, "A2": 1, "B1": 0, "B2": 0},
                               {"A1": 1, "A2": 1, "B1": 0, "B2": 0}, 0.1 * NS, 10 * FF)
        self.singles = [self.alone]

    def report(self, bench):
        static = {"00": single_delay(bench, self.alone), "01": self.with_b1.single_delays(bench)[0],
                  "10": self.with_b2.single_delays(bench)[0]}
        together = {}
        for state, partner, sweep in (("01", "B1", self.with_b1), ("10", "B2", self.with_b2)):
            pair = sweep.pairs[0]
            together[state] = pair.output_time - crossing(bench, pair, "A1")
            print(f"state {state}: {partner} alone {ps(sweep.single_delays(bench)[1])} ps")
        print()
        print_table(["B1 B2", "A1 alone (ps)", "A1 with its partner (ps)"],
                    [[state, ps(delay), ps(together[state]) if state in together else "-"]
                     for state, delay in static.items()])
        fastest = min(static, key=static.get)
        old = min(static[fastest], together.get(fastest, static[fastest]))
        least = min(list(static.values()) + list(together.values()))
        print(f"fastest static state {fastest}, which with its own arcs gives {ps(old)} ps; "
              f"least over every state {ps(least)} ps; bound {ps(bound(least))} ps")
        print()
        return old - least > bound(least)


def main():
    parser = argparse.ArgumentParser(description="short ngspice probes of the cases of the second review")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", default="build/review")
    parser.add_argument("--finer", type=int, default=1, help="divide the maximum time step by this factor")
    arguments = parser.parse_args()
    bench = Bench.open(jobs=arguments.jobs, build=arguments.build)
    catalogue = load_catalogue()
    opposite = OppositeEdges(catalogue)
    cases = [opposite, SkewOfTheWorst(catalogue, opposite), RatioNearZeroDelay(catalogue, bench),
             TransitionTogether(catalogue, bench), EveryStateEarly(catalogue)]
    sweeps = [sweep for case in cases for sweep in case.sweeps]

    # single-input runs first, because the pairs are placed from their delays
    singles = [transient for sweep in sweeps for transient in sweep.singles]
    simulate(bench, singles + [transient for case in cases for transient in case.singles], "single",
             arguments.finer)
    simulate(bench, [pair for sweep in sweeps for pair in sweep.place(bench)], "pair", arguments.finer)

    verdicts = []
    for case in cases:
        print(f"## {case.title}")
        print()
        verdicts.append(case.report(bench))
    for case, held in zip(cases, verdicts):
        print(f"case {case.title.split('.')[0]}: {'holds' if held else 'does not hold'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
