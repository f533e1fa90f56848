import math

import numpy as np

from .bench import temperature_tag
from .netlists import Thresholds, extracted, instance, side_nets
from .spice import DeckError, render
from .spice.render import STEP_LIMITS, STEP_PER_EDGE, max_step

START = 50e-12
SETTLE_MIN = 1e-9
SETTLE_PER_LOAD = 8e-9
SETTLED_SHARE = 0.02
SUPPLY_SETTLED_FACTOR = 10.0
TAIL = 20e-12
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
LEVELS = tuple(tenth / 10 for tenth in range(1, 10))
CROSSINGS = tuple(f"cross{number}" for number in range(1, len(LEVELS) + 1))
EDGE_MEASURES = ("delay", "slew", "qin", "qsupply", "iend", "vend", "step") + CROSSINGS


def level_index(share):
    """The place of a share of the supply among the recorded crossings; a share that is not a tenth fails."""
    for index, level in enumerate(LEVELS):
        if math.isclose(share, level, abs_tol=1e-9):
            return index
    raise DeckError(f"{share:g} of the supply is not among the recorded crossings, which are every tenth")


def to_last(crossings, edge, header):
    """Time from the output's 50 % crossing to its last slew threshold crossing on an output edge, from recorded
    crossings whose last axis runs over LEVELS; the thresholds are the benches' own, as shares of the supply."""
    shares = Thresholds.from_header(header, 1.0)
    middle = level_index(shares.output_mid(edge))
    last = level_index(shares.slew_points(edge)[1])
    crossings = np.asarray(crossings, dtype=float)
    return crossings[..., last] - crossings[..., middle]


def refine(vector):
    """The kit's index vector with every geometric midpoint added."""
    refined = []
    for low, high in zip(vector, vector[1:]):
        refined += [low, math.sqrt(low * high)]
    return refined + [vector[-1]]


def grid(kit, cell):
    """Slews and loads of a cell's tables, in the kit's time and capacitance units."""
    kit_grid = kit.grid(cell.name)
    return refine(kit_grid.index_1), refine(kit_grid.index_2)


def _point(bench, slew, load, load_max, temperature, state, first_load, step_scale=1.0, window_scale=1.0):
    """Both edges of one grid point, each its own transient from the DC state before it."""
    thresholds = bench.thresholds
    header = bench.kit.header()
    ramp = thresholds.full_ramp(slew * header.time)
    settle = (SETTLE_MIN + SETTLE_PER_LOAD * load / load_max) * window_scale
    end = START + ramp + settle
    first_out = "rise" if state.sense == "positive_unate" else "fall"
    second_out = "fall" if first_out == "rise" else "rise"
    vdd = bench.kit.vdd
    edges = []
    for input_edge, out, levels in (("rise", first_out, (0.0, vdd)), ("fall", second_out, (vdd, 0.0))):
        slew_from, slew_to = thresholds.slew_points(out)
        edges.append(dict(
            input=input_edge, out=out, start=START, end=end, stop=end + TAIL,
            output_mid=thresholds.output_mid(out), slew_from=slew_from, slew_to=slew_to,
            levels=[level * vdd for level in LEVELS],
            params={"ramp": ramp, "cload": load * header.capacitance, "v0": levels[0], "v1": levels[1]},
            temp=temperature, previous=not first_load,
            floor=max_step(ramp) / step_scale, ceiling=STEP_LIMITS[1] / step_scale,
            per_slew=thresholds.full_ramp(1.0, out) / (STEP_PER_EDGE * step_scale),
            measures=[f"{kind}_{out}" for kind in EDGE_MEASURES]))
    return {"params": {"ramp": ramp, "cload": load * header.capacitance}, "edges": edges}


MEASURES = [f"{kind}_{edge}" for edge in ("rise", "fall") for kind in EDGE_MEASURES]


