"""Untrimmed offset spread of strongarm or strongarm_mon over the lane's fixed mismatch seeds.

python benches/slicers/offset_sigma.py --corner slow_cold [--cell strongarm_mon] [--seeds 32] [--path xsa_do]

Sample k carries the lane's own draw of seed k for one slicer instance (xsa_de unless --path
says otherwise), on every kit device of the cell and its helpers, with sigma 15 mV / sqrt(fins).
The inputs sit at the lane's CTLE output common mode of the corner and come from CTLE2's output
resistance with the route on them.
"""
import os
import sys
import time

import numpy as np

import slicer_deck as bench
from riceye import mismatch

SIGMA_ONE_FIN = 15e-3
SPAN = 0.06
ITERATIONS = 10
HOLD = 2


def option(argv, name, default):
    return argv[argv.index(name) + 1] if name in argv else default


def draws(cell, path, seeds):
    """alter lines that give bench instance X<k> the lane's seed k+1 draw of xlane.<path>."""
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = bench.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        netlist = bench.spice.leaf_netlist()
    lines = []
    for sample in range(seeds):
        found = mismatch.alter_lines(netlist, cell, f"xlane.{path}", f"x{sample}", sample + 1, SIGMA_ONE_FIN)
        if not found:
            raise bench.spice.SimulationError(f"no mismatch lines for xlane.{path}")
        lines += found
    return lines


def deck(corner, cell, alters, differentials):
    """All samples side by side, each with its own inputs and draw, on one clock source."""
    samples = differentials.shape[0]
    cycles = differentials.shape[1]
    monitor = cell == "strongarm_mon"
    lines = [f"* {cell} offset spread", bench.header(corner), bench.netlist([cell]), "Vdd vdd 0 {vdd}",
             "Vt5 t5 0 {vdd}", "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
             bench.clock_lines().replace("Rclk clksrc clk", "Rclk clksrc clkline")]
    if monitor:
        lines.append(f"Vref refp 0 {bench.INPUT_CM}\nVrefn refn 0 {bench.INPUT_CM}")
    probes = []
    for sample in range(samples):
        lines.append(bench.differential_lines(f"p{sample}", f"n{sample}", f"inp{sample}", f"inn{sample}",
                                              list(differentials[sample]), bench.INPUT_CM, bench.CTLE_OHMS))
        lines.append(bench.route_lines(f"inp{sample}", f"inn{sample}", sample))
        lines.append(f"Rclk{sample} clkline clk{sample} 0.01")
        refs = "refp refn " if monitor else ""
        lines.append(f"X{sample} inp{sample} inn{sample} {refs}clk{sample} t5 t4 t3 t2 t1 t0 "
                     f"outp{sample} outn{sample} vdd 0 {cell}")
        lines.append(f"Cop{sample} outp{sample} 0 {bench.OUTPUT_LOAD}\nCon{sample} outn{sample} 0 {bench.OUTPUT_LOAD}")
        probes += [f"v(outp{sample})", f"v(outn{sample})"]
    stop = bench.edge_time(cycles) + 5e-12
    lines += [f".tran {bench.TIME_STEP:.3e} {stop:.6e}", ".control", *alters, "run",
              "write {NAME}.raw " + " ".join(probes),
              ".endc"]
    return "\n".join(lines) + "\n", stop


def main(argv):
    corner = bench.corner_argument(argv)
    bench.lane_drive(corner, argv)
    cell = option(argv, "--cell", "strongarm")
    seeds = int(option(argv, "--seeds", "32"))
    path = option(argv, "--path", "xsa_m" if cell == "strongarm_mon" else "xsa_de")
    started = time.process_time()
    alters = draws(cell, path, seeds)
    low = np.full(seeds, -SPAN)
    high = np.full(seeds, SPAN)
    for iteration in range(ITERATIONS):
        middle = (low + high) / 2
        text, stop = deck(corner, cell, alters, np.repeat(middle[:, None], HOLD, axis=1))
        name = f"offset_{cell}_{path}_{corner}_{iteration}"
        data = bench.run(text.replace("{NAME}", name), name, stop, minutes=30)
        for sample in range(seeds):
            view = {"time": data["time"], "v(outp)": data[f"v(outp{sample})"], "v(outn)": data[f"v(outn{sample})"]}
            bit = bench.decisions(view, HOLD)[-1]
            if bit:
                high[sample] = middle[sample]
            else:
                low[sample] = middle[sample]
    if np.any(high >= SPAN) or np.any(low <= -SPAN):
        raise bench.spice.SimulationError("an offset lies outside the searched span")
    offsets = (low + high) / 2
    print("offsets_mv = " + " ".join(f"{value * 1e3:.2f}" for value in offsets))
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.2f}")
    print(f"offset_mean_mv = {np.mean(offsets) * 1e3:.2f}")
    print(f"offset_worst_mv = {np.max(np.abs(offsets)) * 1e3:.2f}")
    print(f"seeds = {seeds}")
    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN * 1e3:.0f}")
    print(f"cpu_seconds = {time.process_time() - started + bench.child_seconds():.0f}")


if __name__ == "__main__":
    main(sys.argv)
