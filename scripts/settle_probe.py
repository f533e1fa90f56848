import argparse

from jetty_effort.bench import Bench
from jetty_effort.cells import load_catalogue
from jetty_effort.netlists import extracted, instance, side_nets
from jetty_effort.nldm import START, grid, nldm_deck, state_key, states_deck
from jetty_effort.spice import render

WINDOWS = (0.5e-9, 1e-9, 2e-9, 8e-9)
FINE_STEP = 5e-14
TAIL_WINDOW = 1e-6
TAIL_STEP = 5e-12
PROBES = (1e-9, 4e-9, 16e-9, 64e-9, 256e-9, 999e-9)


def main():
    parser = argparse.ArgumentParser(description="how the second of two chained edges depends on the window "
                                                 "between them, against an edge that starts from DC")
    parser.add_argument("--cell", default="a22oi_4", help="cell (default: a22oi_4)")
    parser.add_argument("--pin", default="A1", help="switching pin (default: A1)")
    parser.add_argument("--state", default="A2=1,B1=0,B2=0", help="side state (default: A2=1,B1=0,B2=0)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default: 2)")
    arguments = parser.parse_args()

    bench = Bench.open(jobs=arguments.jobs, build="build/settle_probe")
    cell = load_catalogue()[arguments.cell]
    state = cell.side_state(arguments.pin, arguments.state)
    slews, loads = grid(bench.kit, cell)
    ramp = bench.thresholds.full_ramp(slews[0] * bench.kit.header().time)
    netlist = extracted(cell.name, bench.netlists)
    dut = instance(netlist, cell.name, {state.pin: "dut_in", cell.output: "y", **side_nets(state)})

    # chained edges, the second after each window, and a long window at a coarse step for the supply's tail
    points = [{"params": {"t2": START + ramp + window}, "temp": 27.0, "stop": START + 2 * (ramp + window),
               "step": FINE_STEP, "probes": []} for window in WINDOWS]
    points.append({"params": {"t2": START + ramp + TAIL_WINDOW}, "temp": 27.0, "step": TAIL_STEP,
                   "stop": START + 2 * (ramp + TAIL_WINDOW), "probes": [START + ramp + time for time in PROBES]})
    chained = [render("settle_probe.sp.j2", f"settle_{index}", [point],
                      ["delay_second"] + [f"supply_{probe}" for probe in range(len(point["probes"]))],
                      models=bench.models, netlist=str(netlist), vdd=bench.kit.vdd, t1=START, ramp=ramp,
                      load=loads[0] * bench.kit.header().capacitance,
                      input_mid=bench.thresholds.input_mid, output_mid=bench.thresholds.output_mid("rise"),
                      dut=dict(cell=cell.name, pin=state.pin, state=state.label, instance=dut))
               for index, point in enumerate(points)]
    from_dc = nldm_deck(bench, cell, state, 27.0, [slews[0]], [loads[0]], "settle_dc")
    dc = states_deck(bench, cell, 27.0, "settle_states")
    results = bench.run(chained + [from_dc, dc], "settle probe")

    leakage = {state_key(levels): row["supply"] for levels, row in zip(cell.states(), results[-1])}
    print(f"{cell.short} {state.pin} ({state.label}) at {slews[0]:g} ns and {loads[0]:g} pF, 27 C")
    print(f"DC leakage after the input rises: {leakage[state_key(state.state(1))] * 1e12:.1f} pA")
    for index, time in enumerate(PROBES):
        value = results[len(WINDOWS)][0][f"supply_{index}"]
        print(f"supply current {time * 1e9:g} ns after the first edge: {value * 1e9:.3f} nA")
    for window, result in zip(WINDOWS, results[:len(WINDOWS)]):
        print(f"second edge after a {window * 1e9:g} ns window: delay {result[0]['delay_second'] * 1e12:.2f} ps")
    print(f"edge from DC: delay {results[-2][0]['delay_rise'] * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