def nldm_deck(bench, cell, state, temperature, slews, loads, name, step_scale=1.0, window_scale=1.0,
              load_max=None):
    """The single-input deck of one pin state; the step test scales its step and window.

    load_max, the grid's largest load, sets the settle windows; it defaults to the last of loads."""
    netlist = extracted(cell.name, bench.netlists)
    dut = instance(netlist, cell.name, {state.pin: "dut_in", cell.output: "y", **side_nets(state)})

    # the expected output edge of a point is its smaller-load neighbour's, so every row starts afresh
    load_max = loads[-1] if load_max is None else load_max
    points = [_point(bench, slew, load, load_max, temperature, state, index == 0, step_scale, window_scale)
              for slew in slews for index, load in enumerate(loads)]
    return render("nldm.sp.j2", name, points, MEASURES, models=bench.models, netlist=str(netlist),
                  vdd=bench.kit.vdd, t1=START, input_mid=bench.thresholds.input_mid,
                  dut=dict(cell=cell.name, pin=state.pin, state=state.label, instance=dut))


def state_key(levels):
    return tuple(sorted(levels.items()))


def output_settled(deck, index, edge, level, vdd):
    """Fail the point unless the output ends its window within SETTLED_SHARE of the new rail."""
    rail = 1.0 if edge == "rise" else 0.0
    if abs(level / vdd - rail) > SETTLED_SHARE:
        raise DeckError(f"{deck.name}: point {index}: output did not settle on its {edge} edge "
                        f"({level / vdd:.3f} of the supply at the window's end)")


def supply_ratio(current, leakage):
    """Supply current at a window's end over the DC leakage of the state that the edge leaves."""
    if leakage == 0.0 or not math.isfinite(current) or not math.isfinite(leakage):
        raise DeckError(f"supply current {current!r} A against leakage {leakage!r} A cannot be compared")
    return abs(current / leakage)


