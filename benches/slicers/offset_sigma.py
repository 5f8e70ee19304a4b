"""Untrimmed offset spread of strongarm or strongarm_mon over fixed mismatch seeds.

python benches/slicers/offset_sigma.py --corner typical [--cell strongarm_mon] [--samples 24]

Each sample is a copy of the cell whose own devices carry delvtrand drawn with sigma
15 mV / sqrt(nfin x nf x m). Devices inside the helper subcircuits (trim units, buffers,
keepers) keep their nominal threshold, since their share of the offset is small.
"""
import re
import sys
import time

import numpy as np

import slicer_deck as bench

SIGMA_ONE_FIN = 15e-3
SPAN = 0.06
ITERATIONS = 10
HOLD = 2


def option(argv, name, default):
    return argv[argv.index(name) + 1] if name in argv else default


def fins(line):
    count = 1
    for name in ("nfin", "nf", "m"):
        found = re.search(rf"\b{name}=(\d+)", line)
        if found:
            count *= int(found.group(1))
    return count


def sample_cells(cell, samples, seed):
    """Copies of the cell's top subcircuit, one per sample, each with its own delvtrand draw."""
    text = bench.spice.leaf_netlist([cell])
    start = text.index(f".subckt {cell} ")
    end = text.index(f".ends {cell}\n") + len(f".ends {cell}\n")
    top, helpers = text[start:end], text[:start] + text[end:]
    generator = np.random.default_rng(seed)
    copies = []
    for sample in range(samples):
        lines = []
        for line in top.splitlines():
            if line.startswith("N"):
                body, _, comment = line.partition(";")
                shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins(body)))
                line = f"{body.rstrip()} delvtrand={shift:.6e}"
            lines.append(line)
        copy = "\n".join(lines).replace(f".subckt {cell} ", f".subckt {cell}_sample{sample} ")
        copies.append(copy.replace(f".ends {cell}", f".ends {cell}_sample{sample}"))
    return helpers + "\n" + "\n".join(copies) + "\n"


def deck(corner, cell, cells_text, differentials):
    """All samples side by side, each with its own inputs, on one clock source."""
    samples = differentials.shape[0]
    cycles = differentials.shape[1]
    monitor = cell == "strongarm_mon"
    lines = [f"* {cell} offset spread", bench.header(corner), cells_text, "Vdd vdd 0 {vdd}",
             "Vt5 t5 0 {vdd}", "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
             bench.clock_lines().replace("Rclk clksrc clk", "Rclk clksrc clkline")]
    if monitor:
        lines.append(f"Vref refp 0 {bench.INPUT_CM}\nVrefn refn 0 {bench.INPUT_CM}")
    probes = []
    for sample in range(samples):
        lines.append(bench.differential_lines(f"p{sample}", f"n{sample}", f"inp{sample}", f"inn{sample}",
                                              list(differentials[sample]), bench.INPUT_CM, bench.CTLE_OHMS))
        lines.append(f"Rclk{sample} clkline clk{sample} 0.01")
        refs = "refp refn " if monitor else ""
        lines.append(f"X{sample} inp{sample} inn{sample} {refs}clk{sample} t5 t4 t3 t2 t1 t0 "
                     f"outp{sample} outn{sample} vdd 0 {cell}_sample{sample}")
        lines.append(f"Cop{sample} outp{sample} 0 {bench.OUTPUT_LOAD}\nCon{sample} outn{sample} 0 {bench.OUTPUT_LOAD}")
        probes += [f"v(outp{sample})", f"v(outn{sample})"]
    stop = bench.edge_time(cycles) + 5e-12
    lines += [f".tran {bench.TIME_STEP:.3e} {stop:.6e}", ".control", "run", "write {NAME}.raw " + " ".join(probes),
              ".endc"]
    return "\n".join(lines) + "\n", stop


def main(argv):
    corner = bench.corner_argument(argv)
    cell = option(argv, "--cell", "strongarm")
    samples = int(option(argv, "--samples", "24"))
    seed = int(option(argv, "--seed", "1"))
    started = time.process_time()
    cells_text = sample_cells(cell, samples, seed)
    low = np.full(samples, -SPAN)
    high = np.full(samples, SPAN)
    for iteration in range(ITERATIONS):
        middle = (low + high) / 2
        text, stop = deck(corner, cell, cells_text, np.repeat(middle[:, None], HOLD, axis=1))
        name = f"offset_{cell}_{corner}_{iteration}"
        data = bench.run(text.replace("{NAME}", name), name, stop, minutes=30)
        for sample in range(samples):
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
    print(f"samples = {samples}")
    print(f"cpu_seconds = {time.process_time() - started + bench.child_seconds():.0f}")


if __name__ == "__main__":
    main(sys.argv)
