import pytest

from jetty_effort.effort import Fanout, _row, fanout_deck
from jetty_effort.nldm import grid, nldm_deck, state_key, states_deck, tables

pytestmark = pytest.mark.ngspice

TEMPERATURE = 27.0


def supply(cell, results):
    return {state_key(levels): result["supply"] for levels, result in zip(cell.states(), results)}


def test_pin_capacitance_agrees_with_the_fanout_bench(bench, inverter):
    cell, state = inverter
    slews, loads = grid(bench.kit, cell)
    middle = nldm_deck(bench, cell, state, TEMPERATURE, [slews[6]], [loads[6]], "capacitance_nldm")
    copies = fanout_deck(bench, cell, state, [Fanout(4)], [{"params": {}, "temp": TEMPERATURE}],
                         "capacitance_fanout")
    nldm_results, fanout_results, dc = bench.run([middle, copies, states_deck(bench, cell, TEMPERATURE, "states")],
                                                 "second bench")

    _, _, capacitance, _ = tables(bench, middle, nldm_results, [slews[6]], [loads[6]], state, supply(cell, dc))
    single_input = (capacitance["rise"] + capacitance["fall"]) / 2 * bench.kit.header().capacitance
    fanout = _row(fanout_results[0], bench.kit.vdd, Fanout(4))["c_pin"]

    # the two benches drive the pin differently, so allow 10 %; a factor of two is far outside
    assert single_input == pytest.approx(fanout, rel=0.10)


def test_supply_energy_of_a_rising_output_is_the_load_charge(bench, inverter):
    cell, state = inverter
    slews, loads = grid(bench.kit, cell)
    deck = nldm_deck(bench, cell, state, TEMPERATURE, [slews[6]], [loads[-1]], "energy")
    results, dc = bench.run([deck, states_deck(bench, cell, TEMPERATURE, "states")], "energy")
    result = results[0]
    vdd = bench.kit.vdd
    load_energy = loads[-1] * bench.kit.header().capacitance * vdd ** 2

    # hand calculation: a rising output draws C VDD^2 from the supply, a falling one almost nothing
    rising = -result["qsupply_rise"] * vdd
    falling = -result["qsupply_fall"] * vdd
    assert 1.0 <= rising / load_energy <= 1.1
    assert abs(falling) < 0.05 * load_energy

    table, _, _, _ = tables(bench, deck, [result], [slews[6]], [loads[-1]], state, supply(cell, dc))
    header = bench.kit.header()
    internal = table["rise_energy"][0][0] * header.capacitance * header.scale("voltage_unit") ** 2
    assert abs(internal) < 0.1 * load_energy
