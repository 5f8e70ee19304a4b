"""Regeneration time against input, energy per decision, kickback and input capacitance.

python benches/slicers/regeneration.py --corner slow [--cell strongarm_mon] [--common-mode 0.58]

The regeneration time runs from the 50% rising crossing of clk at the pin to the comparator
nodes parting by half the supply, and the clock-to-output time to the SR latch output's 50%
crossing. Inputs alternate in sign, so every decision toggles the latch. They come from CTLE2's
output resistance with the lane's route, at the lane's CTLE output common mode of the corner,
unless --common-mode sets a common mode and the old 600 ohm source without route.
"""
import sys

import numpy as np

import slicer_deck as bench

AMPLITUDES_MV = [1, 2, 5, 10, 20, 50]
WARM_UP = 2


def measure_cycles(data, cycles, supply):
    """Clock-to-output times, clock-to-comparator times and energy for each counted cycle."""
    time = data["time"]
    clock = data["v(clk)"]
    comparator = np.abs(data["v(x1.xp)"] - data["v(x1.xn)"])
    results = []
    for cycle in cycles:
        start = bench.edge_time(cycle) - 20e-12
        clock_edge = bench.crossing(time, clock, supply / 2, True, start)
        comparator_edge = bench.crossing(time, comparator, supply / 2, True, clock_edge)
        rising = "v(outp)" if np.interp(bench.edge_time(cycle + 1) - 3e-12, time, data["v(outp)"]) > supply / 2 \
            else "v(outn)"
        output_edge = bench.crossing(time, data[rising], supply / 2, True, clock_edge)
        window = (time >= bench.edge_time(cycle)) & (time <= bench.edge_time(cycle + 1))
        charge = -np.trapezoid(data["i(vdd)"][window], time[window])
        edge = (time >= bench.edge_time(cycle) - 15e-12) & (time <= bench.edge_time(cycle) + 40e-12)
        clock_charge = -np.trapezoid(data["i(vclk)"][edge], time[edge])
        results.append((clock_edge, comparator_edge, output_edge, charge * supply, clock_charge / supply))
    return results


def transient(corner, extra="", name="regeneration", cell="strongarm"):
    differentials = [AMPLITUDES_MV[-1] * 1e-3, -AMPLITUDES_MV[-1] * 1e-3]
    for amplitude in AMPLITUDES_MV:
        differentials += [amplitude * 1e-3, -amplitude * 1e-3]
    references = [0.0] * len(differentials) if cell == "strongarm_mon" else None
    deck, stop = bench.slicer_deck(corner, cell, differentials, [32] * len(differentials), references,
                                   title=f"{cell} regeneration", probes="v(x1.xp) v(x1.xn) i(vdd) i(vclk)",
                                   time_step=0.5e-12, extra=extra)
    data = bench.run(deck.replace("{NAME}", f"{name}_{cell}_{corner}"), f"{name}_{cell}_{corner}", stop)
    return data, differentials


def kickback(data, differentials):
    """Largest excursion of the input pins from their sources, differential and common mode.

    Each cycle is judged from just before its rising edge until just before its input moves in
    the precharge half, so the input steps themselves are left out.
    """
    time = data["time"]
    sources = np.interp(time, *bench.staircase(differentials))
    differential = np.abs((data["v(inp)"] - data["v(inn)"]) - sources)
    common = np.abs((data["v(inp)"] + data["v(inn)"]) / 2 - bench.INPUT_CM)
    worst_differential = worst_common = 0.0
    for cycle in range(WARM_UP, len(differentials)):
        start = bench.edge_time(cycle) - 10e-12
        window = (time >= start) & (time <= bench.edge_time(cycle) + bench.PERIOD / 2 + bench.SETTLE)
        worst_differential = max(worst_differential, np.max(differential[window]))
        worst_common = max(worst_common, np.max(common[window]))
    return worst_differential, worst_common


def input_capacitance(corner, cell="strongarm"):
    """Small-signal capacitance at inp, in precharge (clk low) and with the clock high and latched."""
    values = {}
    for state, level in (("precharge", "0"), ("evaluate", "{vdd}")):
        name = f"input_capacitance_{cell}_{state}_{corner}"
        references = f"refp refn " if cell == "strongarm_mon" else ""
        deck = "\n".join([
            f"* {cell} input capacitance", bench.header(corner), bench.netlist([cell]),
            f"Vrp refp 0 {bench.INPUT_CM}", f"Vrn refn 0 {bench.INPUT_CM}",
            "Vdd vdd 0 {vdd}", f"Vclk clk 0 {level}",
            f"Vip inp 0 dc {bench.INPUT_CM + 0.005} ac 1", f"Vin inn 0 {bench.INPUT_CM - 0.005}",
            "Vt5 t5 0 {vdd}", "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
            f"X1 inp inn {references}clk t5 t4 t3 t2 t1 t0 outp outn vdd 0 {cell}",
            f"Cop outp 0 {bench.OUTPUT_LOAD}", f"Con outn 0 {bench.OUTPUT_LOAD}",
            ".ac lin 1 6e9 6e9", ".control", "run", f"write {name}.raw i(vip)", ".endc"])
        data = bench.run(deck, name, None)
        current = data["i(vip)"][0]
        values[state] = abs(current.imag) / (2 * np.pi * 6e9)
    return values


def main(argv):
    corner = bench.corner_argument(argv)
    bench.lane_drive(corner, argv)
    supply = bench.spice.corners()[corner]["vdd"]
    cell = argv[argv.index("--cell") + 1] if "--cell" in argv else "strongarm"
    bench.MONITOR_THROUGH_MUX = False
    data, differentials = transient(corner, cell=cell)
    cycles = range(WARM_UP, len(differentials))
    results = measure_cycles(data, cycles, supply)
    for amplitude_index, amplitude in enumerate(AMPLITUDES_MV):
        pair = results[2 * amplitude_index: 2 * amplitude_index + 2]
        comparator = max(entry[1] - entry[0] for entry in pair)
        output = max(entry[2] - entry[0] for entry in pair)
        print(f"regeneration_{amplitude}mv_ps = {comparator * 1e12:.2f}")
        print(f"clock_to_output_{amplitude}mv_ps = {output * 1e12:.2f}")
    energy = np.mean([entry[3] for entry in results])
    print(f"energy_per_decision_fj = {energy * 1e15:.2f}")
    print(f"power_at_6ghz_uw = {energy / bench.PERIOD * 1e6:.1f}")
    print(f"clock_pin_capacitance_ff = {np.mean([entry[4] for entry in results]) * 1e15:.2f}")
    differential_kick, common_kick = kickback(data, differentials)
    print(f"kickback_differential_mv = {differential_kick * 1e3:.2f}")
    print(f"kickback_common_mode_mv = {common_kick * 1e3:.2f}")
    for state, value in input_capacitance(corner, cell).items():
        print(f"input_capacitance_{state}_ff = {value * 1e15:.3f}")


if __name__ == "__main__":
    main(sys.argv)
