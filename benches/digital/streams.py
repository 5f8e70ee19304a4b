import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from riceye import spice  # noqa: E402

PERIOD = 166.6667e-12
STEP = PERIOD / 64
EDGE = 15e-12
START = 100e-12
DATA_DELAY = 20e-12
STREAMS = ["i", "q", "ib", "qb", "m"]
PHASE = {"i": 0.0, "q": PERIOD / 4, "ib": PERIOD / 2, "qb": 3 * PERIOD / 4}
CHAIN = [("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "m")]
LOGIC_LOAD = 0.6e-15
WIRE = 0.15e-15
LANE = ROOT / "cells" / "rx_lane.sp"


def prbs7(count, seed):
    state = seed & 0x7F or 1
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def monitor_release(names):
    """The monitor release gate of the lane's DIVIDERS section, with its nets renamed by names."""
    lines, inside = [], False
    for line in LANE.read_text().splitlines():
        if line.strip() == "* Monitor release":
            inside = True
        elif inside and not line.strip():
            break
        elif inside and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise SystemExit(f"{LANE} has no monitor release gate")
    text = "\n".join(lines)
    for old, new in names.items():
        text = re.sub(rf"\b{old}\b", new, text)
    return text


def monitor_codes(cycles, hcode, ramp_start):
    """hcode per M cycle: 0 until ramp_start, then up by at most 8 codes a cycle to hcode."""
    codes = np.zeros(cycles)
    for n in range(cycles):
        codes[n] = min(hcode, max(0, (n - ramp_start) * 8))
    return codes


def rising_edges(stream, cycles, codes):
    if stream == "m":
        return START + np.arange(cycles) * PERIOD + codes * STEP
    return START + np.arange(cycles) * PERIOD + PHASE[stream]


def clock_pwl(rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    return points


def data_pwl(rises, bits):
    points = [(0.0, float(bits[0]))]
    level = bits[0]
    for rise, bit in zip(rises, bits):
        if bit != level:
            centre = rise + DATA_DELAY
            points += [(centre - EDGE / 2, float(level)), (centre + EDGE / 2, float(bit))]
            level = bit
    return points


def pwl_text(points):
    body = " ".join(f"{t:.4e} {{{v:g}*vdd}}" for t, v in points)
    return f"PWL({body})"


def build_deck(corner, release, hcode, stop, ramp_start, overrides):
    cycles = int(stop / PERIOD) + 2
    codes = monitor_codes(cycles, hcode, ramp_start)
    edges = {s: rising_edges(s, cycles, codes) for s in STREAMS}
    bits = {s: prbs7(cycles, 5 + 17 * k) for k, s in enumerate(STREAMS)}
    lines = [f"clk_div and demux14, five streams, {corner}", spice.header(corner, **overrides),
             spice.leaf_netlist(["clk_div", "demux14"])]

    lines.append("* SUPPLIES")
    lines.append("Vdiv vdd_div 0 {vdd}\nVdmx vdd_dmx 0 {vdd}\nVss vss 0 0")

    lines.append("* RESET")
    lines.append(f"Vrst rst_src 0 {pwl_text([(0, 0), (release - EDGE / 2, 0), (release + EDGE / 2, 1)])}")
    lines.append("Rrst rst_src rst_n 100")
    lines.append(f"Cw_rst_n rst_n vss {WIRE}")

    for s in STREAMS:
        lines.append(f"* STREAM {s.upper()}")
        lines.append(f"Vck_{s} ck_src_{s} 0 {pwl_text(clock_pwl(edges[s]))}")
        lines.append(f"Rck_{s} ck_src_{s} clk_{s} 100")
        lines.append(f"Cw_clk_{s} clk_{s} vss {WIRE}")
        lines.append(f"Vpin_div_{s} clk_{s} clk_div_{s} 0")
        lines.append(f"Vpin_dmx_{s} clk_{s} clk_dmx_{s} 0")
        lines.append(f"Vdin_{s} din_src_{s} 0 {pwl_text(data_pwl(edges[s], bits[s]))}")
        lines.append(f"Rdin_{s} din_src_{s} din_{s} 100")
        lines.append(f"Cw_din_{s} din_{s} vss {WIRE}")
        upstream = {"i": "rst_n", "m": "rel_m"}[s] if s in ("i", "m") else f"rst_{dict((b, a) for a, b in CHAIN)[s]}"
        lines.append(f"Xdiv_{s} clk_div_{s} {upstream} rst_{s} div4_{s} c1p5_{s} vdd_div vss clk_div")
        lines.append(f"Xdmx_{s} din_{s} clk_dmx_{s} div4_{s} c1p5_i rst_n "
                     f"d0_{s} d1_{s} d2_{s} d3_{s} vdd_dmx vss demux14")
        for net in [f"rst_{s}", f"div4_{s}", f"c1p5_{s}"]:
            lines.append(f"Cw_{net} {net} vss {WIRE}")
        for k in range(4):
            lines.append(f"Cl_d{k}_{s} d{k}_{s} vss {LOGIC_LOAD + WIRE}")

    lines.append("* MONITOR RELEASE")
    lines.append(monitor_release({"spare_qb": "c1p5_qb", "vdd": "vdd_div"}))

    probes = ["v(rst_n)", "v(rel_m)"]
    for s in STREAMS:
        probes += [f"v(clk_{s})", f"v(din_{s})", f"v(rst_{s})", f"v(div4_{s})", f"v(c1p5_{s})",
                   f"i(vpin_div_{s})", f"i(vpin_dmx_{s})", f"v(xdiv_{s}.ckn)", f"v(xdiv_{s}.run)",
                   f"v(xdmx_{s}.ckn)", f"v(xdmx_{s}.wkp)", f"v(xdmx_{s}.rkp)"]
        probes += [f"v(d{k}_{s})" for k in range(4)]
        probes += [f"v(xdmx_{s}.s{k})" for k in range(4)] + [f"v(xdmx_{s}.w{k})" for k in range(4)]
    probes += ["i(vdiv)", "i(vdmx)"]
    lines.append(f".tran 1p {stop:.6e} 0 2p uic")
    lines.append(".control\nrun\nset filetype=binary\nwrite streams.raw " + " ".join(probes) + "\n.endc\n.end")
    return "\n".join(lines), edges, bits, codes


def crossings(time, wave, level, rising=None):
    above = wave >= level
    index = np.where(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_before(values, t):
    earlier = values[values < t]
    return earlier[-1] if len(earlier) else None


def first_after(values, t):
    later = values[values > t]
    return later[0] if len(later) else None


def edge_margins(changes, edge_times):
    """Smallest time from a data change to the next edge, and from an edge to the next change."""
    setup, hold = np.inf, np.inf
    for t in edge_times:
        before, after = last_before(changes, t), first_after(changes, t)
        if before is not None:
            setup = min(setup, t - before)
        if after is not None:
            hold = min(hold, after - t)
    return setup, hold


def held_excursions(time, wave, edge_times, vdd, before=300e-12, after=400e-12):
    """Largest excursion from its rail of an output that holds its level across each clock edge.

    An output holds across an edge when it sits on the same side of vdd/2 at before and after
    around it; the excursion is the largest distance from that rail inside the span. Returns
    (largest for a held one, largest for a held zero, count of held ones, count of held zeros).
    """
    worst, counts = {1: 0.0, 0: 0.0}, {1: 0, 0: 0}
    for edge in edge_times:
        if edge - before < time[0] or edge + after > time[-1]:
            continue
        first, last = np.interp([edge - before, edge + after], time, wave)
        level = int(first > vdd / 2)
        if level != int(last > vdd / 2):
            continue
        span = (time >= edge - before) & (time <= edge + after)
        values = np.concatenate([[first, last], wave[span]])
        distance = vdd - values.min() if level else values.max()
        worst[level] = max(worst[level], float(distance))
        counts[level] += 1
    return worst[1], worst[0], counts[1], counts[0]


def launch_times(time, wave, edge_times, vdd):
    """Times after the last clock edge at which an output leaves its rail (10%), crosses vdd/2 and
    reaches the other rail (90%), over every change: (earliest 10%, earliest 50%, latest 50%, latest 90%)."""
    rows = []
    for rising in (True, False):
        start, end = (0.1, 0.9) if rising else (0.9, 0.1)
        leaving_all = crossings(time, wave, start * vdd, rising)
        arriving_all = crossings(time, wave, end * vdd, rising)
        for middle in crossings(time, wave, vdd / 2, rising):
            edge, leaving = last_before(edge_times, middle), last_before(leaving_all, middle)
            arriving = first_after(arriving_all, middle)
            if edge is None or leaving is None or arriving is None:
                continue
            rows.append((leaving - edge, middle - edge, arriving - edge))
    if not rows:
        return None
    rows = np.array(rows)
    return float(rows[:, 0].min()), float(rows[:, 1].min()), float(rows[:, 1].max()), float(rows[:, 2].max())


def analyse(data, edges, bits, vdd, release, measure_from):
    time = data["time"]
    half = vdd / 2
    result = {}

    # divider starts
    before = np.searchsorted(time, release - EDGE)
    result["cleared_before_release"] = bool(all(data[f"v(rst_{s})"][before] < half for s in STREAMS))
    starts = {}
    for s in STREAMS:
        rise = crossings(time, data[f"v(div4_{s})"], half, True)
        rise = rise[rise > release]
        if not len(rise):
            starts[s] = None
            continue
        starts[s] = int(np.searchsorted(edges[s], rise[0]) - 1)
    result["start_edge"] = starts
    if all(v is not None for v in starts.values()):
        result["start_phase"] = {s: (starts[s] - starts["i"]) % 4 for s in STREAMS}
        result["start_ok"] = result["cleared_before_release"] and all(
            result["start_phase"][s] == 0 for s in STREAMS)
    else:
        result["start_ok"] = False

    # hop margins at the sync1 capture edge of the receiving divider
    hops = {}
    for source, target in CHAIN:
        launch = crossings(time, data["v(rel_m)" if target == "m" else f"v(rst_{source})"], half, True)
        launch = launch[launch > release]
        capture = crossings(time, data[f"v(xdiv_{target}.ckn)"], half, True)
        if not len(launch):
            hops[f"{source}->{target}"] = None
            continue
        after, before = first_after(capture, launch[0]), last_before(capture, launch[0])
        hops[f"{source}->{target}"] = {"setup_ps": 1e12 * (after - launch[0]), "hold_ps": 1e12 * (launch[0] - before)}
    result["hops"] = hops

    # words at the logic inputs, and the bit alignment of each stream
    words = {}
    for s in STREAMS:
        capture = crossings(time, data[f"v(xdmx_{s}.rkp)"], half, True)
        capture = capture[capture > measure_from]
        samples = []
        for t in capture[:-1]:
            at = np.searchsorted(time, t + 300e-12)
            samples.append([int(data[f"v(d{k}_{s})"][at] > half) for k in range(4)])
        samples = np.array(samples)
        first_edge = [int(np.searchsorted(edges[s], t) - 1) for t in capture[:-1]]
        match = None
        for offset in range(-12, 1):
            expected = np.array([[bits[s][e + offset + k] for k in range(4)] for e in first_edge])
            if len(samples) and np.array_equal(samples, expected):
                match = offset
        words[s] = {"count": int(len(samples)), "aligned": match is not None, "offset": match,
                    "first_bit": None if match is None else int(first_edge[0] + match)}
    result["words"] = words
    if all(w["aligned"] for w in words.values()):
        base = words["i"]["first_bit"]
        result["word_phase"] = {s: (words[s]["first_bit"] - base) % 4 for s in STREAMS}
        result["words_ok"] = all(result["word_phase"][s] == 0 for s in STREAMS)
    else:
        result["words_ok"] = False

    # margins inside each demultiplexer and at the clk1p5 capture
    margins = {"din_to_shift": [np.inf, np.inf], "shift_to_word": [np.inf, np.inf], "retime": [np.inf, np.inf]}
    for s in STREAMS:
        plan = [("din_to_shift", [f"v(din_{s})"], f"v(xdmx_{s}.ckn)"),
                ("shift_to_word", [f"v(xdmx_{s}.s{k})" for k in range(4)], f"v(xdmx_{s}.wkp)"),
                ("retime", [f"v(xdmx_{s}.w{k})" for k in range(4)], f"v(xdmx_{s}.rkp)")]
        for name, sources, clock in plan:
            changes = np.sort(np.concatenate([crossings(time, data[v], half) for v in sources]))
            changes = changes[changes > measure_from - 200e-12]
            edge_times = crossings(time, data[clock], half, True)
            edge_times = edge_times[(edge_times > measure_from) & (edge_times < time[-1] - 700e-12)]
            setup, hold = edge_margins(changes, edge_times)
            margins[name] = [min(margins[name][0], 1e12 * setup), min(margins[name][1], 1e12 * hold)]
    result["margins_ps"] = {k: {"setup": v[0], "hold": v[1]} for k, v in margins.items()}

    # held outputs and launch times at the logic inputs, against clk1p5 at the demultiplexer pins
    capture = crossings(time, data["v(c1p5_i)"], half, True)
    capture = capture[capture > measure_from - 100e-12]
    window = time >= measure_from - 400e-12
    held = {"one_mV": 0.0, "zero_mV": 0.0, "ones": 0, "zeros": 0}
    launch = []
    for s in STREAMS:
        for k in range(4):
            wave = data[f"v(d{k}_{s})"]
            one, zero, ones, zeros = held_excursions(time[window], wave[window], capture, vdd)
            held = {"one_mV": max(held["one_mV"], 1e3 * one), "zero_mV": max(held["zero_mV"], 1e3 * zero),
                    "ones": held["ones"] + ones, "zeros": held["zeros"] + zeros}
            found = launch_times(time[window], wave[window], capture, vdd)
            if found:
                launch.append(found)
    if not launch or not held["ones"] or not held["zeros"]:
        raise SystemExit("the run shows no word change or no held bit at the demultiplexer outputs")
    launch = np.array(launch)
    result["held_outputs"] = held
    result["held_excursion_pct"] = 100 * max(held["one_mV"], held["zero_mV"]) / (1e3 * vdd)
    result["launch_ps"] = {"first_10pct": 1e12 * launch[:, 0].min(), "min_50pct": 1e12 * launch[:, 1].min(),
                           "max_50pct": 1e12 * launch[:, 2].max(), "last_90pct": 1e12 * launch[:, 3].max()}

    # supply current and clock pin charge over whole words
    span = 4 * PERIOD * int((time[-1] - measure_from) / (4 * PERIOD))
    window = (time >= measure_from) & (time <= measure_from + span)
    current = {}
    for name in ["vdiv", "vdmx"]:
        current[name] = -np.trapezoid(data[f"i({name})"][window], time[window]) / span
    result["supply_uA"] = {"five_dividers": 1e6 * current["vdiv"], "five_demultiplexers": 1e6 * current["vdmx"]}
    result["supply_uW"] = 1e6 * vdd * (current["vdiv"] + current["vdmx"])

    pin = {}
    for block in ["div", "dmx"]:
        wave = data[f"i(vpin_{block}_i)"]
        charges = []
        for rise in edges["i"]:
            if measure_from < rise < time[-1] - PERIOD:
                part = (time >= rise - PERIOD / 4) & (time <= rise + PERIOD / 4)
                charges.append(np.trapezoid(wave[part], time[part]))
        pin[block] = 1e15 * np.mean(charges) / vdd
    result["clk_pin_fF"] = {"clk_div": pin["div"], "demux14": pin["dmx"]}
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--hcode", type=int, default=0)
    parser.add_argument("--release", type=float, default=1000.0, help="rst_n release time in ps")
    parser.add_argument("--words", type=int, default=3, help="words checked after hcode settles")
    parser.add_argument("--folder", default=str(ROOT / "build" / "digital"))
    parser.add_argument("--name", default=None)
    arguments = parser.parse_args()

    release = arguments.release * 1e-12
    ramp_start = int((release - START) / PERIOD) + 22
    settled = START + (ramp_start + 10) * PERIOD
    measure_from = settled
    stop = measure_from + (arguments.words + 1.5) * 4 * PERIOD
    name = arguments.name or f"streams_{arguments.corner}_h{arguments.hcode}"
    deck, edges, bits, _ = build_deck(arguments.corner, release, arguments.hcode, stop, ramp_start, {})
    folder = Path(arguments.folder) / name
    spice.run(deck, folder, "streams", minutes=40, stop_time=stop)
    data = spice.read_raw(folder / "streams.raw")
    vdd = spice.corners()[arguments.corner]["vdd"]
    result = analyse(data, edges, bits, vdd, release, measure_from)
    result.update(corner=arguments.corner, hcode=arguments.hcode, release_ps=arguments.release)
    (folder / "result.json").write_text(json.dumps(result, indent=1, default=float))
    print(json.dumps(result, indent=1, default=float))
    print(f"held_excursion_pct = {result['held_excursion_pct']:.2f}")
    for name, value in result["launch_ps"].items():
        print(f"launch_{name}_ps = {value:.1f}")
    ok = result["start_ok"] and result["words_ok"]
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
