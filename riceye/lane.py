"""Lane bench: PRBS7 through pads and channel into rx_lane."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from riceye import measure, spice

ROOT = spice.ROOT
UI = 1 / 12e9
STEP = 2 * UI / 64
LEAF_CELLS = ["rx_term", "ctle_stage", "bias_gen", "clk_rx", "pi_core", "cml2cmos", "strongarm", "strongarm_mon",
              "mon_mux", "clk_div", "demux14", "rdac", "idac"]

# Bench settings
TX_SWING = 0.5            # V differential peak to peak into a matched load
TX_COMMON_MODE = 0.45
TX_EDGE = 25e-12
CLOCK_COMMON_MODE = 0.5
CLOCK_SWING = 0.3         # V single ended peak to peak
CLOCK_EDGE = 25e-12
VREF = 63.5e-3
VREF_COMMON_MODE = 0.55
RELEASE = 0.3e-9          # reset release of the dividers
SETTLE = 2.7e-9           # words before this are not compared: channel delay, then the demultiplexer pipeline
HCODE = 32
VCODE = 64
ICODE = 25
TRIM = 32
PULSE_SPAN = 28           # UI of pulse response fitted, channel delay included


def gray(value):
    return value ^ (value >> 1)


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def parse_vdd(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    if not found:
        raise spice.SimulationError("the corner header sets no vdd")
    return float(found[-1])


# DECK

def transmitter(bits, start):
    """Two PWL sources behind 50 ohm each, 25 ps linear edges.

    Each side swings TX_SWING peak to peak open circuit, which halves into a
    matched load, so the load sees TX_SWING peak to peak differential.
    """
    level = 2 * int(bits[0]) - 1
    points = [(0.0, level)]
    for index, bit in enumerate(bits[1:], start=1):
        new = 2 * int(bit) - 1
        if new != level:
            edge = start + index * UI
            points += [(edge, level), (edge + TX_EDGE, new)]
            level = new

    def pwl(sign):
        return " ".join(f"{time:.6e} {TX_COMMON_MODE + sign * value * TX_SWING / 2:.6f}" for time, value in points)

    return (f"Vtxp txp_o 0 PWL({pwl(1)})\nRtxp txp_o txp 50\n"
            f"Vtxn txn_o 0 PWL({pwl(-1)})\nRtxn txn_o txn 50\n")


def clock_source(name, positive, negative, delay):
    high, low = CLOCK_COMMON_MODE + CLOCK_SWING / 2, CLOCK_COMMON_MODE - CLOCK_SWING / 2
    period = 2 * UI
    width = period / 2 - CLOCK_EDGE
    return (f"V{name}p {positive}_o 0 PULSE({low} {high} {delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6e} {period:.6e})\n"
            f"R{name}p {positive}_o {positive} 50\n"
            f"V{name}n {negative}_o 0 PULSE({high} {low} {delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6e} {period:.6e})\n"
            f"R{name}n {negative}_o {negative} 50\n")


def control_sources(pi_code):
    settings = {"pi": bits_of(gray(pi_code % 64), 6), "pq": bits_of(gray((pi_code + 16) % 64), 6),
                "h": bits_of(gray(HCODE), 6), "vc": bits_of(VCODE, 7), "ic": bits_of(ICODE, 6)}
    for trim in ("tde", "tdo", "tee", "teo", "tm"):
        settings[trim] = bits_of(TRIM, 6)
    lines = []
    for prefix, values in settings.items():
        width = len(values)
        for position, value in enumerate(values):
            node = f"{prefix}{width - 1 - position}"
            lines.append(f"V{node} {node} 0 {'{vdd}' if value else '0'}")
    lines += ["Vcal cal 0 0", "Vmsel1 msel1 0 0", "Vmsel0 msel0 0 0"]
    return "\n".join(lines) + "\n"


LANE_PORTS = None


def lane_ports():
    text = (ROOT / "cells" / "rx_lane.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+rx_lane\s+(.*?)\n(?!\+)", text)
    if not found:
        raise spice.SimulationError("cells/rx_lane.sp holds no rx_lane subcircuit")
    return found[1].replace("\n+", " ").split()


def deck(header, netlist, channel, bits, pi_code, stop, saved):
    ports = lane_ports()
    lines = ["riceye lane bench", header, netlist, channel, (ROOT / "cells" / "rx_lane.sp").read_text(),
             "* BENCH",
             "Vdd vdd 0 {vdd}",
             "Vbench vbench 0 {vdd}",
             "Iref vbench iref 20u",
             transmitter(bits, 0.0),
             "Xchannel txp txn inp inn 0 channel",
             clock_source("cki", "ckip", "ckin", 0.0),
             clock_source("ckq", "ckqp", "ckqn", UI / 2),
             f"Vrefp vrefp_o 0 {VREF_COMMON_MODE + VREF / 2}\nRrefp vrefp_o vrefp 1k",
             f"Vrefn vrefn_o 0 {VREF_COMMON_MODE - VREF / 2}\nRrefn vrefn_o vrefn 1k",
             f"Vrst rst_n 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 20e-12:.6e} {{vdd}})",
             control_sources(pi_code),
             "Xlane " + " ".join("0" if port == "vss" else port for port in ports) + " rx_lane",
             f".tran 1p {stop:.6e} 0 2p",
             # KLU and a 1 Gohm shunt on every node: dynamic storage nodes and MOS capacitors leave the
             # operating point matrix singular without the shunt, and KLU is faster at this size
             ".options method=gear reltol=2e-3 klu rshunt=1e9",
             ".control",
             "run",
             f"write lane.raw {' '.join(saved)}",
             ".endc",
             ".end"]
    return "\n".join(lines)


SAVED = ["v(xlane.ctlep)", "v(xlane.ctlen)", "v(xlane.clki)", "v(xlane.clkib)", "v(clk1p5)", "i(vdd)",
         *[f"v({stream}{index})" for stream in ("de", "do") for index in range(4)]]


def simulate(folder, name, header, netlist, channel, bits, pi_code, stop):
    stop = float(f"{stop:.6e}")
    text = deck(header, netlist, channel, bits, pi_code, stop, SAVED)
    spice.run(text, folder, name=name, minutes=30, stop_time=None)
    raw = Path(folder) / "lane.raw"
    if not raw.exists():
        raise spice.SimulationError(f"the lane run in {folder} wrote no waveforms")
    data = spice.read_raw(raw)
    raw.rename(Path(folder) / f"{name}.raw")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"the lane run stopped at {data['time'][-1]:.4e} s, short of {stop:.4e} s")
    return data


# SAMPLING PHASE

def pulse_response(time, differential, bits, start, stop):
    """Least-squares single-bit response h[j] (j in STEP units after launch) of the CTLE output."""
    per_ui = int(round(UI / STEP))
    length = PULSE_SPAN * per_ui
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1
    response = np.zeros(length)
    first, last = int(np.ceil(start / STEP)), int(np.floor(stop / STEP))
    grid = np.arange(first, last)
    values = np.interp(grid * STEP, time, differential)
    for phase in range(per_ui):
        rows = grid[grid % per_ui == phase]
        samples = values[grid % per_ui == phase]
        bit_index = rows // per_ui
        matrix = np.ones((len(rows), PULSE_SPAN + 1))
        for cursor in range(PULSE_SPAN):
            source = bit_index - cursor
            # before the first bit the transmitter holds the first bit's level
            matrix[:, cursor] = symbols[np.clip(source, 0, len(symbols) - 1)]
        solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
        response[phase + per_ui * np.arange(PULSE_SPAN)] = solution[:PULSE_SPAN]
    return response


def best_sampling_delay(response):
    """Delay after launch, in STEP units, with the widest peak-distortion eye."""
    per_ui = int(round(UI / STEP))
    best, best_eye = 0, -np.inf
    for index in range(len(response)):
        cursors = response[index % per_ui::per_ui]
        main = response[index]
        eye = main - (np.sum(np.abs(cursors)) - abs(main))
        if eye > best_eye:
            best, best_eye = index, eye
    return best, best_eye


def decision_instants(time, clock, vdd, offset, start, stop):
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    instants = edges + offset
    return instants[(instants > start) & (instants < stop)]


def code_for(instants, target_delay):
    """Interpolator code that moves decision instants onto launch + target_delay (modulo one UI)."""
    error = np.angle(np.mean(np.exp(2j * np.pi * (instants - target_delay) / UI))) / (2 * np.pi) * UI
    shift = (-error) % UI
    return int(round(shift / STEP)) % 64, error


# RECEIVED BITS

def received_bits(data, vdd, start):
    time = data["time"]
    captures = measure.crossings(time, data["v(clk1p5)"], vdd / 2, rising=True)
    captures = captures[captures > start]
    if len(captures) < 3:
        raise spice.SimulationError("clk1p5 gave fewer than three capture edges")
    instants = captures[1:] - 20e-12
    words = []
    for index in range(4):
        even = measure.logic_levels(measure.sample(time, data[f"v(de{index})"], instants), vdd)
        odd = measure.logic_levels(measure.sample(time, data[f"v(do{index})"], instants), vdd)
        words.append((even, odd))
    stream = []
    for word in range(len(instants)):
        for index in range(4):
            stream += [words[index][0][word], words[index][1][word]]
    return np.array(stream)


# MAIN

def run(corner, folder, header, netlist, channel, decision_offset, bits_sent=186, probe_bits=60, energy=True, plot=None,
        views="transistor lane"):
    folder = Path(folder)
    vdd = parse_vdd(header)
    bits = measure.prbs7(bits_sent)
    results = {}

    # phase from a short run at code 0
    probe_stop = probe_bits * UI
    first = simulate(folder, "probe", header, netlist, channel, bits[:probe_bits + PULSE_SPAN], 0, probe_stop)
    differential = first["v(xlane.ctlep)"] - first["v(xlane.ctlen)"]
    fit_start = 1.8e-9
    response = pulse_response(first["time"], differential, bits, fit_start, probe_stop)
    delay_steps, peak_eye = best_sampling_delay(response)
    target = delay_steps * STEP
    instants = np.concatenate([decision_instants(first["time"], first[f"v(xlane.{clock})"], vdd, decision_offset,
                                                 fit_start, probe_stop) for clock in ("clki", "clkib")])
    pi_code, phase_error = code_for(instants, target)
    results.update(pulse_peak_mv=response.max() * 1e3, pulse_delay_ps=target * 1e12, pi_code=pi_code,
                   probe_phase_error_ps=phase_error * 1e12, decision_offset_ps=decision_offset * 1e12)

    # lane run
    stop = bits_sent * UI
    data = simulate(folder, "lane", header, netlist, channel, bits, pi_code, stop)
    time = data["time"]
    received = received_bits(data, vdd, SETTLE)
    errors, compared, offset = measure.compare_bits(bits, received, max_offset=60)
    differential = data["v(xlane.ctlep)"] - data["v(xlane.ctlen)"]
    window_end = stop - 2 * UI
    instants = np.sort(np.concatenate([decision_instants(time, data[f"v(xlane.{clock})"], vdd, decision_offset,
                                                         SETTLE, window_end) for clock in ("clki", "clkib")]))
    indices = np.rint((instants - target) / UI).astype(int)
    keep = (indices >= 0) & (indices < len(bits))
    samples = measure.sample(time, differential, instants[keep])
    height = measure.eye_height(samples, bits[indices[keep]])
    _, sampling_error = code_for(instants, target)
    if plot:
        from riceye import plots
        plots.eye(plot, time, differential, instants, height,
                  f"CTLE output at {corner}, PRBS7, {len(instants)} decisions, {views}")
    results.update(prbs_errors=errors, prbs_bits=compared, prbs_offset_bits=offset, eye_height_mv=height * 1e3,
                   sampling_error_ps=sampling_error * 1e12)
    if energy:
        per_bit = measure.energy_per_bit(time, -data["i(vdd)"], vdd, SETTLE, time[-1], UI)
        results["energy_pj_per_bit"] = per_bit * 1e12
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m riceye.lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", action="store_true",
                        help="use the test views of tests/behavioural, whose supply current means nothing")
    parser.add_argument("--transistor", default="",
                        help="with --behavioural, comma-separated blocks that keep their transistor cells")
    parser.add_argument("--channel", default=str(ROOT / "channel" / "channel.sp"))
    parser.add_argument("--decision-offset-ps", type=float, default=None)
    parser.add_argument("--plot", help="write the CTLE-output eye to this PNG")
    parser.add_argument("--bits", type=int, default=186, help="bits sent in the lane run")
    args = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        else:
            header = spice.header(args.corner)
        if args.behavioural:
            kept = set(filter(None, args.transistor.split(",")))
            if kept - set(LEAF_CELLS):
                raise spice.SimulationError(f"no such blocks: {', '.join(sorted(kept - set(LEAF_CELLS)))}")
            netlist = "\n".join(Path(ROOT, "cells" if name in kept else "tests/behavioural", f"{name}.sp").read_text()
                                 for name in LEAF_CELLS)
        elif os.environ.get("SIGNOFF_NETLIST"):
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            netlist = spice.leaf_netlist(LEAF_CELLS)
        channel = Path(args.channel).read_text()
        if ".subckt channel" not in channel.lower():
            raise spice.SimulationError(f"{args.channel} holds no channel subcircuit")
        folder = Path(args.folder or ROOT / "build" / "lane" / args.corner)
        if args.decision_offset_ps is not None:
            offset = args.decision_offset_ps * 1e-12
        else:
            from riceye import slicer
            offset = slicer.decision_offset(args.corner)
        results = run(args.corner, folder, header, netlist, channel, offset, bits_sent=args.bits, energy=not args.behavioural,
                      plot=args.plot, views="behavioural test views" if args.behavioural else "transistor lane")
    except (OSError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