def tables(bench, deck, results, slews, loads, state, supply):
    """Delay, transition and internal energy tables in the kit's units, from one deck's points.

    supply maps each input state (state_key) to its DC supply current, from the states deck."""
    header = bench.kit.header()
    vdd = bench.kit.vdd
    energy_unit = header.capacitance * header.scale("voltage_unit") ** 2
    shape = (len(slews), len(loads))
    out = {name: np.zeros(shape) for name in TABLES}
    crossings = {edge: np.zeros(shape + (len(LEVELS),)) for edge in ("rise", "fall")}
    charge = {"rise": np.zeros(shape), "fall": np.zeros(shape)}
    settle = {}
    for index, (point, result) in enumerate(zip(deck.points, results)):
        i, j = divmod(index, len(loads))
        for edge in point["edges"]:
            out_edge = edge["out"]
            output_settled(deck, index, out_edge, result[f"vend_{out_edge}"], vdd)
            out[f"cell_{out_edge}"][i, j] = result[f"delay_{out_edge}"] / header.time
            out[f"{out_edge}_transition"][i, j] = result[f"slew_{out_edge}"] / header.time
            crossings[out_edge][i, j] = [result[f"{name}_{out_edge}"] / header.time for name in CROSSINGS]

            # supply energy less the final state's DC leakage over the window, less C V^2 on a rising output
            leakage = supply[state_key(state.state(1 if edge["input"] == "rise" else 0))]
            duration = edge["end"] - edge["start"]
            supplied = -result[f"qsupply_{out_edge}"] * vdd
            leaked = -leakage * vdd * duration
            stored = point["params"]["cload"] * vdd ** 2 if out_edge == "rise" else 0.0
            out[f"{out_edge}_energy"][i, j] = (supplied - leaked - stored) / energy_unit
            charge[edge["input"]][i, j] = abs(result[f"qin_{out_edge}"]) / vdd / header.capacitance

            ratio = supply_ratio(result[f"iend_{out_edge}"], leakage)
            if ratio > settle.get(out_edge, {"ratio": -1.0})["ratio"]:
                settle[out_edge] = {"ratio": ratio, "point": index}
    middle = (len(slews) // 2, len(loads) // 2)
    capacitance = {"rise": float(charge["rise"][middle]), "fall": float(charge["fall"][middle])}
    found = {name: table.tolist() for name, table in out.items()}
    return found, {edge: table.tolist() for edge, table in crossings.items()}, capacitance, settle


def worst_supply_settle(measured):
    """The largest supply-current ratio of one measured cell, with its pin, side state, edge and point."""
    rows = [(figure["ratio"], pin, state["label"], edge, figure["point"])
            for pin, entry in measured["pins"].items() for state in entry["states"]
            for edge, figure in state["supply_settle"].items()]
    return max(rows)


def states_deck(bench, cell, temperature, name):
    netlist = extracted(cell.name, bench.netlists)
    nets = {pin: pin.lower() for pin in cell.inputs}
    nets[cell.output] = "y"
    points = [{"params": {f"level_{pin}": bench.kit.vdd * level for pin, level in state.items()},
               "temp": temperature} for state in cell.states()]
    return render("states.sp.j2", name, points, ["output", "supply"], models=bench.models, netlist=str(netlist),
                  vdd=bench.kit.vdd, inputs=cell.inputs, cell=cell.name,
                  instance=instance(netlist, cell.name, nets))


def leakage(bench, cell, results):
    """Leakage in every input state, VDD x I(VPWR), in the kit's leakage unit, with each state's output level."""
    unit = bench.kit.header().leakage
    rows = []
    for state, result in zip(cell.states(), results):
        rows.append({"state": state, "output": result["output"] / bench.kit.vdd,
                     "leakage": -result["supply"] * bench.kit.vdd / unit})
    return rows


def cell_decks(bench, cell, temperature, tag):
    """Decks of every pin in every sensitising side state, and of the DC states, at one temperature."""
    slews, loads = grid(bench.kit, cell)
    decks = []
    for pin in cell.inputs:
        for state in cell.side_states(pin):
            label = state.label.replace("=", "").replace(",", "")
            deck = nldm_deck(bench, cell, state, temperature, slews, loads, f"{tag}_{cell.short}_{pin}_{label}")
            deck.tags["state"] = state
            decks.append(deck)
    decks.append(states_deck(bench, cell, temperature, f"{tag}_{cell.short}_states"))
    return decks


def collect(bench, cell, temperature, decks, results):
    """Tables, pin capacitance and leakage of one cell from its decks' results."""
    slews, loads = grid(bench.kit, cell)
    measured = {"cell": cell.name, "temperature": temperature, "index_1": slews, "index_2": loads, "pins": {}}
    supply = {state_key(levels): result["supply"] for levels, result in zip(cell.states(), results[-1])}
    for deck, result in zip(decks[:-1], results[:-1]):
        state = deck.tags["state"]
        table, crossings, capacitance, settle = tables(bench, deck, result, slews, loads, state, supply)
        pin = measured["pins"].setdefault(state.pin, {"states": []})
        pin["states"].append({"state": dict(state.values), "label": state.label, "sense": state.sense,
                              "when": state.when, "sdf_cond": state.sdf_cond, "capacitance": capacitance,
                              "supply_settle": settle, "tables": table, "crossings": crossings})
    measured["leakage"] = leakage(bench, cell, results[-1])
    return measured


def measure_cells(bench, cells, temperatures, tag):
    """Every cell at every temperature, with all decks in one run so that the cores stay busy."""
    jobs = [(cell, temperature, cell_decks(bench, cell, temperature, f"{tag}_{temperature_tag(temperature)}"))
            for temperature in temperatures for cell in cells]
    decks = [deck for _, _, cell_deck in jobs for deck in cell_deck]
    results = bench.run(decks, "measure")
    measured = []
    for cell, temperature, cell_deck in jobs:
        measured.append(collect(bench, cell, temperature, cell_deck, results[:len(cell_deck)]))
        results = results[len(cell_deck):]
    return measured
