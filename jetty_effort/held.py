from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from .bounds import DELAYS, single_input_state
from .cells import PREFIX
from .fit import PICO, bound
from .order import OrderError, indexed_tables

MEASURED_CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mis_measured.toml"


def bound_ps(value):
    """The held-out bound of the MIS models, the larger of 5 % and 2 ps, of a value in ps."""
    return float(bound(value / PICO)) * PICO


def interpolate(index_1, index_2, values, slew, load):
    """Liberty's bilinear lookup of a table at one slew and load, extending the end intervals beyond the grid."""
    def interval(index, value):
        if len(index) < 2:
            raise OrderError(f"an index of {len(index)} values cannot be interpolated")
        low = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])

    row, across = interval(index_1, slew)
    column, down = interval(index_2, load)
    top = values[row][column] + down * (values[row][column + 1] - values[row][column])
    bottom = values[row + 1][column] + down * (values[row + 1][column + 1] - values[row + 1][column])
    return top + across * (bottom - top)


@dataclass
class Holding:
    """One rule of one measured case against one written entry, in ps."""
    case: str
    rule: str
    written: float
    simulated: float
    limit: float
    passed: bool

    def line(self):
        return (f"{self.case}: {self.rule}, written {self.written:.2f} ps against {self.simulated:.2f} ps, "
                f"limit {self.limit:.2f} ps, {'pass' if self.passed else 'MISS'}")


def _from_crossing(case, pin):
    """The simulated output time after pin's own 50 % crossing, in ps."""
    return case.mis_delay_ps - (case.skew_ps if pin == case.arc.second else 0.0)


def hold_cases(cases, paths, header):
    """The measured MIS cases held to the written base, early and late libraries at the cases' slew and load.

    A 'both' case's late entry of L must reach the simulated output time from L's crossing, less the bound, and an
    'either' case's early entry of E must reach down to the output time from E's crossing, plus the bound, each in
    the pin's default group, or where it has none in the group of its state in the case's arc. An 'either' case whose
    output comes after E's arrival must not raise E's late entry above its base entry by more than its simulated late
    excess, if positive, and the bound, both in the group of E's state in the case's arc, or where it has none in the
    default group."""
    tables = {kind: indexed_tables(path) for kind, path in paths.items()}
    picosecond = header.time / 1e-12
    found = []
    for case in cases:
        cell = PREFIX + case.cell.short
        name = f"{case.cell.short} {case.arc.name} ({case.arc.label}) row {case.row}"
        table = DELAYS[case.arc.output_edge]
        load = case.load_ff * 1e-15 / header.capacitance

        def entry(kind, pin, own=False):
            # a pin whose sense differs between side states has no default group, only its state's own
            state = case.cell.side_state(pin, single_input_state(case.cell, case.arc, pin))
            for when in ((state.when, "") if own else ("", state.when)):
                key = (cell, case.cell.output, pin, when, table)
                if key in tables[kind]:
                    return interpolate(*tables[kind][key], case.slew_ns * 1e-9 / header.time, load) * picosecond
            raise OrderError(f"{paths[kind]} has no {table} group of {cell} {pin}, neither the default one nor "
                             f"that of {state.label}")

        # a late analysis times the output from L's arrival, an early one from E's
        if case.arc.kind == "both":
            simulated = _from_crossing(case, case.late)
            written = entry("late", case.late)
            limit = simulated - bound_ps(simulated)
            found.append(Holding(name, f"late {case.late} reaches the output time from {case.late}", written,
                                 simulated, limit, written >= limit))
        else:
            simulated = _from_crossing(case, case.early)
            written = entry("early", case.early)
            limit = simulated + bound_ps(simulated)
            found.append(Holding(name, f"early {case.early} reaches down to the output time from {case.early}",
                                 written, simulated, limit, written <= limit))
        if case.arc.kind == "either" and case.early_excess_ps > 0:
            # the default group's late entry also holds the other side states' own late excess
            base_entry = entry("base", case.early, own=True)
            written = entry("late", case.early, own=True)
            limit = base_entry + max(case.late_excess_ps, 0.0) + bound_ps(base_entry)
            found.append(Holding(name, f"late {case.early} is not raised by the stall after its arrival", written,
                                 base_entry, limit, written <= limit))
    return found
