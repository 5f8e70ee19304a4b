"""Quadrant crossings of the I core with the Gray code launched across the output cycle."""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import clocks
from clocks import PERIOD, STEP, spice

PAIRS = ((15, 16), (31, 32), (47, 48), (63, 0), (0, 1))
LAUNCHES = 8
HOLD = 2
START = 0.6e-9
CORE_INPUT = 1.5e-15
NEXT_STAGE = 1.5e-15


def moving_cell(pair):
    """Index of the weight cell that changes axis between two adjacent codes; cell j moves at step j."""
    low = pair[0] if (pair[0] + 1) % 64 == pair[1] else pair[1]
    return low % 16 + 1


def select_nets(cell):
    """The two steering gate nets of a weight cell inside the core."""
    nets = {8: ("q3", "q3b"), 16: ("h", "hb")}.get(cell, (f"s{cell}", f"sb{cell}"))
    return [f"xcore.{net}" for net in nets]


def schedule_for(pair):
    """Alternate the two codes of a pair, each change launched one eighth of a cycle later than the last."""
    events = [(0.0, pair[0])]
    for index in range(2 * LAUNCHES):
        launch = START + index * HOLD * PERIOD + (index // 2) * PERIOD / LAUNCHES
        events.append((launch, pair[(index + 1) % 2]))
    stop = START + (2 * LAUNCHES + 1) * HOLD * PERIOD
    return events, stop


def deck(corner, pair, name):
    events, stop = schedule_for(pair)
    probes = " ".join(f"v({net})" for net in select_nets(moving_cell(pair)))
    return f"""interpolator quadrant crossing
{spice.header(corner)}
{spice.leaf_netlist(["clk_rx", "pi_core"])}
{clocks.supplies(corner)}
{clocks.code_pwl("g", events)}
Xrx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss clk_rx
Xcore ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss pi_core

* LOADS
Cqcore_ip ip vss {CORE_INPUT}
Cqcore_in in vss {CORE_INPUT}
Cqcore_qp qp vss {CORE_INPUT}
Cqcore_qn qn vss {CORE_INPUT}
Cnext_p outp vss {CORE_INPUT + NEXT_STAGE}
Cnext_n outn vss {CORE_INPUT + NEXT_STAGE}

.option rshunt=1e10
.tran 1p {stop:.6e} 0 1p
.control
set filetype=binary
run
write {name}.raw v(ip) v(in) v(outp) v(outn) v(xcore.ckr) v(g5) {probes}
.endc
""", events, stop


def count_edges(time, difference, begin, end):
    """Rising and falling crossings and the extreme spacing of rising crossings in a window."""
    inside = (time >= begin) & (time < end)
    rising = clocks.crossings(time[inside], difference[inside])
    falling = clocks.crossings(time[inside], difference[inside], rising=False)
    spacing = np.diff(rising)
    return rising.size, falling.size, spacing


def run_pair(corner, pair, simulate=True):
    name = f"quadrant_{pair[0]}_{pair[1]}"
    text, events, stop = deck(corner, pair, name)
    if simulate:
        spice.run(text, clocks.BUILD / corner, name, 120, stop)
    data = spice.read_raw(clocks.BUILD / corner / f"{name}.raw")
    time = data["time"]
    difference = data["v(outp)"] - data["v(outn)"]
    cycles = (stop - START) / PERIOD
    rising, falling, spacing = count_edges(time, difference, START, stop)
    expected = int(round(cycles))
    half = 0.5 * spice.corners()[corner]["vdd"]
    register = clocks.crossings(time, data["v(xcore.ckr)"] - half)
    output = clocks.crossings(time, difference)
    launches = []
    for launch, code in events[1:]:
        after = output[output > launch]
        launches.append({"launch_ps": launch * 1e12, "code": code,
                         "launch_after_output_ps": float(((launch - output[output <= launch][-1]) % PERIOD) * 1e12)
                         if np.any(output <= launch) else None,
                         "next_output_edge_ps": float(after[0] * 1e12) if after.size else None})
    register_after_output = clocks.phase_after(output, register)
    switching = np.sort(np.concatenate([np.concatenate([clocks.crossings(time, data[f"v({net})"] - half),
                                                        clocks.crossings(time, data[f"v({net})"] - half,
                                                                         rising=False)])
                                        for net in select_nets(moving_cell(pair))]))
    switching = switching[switching > START]
    every_crossing = np.sort(np.concatenate([output, clocks.crossings(time, difference, rising=False)]))
    clearance = [float(np.abs(every_crossing - moment).min() * 1e12) for moment in switching]
    switch_after_output = [float(((moment - output[output <= moment][-1]) % PERIOD) * 1e12) for moment in switching]
    return {
        "pair": list(pair),
        "cycles": expected,
        "rising": int(rising),
        "falling": int(falling),
        "shortest_cycle_ps": float(spacing.min() * 1e12),
        "longest_cycle_ps": float(spacing.max() * 1e12),
        "register_clock_after_output_rise_ps": float(register_after_output * 1e12),
        "cell_switch_after_output_rise_ps": switch_after_output,
        "cell_switch_clearance_ps": min(clearance) if clearance else None,
        "cell_switch_count": len(switching),
        "launches": launches,
        "pass": bool(abs(rising - expected) <= 1 and abs(falling - expected) <= 1
                     and spacing.min() > PERIOD - 3 * STEP and spacing.max() < PERIOD + 3 * STEP),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of the last run")
    args = parser.parse_args()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda pair: run_pair(args.corner, pair, not args.measure_only), PAIRS))
    (clocks.BUILD / args.corner / "quadrant.json").write_text(json.dumps(results, indent=1))
    for result in results:
        print(f"{result['pair'][0]:2d}/{result['pair'][1]:2d}: {result['rising']} rising and {result['falling']} "
              f"falling crossings in {result['cycles']} cycles, cycle {result['shortest_cycle_ps']:.1f} to "
              f"{result['longest_cycle_ps']:.1f} ps, register clock {result['register_clock_after_output_rise_ps']:.1f} "
              f"ps after the output rise, {'pass' if result['pass'] else 'FAIL'}")
        moments = result["cell_switch_after_output_rise_ps"]
        print(f"       {result['cell_switch_count']} cell select transitions for {2 * LAUNCHES} code changes, "
              f"{min(moments):.1f} to {max(moments):.1f} ps after the output rise, "
              f"at least {result['cell_switch_clearance_ps']:.1f} ps from any output crossing")


if __name__ == "__main__":
    main()
