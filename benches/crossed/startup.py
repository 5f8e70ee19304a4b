import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from riceye import spice  # noqa: E402

BIAS_DECK = Path(__file__).with_name("startup_bias.sp")
DIVIDER_DECK = Path(__file__).with_name("startup_dividers.sp")
LANE = ROOT / "cells" / "rx_lane.sp"
PERIOD = 166.6667e-12
BIAS_STOP = 1.2e-6
DIVIDER_STOP = 138e-9
STREAMS = {"i": 0.0, "q": 0.25, "ib": 0.5, "qb": 0.75, "m": 0.0}  # clock delay in cycles, hcode 0
STARTED_CORE_AMPS = 1e-6  # the zero-current state leaves the core at leakage, far below this


def dividers_section():
    """The DIVIDERS section of rx_lane, up to the next section, with its monitor release gate."""
    lines, inside = [], False
    for line in LANE.read_text().splitlines():
        if line.strip() == "* DIVIDERS":
            inside = True
        elif inside and re.fullmatch(r"\* [A-Z ]+", line.strip()):
            break
        if inside:
            lines.append(line)
    if not any(line.startswith("Xdiv_m") for line in lines) or not any(line.startswith("N") and "rel_m" in line for line in lines):
        raise spice.SimulationError(f"{LANE} has no DIVIDERS section with the monitor release")
    return "\n".join(lines) + "\n"


def core_ohms():
    found = re.search(r"\.subckt bias_gen .*\brcore=([\d.]+)k\b", (ROOT / "cells" / "bias_gen.sp").read_text())
    if not found:
        raise spice.SimulationError("bias_gen has no rcore default")
    return float(found.group(1)) * 1e3


def deck(path, corner, cells, sections=""):
    title, body = path.read_text().split("\n", 1)
    return "\n".join([title, spice.header(corner), spice.leaf_netlist(cells), sections, body])


def measured(log):
    values = {}
    for line in log.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+\d.eE]+)", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def count_phases(first_edges, period=PERIOD, delays=STREAMS):
    """Cycles from I's first div4 edge to each stream's, less the stream's own clock delay.

    A stream counts in phase with I when that is a whole multiple of four cycles.
    """
    missing = set(delays) - set(first_edges)
    if missing:
        raise ValueError(f"no first div4 edge of {', '.join(sorted(missing))}")
    cycles = {}
    for stream, delay in delays.items():
        count = (first_edges[stream] - first_edges["i"]) / period - delay
        if abs(count - round(count)) > 0.15:
            raise ValueError(f"{stream} starts {count:.2f} cycles after I, off the clock edges")
        cycles[stream] = round(count)
    return cycles


def run(path, corner, folder, stop, cells, sections="", wanted=()):
    log = spice.run(deck(path, corner, cells, sections), folder, path.stem, minutes=60, stop_time=stop)
    values = measured(log)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise spice.SimulationError(f"{path.name} printed no {', '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow_cold", choices=sorted(spice.corners()))
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or ROOT / "build" / "crossed" / "startup" / arguments.corner)
    rscale = float(spice.corners()[arguments.corner]["params"]["rscale"])
    failures = []

    # BIAS FROM A 1 US RAMP
    bias = run(BIAS_DECK, arguments.corner, folder, BIAS_STOP, ["bias_gen", "idac"],
               wanted=["vdd_end", "nbias_end", "nref_end", "core_source_end", "kick_end", "core_half_time",
                       "vdd_at_core_half", "nbias_settle_time", "nref_settle_time"])
    core = bias["core_source_end"] / (core_ohms() * rscale)
    print(f"bias_core_current_ua = {core * 1e6:.2f}")
    print(f"bias_core_half_current_us = {bias['core_half_time'] * 1e6:.3f}")
    print(f"bias_core_half_current_vdd_v = {bias['vdd_at_core_half']:.3f}")
    print(f"bias_kick_below_vdd_mv = {(bias['vdd_end'] - bias['kick_end']) * 1e3:.1f}")
    print(f"bias_nbias_v = {bias['nbias_end']:.4f}")
    print(f"bias_nref_v = {bias['nref_end']:.4f}")
    print(f"bias_nbias_within_10mv_us = {bias['nbias_settle_time'] * 1e6:.3f}")
    print(f"bias_nref_within_1mv_us = {bias['nref_settle_time'] * 1e6:.3f}")
    if core < STARTED_CORE_AMPS:
        failures.append(f"the bias core rests at {core * 1e9:.1f} nA after the 1 us ramp")
    if max(bias["nbias_settle_time"], bias["nref_settle_time"]) > BIAS_STOP - 50e-9:
        failures.append("nbias or nref still moves at the end of the 1 us ramp run")

    # DIVIDERS FROM A 100 NS RAMP
    wanted = ["vdd_end", "core_source_end", "nbias_end", "div_i_second"]
    wanted += [f"div_{stream}_{kind}" for stream in STREAMS for kind in ("before", "first")]
    chain = run(DIVIDER_DECK, arguments.corner, folder, DIVIDER_STOP, ["bias_gen", "idac", "clk_div"],
                dividers_section(), wanted)
    core = chain["core_source_end"] / (core_ohms() * rscale)
    cycles = count_phases({stream: chain[f"div_{stream}_first"] for stream in STREAMS})
    held = max(chain[f"div_{stream}_before"] for stream in STREAMS)
    word = (chain["div_i_second"] - chain["div_i_first"]) / PERIOD
    print(f"chain_core_current_ua = {core * 1e6:.2f}")
    print(f"chain_nbias_v = {chain['nbias_end']:.4f}")
    print(f"chain_div4_high_before_release_v = {held:.4f}")
    for stream in STREAMS:
        print(f"chain_div4_{stream}_start_cycles_after_i = {cycles[stream]}")
    print(f"chain_div4_i_period_cycles = {word:.3f}")
    if core < STARTED_CORE_AMPS:
        failures.append(f"the bias core rests at {core * 1e9:.1f} nA after the 100 ns ramp")
    if held > chain["vdd_end"] / 2:
        failures.append("a divider counted while rst_n was low")
    if any(count % 4 for count in cycles.values()):
        failures.append("the dividers start in different count phases")
    if abs(word - 4) > 0.1:
        failures.append(f"div4 of I repeats every {word:.2f} cycles")

    for failure in failures:
        print(f"FAIL: {failure}")
    print(f"startup_failures = {len(failures)}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
