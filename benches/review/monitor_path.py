"""Monitor path under an hcode sweep: partner bit of each monitor bit and retiming margin against hcode."""

import argparse
import json
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "digital"))
import review_common as common  # noqa: E402
from streams import monitor_release  # noqa: E402
from review_common import PERIOD, UI, WORD, WIRE, measure, spice  # noqa: E402

CELLS = ["clk_rx", "pi_core", "cml2cmos", "strongarm", "strongarm_mon", "mon_mux", "clk_div", "demux14"]
STREAMS = {"de": "clki", "do": "clkib", "m": "clkm"}
DATA_COMMON_MODE = 0.54
DATA_SWING = 0.10
DATA_OHMS = 600
DATA_EDGE = 20e-12
DECISION_DELAY = 5e-12
TRIM = 32
RELEASE = 1.0e-9
SWEEP_START = 7.0e-9
RAMP_START = 5.5e-9
PROBE_STOP = 2.5e-9
TAIL_WORDS = 3
SLICER_CLOCK_PIN = "{6f*cscale}"
DEMUX_CLOCK_PIN = "{1.5f*cscale}"
LOGIC_PIN = "{0.6f*cscale}"
OFFSETS = range(-6, 9)
WINDOW = 2
WINDOW_BITS = 8
LABELS = {-2: "even n-1", -1: "odd n-1", 0: "even n", 1: "odd n", 2: "even n+1", 3: "odd n+1", 4: "even n+2",
          5: "odd n+2", 6: "even n+3"}


def label(offset):
    return LABELS.get(offset, f"bit 2n{offset:+d}")


def sweep_codes():
    return list(range(64)) + list(range(62, -1, -1))


def change_codes(monitor_offset):
    """hcodes at which the monitor's sampling instant crosses a data bit boundary, from the M clock's
    offset against I at hcode 0: even n to odd n, and odd n to even n + 1."""
    first = (UI / 2 - monitor_offset) / common.STEP
    return [first, first + 32]


def sweep_plan(changes, dwell_cycles, zone_codes, anchor_codes):
    """6 GHz cycles that each sweep entry holds its code.

    A code within zone_codes of a predicted partner change, every anchor_codes-th code and hcode 63
    hold dwell_cycles and are scored. Every other code is passed at one code a cycle and not scored.
    The prediction leaves out the slicers' decision instants, so zones must be wide (seven codes
    off at typical); the default scores every code instead.
    """
    plan = []
    for code in sweep_codes():
        near = any(abs(code - change) <= zone_codes for change in changes)
        plan.append(dwell_cycles if near or code % anchor_codes == 0 or code == 63 else 1)
    return plan


def schedule(first, last, plan):
    """(time, hcode, entry) for sweep entries first..last, and the stop time.

    Entry k holds plan[k] cycles; an entry passed in one cycle carries entry -1 and is not scored.
    A run that starts inside the sweep releases the dividers at hcode 0 and then ramps up to its
    starting code at one code a cycle, unscored as well.
    """
    codes = sweep_codes()

    def scored(index):
        return index if plan[index] > 1 else -1

    if first == 0:
        entries, time = [(0.0, 0, 0)], SWEEP_START
    else:
        entries, time = [(0.0, 0, -1)], RAMP_START
        for code in range(1, codes[first]):
            entries.append((time, code, -1))
            time += PERIOD
        entries.append((time, codes[first], scored(first)))
        time += plan[first] * PERIOD
    for index in range(first + 1, last + 1):
        entries.append((time, codes[index], scored(index)))
        time += plan[index] * PERIOD
    return entries, time + TAIL_WORDS * WORD


# DECK

def data_source(bits, start):
    """PRBS7 as a differential source through DATA_OHMS per side; bit b starts at start + b UI."""
    level = 2 * int(bits[0]) - 1
    points = [(0.0, level)]
    for index, bit in enumerate(bits[1:], start=1):
        new = 2 * int(bit) - 1
        if new != level:
            edge = start + index * UI - DATA_EDGE / 2
            if edge > 0:
                points += [(edge, level), (edge + DATA_EDGE, new)]
            else:
                points = [(0.0, new)]
            level = new

    def side(sign):
        return " ".join(f"{time:.6e} {DATA_COMMON_MODE + sign * value * DATA_SWING / 2:.5f}" for time, value in points)

    return (f"Vdatap datap_src 0 PWL({side(1)})\nRdatap datap_src ctlep {{{DATA_OHMS}*rscale}}\n"
            f"Vdatan datan_src 0 PWL({side(-1)})\nRdatan datan_src ctlen {{{DATA_OHMS}*rscale}}\n")


def build_deck(corner, folder, views, bits, data_start, entries, stop, saved):
    trims = "\n".join(f"Vtr{bit} tr{bit} 0 {'{vdd}' if (TRIM >> bit) & 1 else 0}" for bit in range(5, -1, -1))
    trim_ports = "tr5 tr4 tr3 tr2 tr1 tr0"
    lines = [f"monitor path under an hcode sweep, {corner}", spice.header(corner), common.netlist(CELLS, views),
             "* BENCH SOURCES", common.bench_supplies(corner, folder),
             data_source(bits, data_start),
             f"Vrst rst_src 0 {common.pwl([(0, 0), (RELEASE, 0), (RELEASE + 20e-12, 1)])}",
             "Rrst rst_src rst_n 100",
             common.static_code("pi", 0), common.static_code("pq", 16),
             common.code_sources("h", [(time, code) for time, code, _ in entries]),
             trims, "Vmsel1 msel1 0 0", "Vmsel0 msel0 0 0",
             f"Vrefp vrefp_src 0 {DATA_COMMON_MODE}\nRrefp vrefp_src vrefp 1k",
             f"Vrefn vrefn_src 0 {DATA_COMMON_MODE}\nRrefn vrefn_src vrefn 1k",
             f"Vthp thp_src 0 {DATA_COMMON_MODE}\nRthp thp_src refp 1k",
             f"Vthn thn_src 0 {DATA_COMMON_MODE}\nRthn thn_src refn 1k",
             "",
             "* CLOCKS",
             "Xclkrx ckip ckin ckqp ckqn ci_p ci_n cq_p cq_n nbias vdd vss clk_rx",
             "Xpi_i ci_p ci_n cq_p cq_n pi5 pi4 pi3 pi2 pi1 pi0 pii_p pii_n nbias vdd vss pi_core",
             "Xpi_q ci_p ci_n cq_p cq_n pq5 pq4 pq3 pq2 pq1 pq0 piq_p piq_n nbias vdd vss pi_core",
             "Xpi_m pii_p pii_n piq_p piq_n h5 h4 h3 h2 h1 h0 pim_p pim_n nbias vdd vss pi_core",
             "Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos",
             "Xbuf_q piq_p piq_n clkq clkqb vdd vss cml2cmos",
             "Xbuf_m pim_p pim_n clkm clkmb vdd vss cml2cmos",
             "Cdummy_m clkmb vss {6f*cscale}",
             "* The edge slicers and their demultiplexers are left out; their clock pins stay as loads.",
             f"Cpin_sa_q clkq vss {SLICER_CLOCK_PIN}\nCpin_dmx_q clkq vss {DEMUX_CLOCK_PIN}",
             f"Cpin_sa_qb clkqb vss {SLICER_CLOCK_PIN}\nCpin_dmx_qb clkqb vss {DEMUX_CLOCK_PIN}",
             "",
             "* DATA NET AND SLICERS",
             "Croute_p ctlep vss {10f*wire_scale*cscale}",
             "Croute_n ctlen vss {10f*wire_scale*cscale}",
             f"Xsa_de ctlep ctlen clki {trim_ports} sde_p sde_n vdd vss strongarm",
             f"Xsa_do ctlep ctlen clkib {trim_ports} sdo_p sdo_n vdd vss strongarm",
             "Cref_p vrefp vss {200f*cscale}",
             "Cref_n vrefn vss {200f*cscale}",
             "Xmux ctlep ctlen vrefp vrefn msel1 msel0 mm_p mm_n vdd vss mon_mux",
             f"Xsa_m mm_p mm_n refp refn clkm {trim_ports} sm_p sm_n vdd vss strongarm_mon",
             "Croute_refp refp vss {5f*wire_scale*cscale}",
             "Croute_refn refn vss {5f*wire_scale*cscale}",
             "",
             "* DIVIDERS",
             "Xdiv_i clki rst_n rst_i div_i clk1p5 vdd vss clk_div",
             "Xdiv_q clkq rst_i rst_q div_q spare_q vdd vss clk_div",
             "Xdiv_ib clkib rst_q rst_ib div_ib spare_ib vdd vss clk_div",
             "Xdiv_qb clkqb rst_ib rst_qb div_qb spare_qb vdd vss clk_div",
             "Xdiv_m clkm rel_m rst_m div_m spare_m vdd vss clk_div",
             monitor_release({}),
             "* The edge demultiplexers' div4 and clk1p5 pins stay as loads.",
             f"Cpin_div_q div_q vss {LOGIC_PIN}\nCpin_div_qb div_qb vss {LOGIC_PIN}",
             f"Cpin_c1p5 clk1p5 vss {{1.2f*cscale}}",
             "",
             "* DEMULTIPLEXERS",
             "Xdmx_de sde_p clki div_i clk1p5 rst_i de0 de1 de2 de3 vdd vss demux14",
             "Xdmx_do sdo_p clkib div_ib clk1p5 rst_ib do0 do1 do2 do3 vdd vss demux14",
             "Xdmx_m sm_p clkm div_m clk1p5 rst_m m0 m1 m2 m3 vdd vss demux14",
             ""]
    lines.append("* LOGIC INPUTS AND WIRE LOADS")
    for stream in STREAMS:
        lines += [f"Cl_{stream}{index} {stream}{index} vss {LOGIC_PIN}" for index in range(4)]
    wired = ["ctlep", "ctlen", "ci_p", "ci_n", "cq_p", "cq_n", "pii_p", "pii_n", "piq_p", "piq_n", "pim_p", "pim_n",
             "clki", "clkib", "clkq", "clkqb", "clkm", "clkmb", "sde_p", "sde_n", "sdo_p", "sdo_n", "mm_p", "mm_n",
             "sm_p", "sm_n", "refp", "refn", "rst_n", "rst_i", "rst_q", "rst_ib", "rst_qb", "rst_m", "div_i", "div_q",
             "div_ib", "div_qb", "div_m", "clk1p5", "spare_q", "spare_ib", "spare_qb", "spare_m"]
    wired += [f"{stream}{index}" for stream in STREAMS for index in range(4)]
    lines += [f"Cw_{net} {net} vss {WIRE}" for net in wired]
    lines += [".options method=gear reltol=1e-3 rshunt=1e10",
              f".tran 1p {stop:.6e} 0 3p uic",
              ".save " + " ".join(saved),
              ".control", "set filetype=binary", "run", "write monitor.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines)


def saved_vectors(views):
    saved = ["v(ctlep)", "v(ctlen)", "v(clki)", "v(clkib)", "v(clkm)", "v(clk1p5)", "v(rst_n)", "v(rst_i)",
             "v(rst_ib)", "v(rst_m)", "v(div_i)", "v(div_ib)", "v(div_m)", "v(pim_p)", "v(pim_n)",
             "v(pii_p)", "v(pii_n)", "i(vdd)"]
    saved += [f"v(h{bit})" for bit in range(6)]
    saved += [f"v({stream}{index})" for stream in STREAMS for index in range(4)]
    if "demux14" not in views:
        for stream in STREAMS:
            saved += [f"v(xdmx_{stream}.w{index})" for index in range(4)] + [f"v(xdmx_{stream}.rkp)"]
    return saved


def simulate(deck, folder, name, stop, minutes):
    # A collapsed time step in the CML bias at fast is retried once with a 2 ps step ceiling.
    try:
        log = spice.run(deck, folder, name, minutes=minutes, stop_time=None)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        deck = deck.replace(" 0 3p uic", " 0 2p uic")
        log = spice.run(deck, folder, name, minutes=minutes, stop_time=None)
    (Path(folder) / "monitor.raw").replace(Path(folder) / f"{name}.raw")
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} stopped at {data['time'][-1]:.4e} s, short of {stop:.4e} s")
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    return data, float(found[1]) if found else float("nan")


# DATA PHASE

def circular_phase(times):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / PERIOD)))
    return (angle % (2 * np.pi)) / (2 * np.pi) * PERIOD


def data_start_from_probe(data, vdd, probe_start):
    """Start of bit 0 that centres the even bits on the I clock plus the decision delay, at the slicer pins."""
    time = data["time"]
    clock = common.rising(time, data["v(clki)"], vdd / 2)
    clock = clock[clock > PROBE_STOP - 8 * PERIOD]
    net = common.all_crossings(time, data["v(ctlep)"] - data["v(ctlen)"], 0.0)
    net = net[net > 1e-9]
    if len(clock) < 4 or len(net) < 4:
        raise measure.MeasurementError("the probe run shows no I clock or no data at the slicers")
    net_delay = float(np.median((net - probe_start) % UI))
    centre = circular_phase(clock) + DECISION_DELAY
    monitor = common.rising(time, data["v(clkm)"], vdd / 2)
    monitor = monitor[monitor > PROBE_STOP - 8 * PERIOD]
    if len(monitor) < 4:
        raise measure.MeasurementError("the probe run shows no monitor clock")
    offset = (circular_phase(monitor) - circular_phase(clock) + PERIOD / 2) % PERIOD - PERIOD / 2
    return (centre - UI / 2 - net_delay) % UI - 2 * UI, net_delay, circular_phase(clock), offset


# ANALYSIS

def stream_words(data, vdd, captures):
    time = data["time"]
    words = {}
    for stream in STREAMS:
        values = [measure.sample(time, data[f"v({stream}{index})"], captures + WORD / 2) for index in range(4)]
        words[stream] = np.stack([measure.logic_levels(value, vdd) for value in values], axis=1)
    return words


def word_changes(data, vdd, folder, views):
    """Times at which any bit of each stream's word register changes, and each stream's capture edges."""
    time = data["time"]
    changes, edges = {}, {}
    if "demux14" in views:
        events = common.read_vcd(Path(folder) / "words.vcd")
        for stream in STREAMS:
            changes[stream] = np.sort(np.concatenate([events[f"xdmx_{stream}.w{index}"][0] for index in range(4)]))
            changes[stream] = changes[stream][changes[stream] > 0]
            edges[stream] = common.rising(time, data["v(clk1p5)"], vdd / 2)
    else:
        for stream in STREAMS:
            changes[stream] = np.sort(np.concatenate(
                [common.all_crossings(time, data[f"v(xdmx_{stream}.w{index})"], vdd / 2) for index in range(4)]))
            edges[stream] = common.rising(time, data[f"v(xdmx_{stream}.rkp)"], vdd / 2)
    return changes, edges


def margins_at(changes, edges, start, stop):
    """Setup and hold of each capture edge in [start, stop]: nearest word change before and after."""
    result = []
    for edge in edges[(edges >= start) & (edges <= stop)]:
        before = changes[changes < edge]
        after = changes[changes > edge]
        setup = edge - before[-1] if len(before) else np.inf
        hold = after[0] - edge if len(after) else np.inf
        result.append((edge, setup, hold))
    return result


def analyse_segment(data, vdd, bits, entries, folder, views):
    """Per-entry disagreements against each partner offset, data errors and retiming margins of one run."""
    time = data["time"]
    stop = time[-1]
    released = common.rising(time, data["v(rst_m)"], vdd / 2)
    released = released[released > RELEASE]
    if not len(released):
        raise measure.MeasurementError("the monitor divider was never released")
    captures = common.rising(time, data["v(clk1p5)"], vdd / 2)
    captures = captures[(captures > released[0] + 2 * WORD) & (captures < stop - WORD / 2 - 20e-12)]
    words = stream_words(data, vdd, captures)
    if any((values < 0).any() for values in words.values()):
        raise measure.MeasurementError("a demultiplexer output sat between the rails when sampled")
    if released[0] > entries[1][0]:
        raise measure.MeasurementError("the monitor divider was released after hcode left 0")
    first_scored = min(start for start, _, entry in entries if entry > 0)
    if first_scored < captures[0] + WORD:
        raise measure.MeasurementError("the sweep began before the monitor words were valid")
    even, odd, monitor = (words[stream].reshape(-1) for stream in ("de", "do", "m"))

    # data streams against the sent bits
    interleaved = np.empty(2 * len(even), dtype=int)
    interleaved[0::2], interleaved[1::2] = even, odd
    span = 2 * np.arange(len(even))
    even_errors = [np.count_nonzero(even != bits[first + span]) for first in range(len(bits) - span[-1] - 8)]
    first = int(np.argmin(even_errors))
    odd_errors = {offset: int(np.count_nonzero(odd != bits[first + span + offset]))
                  for offset in range(-7, 8, 2) if first + offset >= 0}
    odd_offset = min(odd_errors, key=odd_errors.get)

    # Entry of each monitor bit: the hcode in force one cycle before the M edge that sampled it. The
    # word captured on a clk1p5 edge was loaded on the last div4 rise before it, one cycle after its
    # latest bit was sampled.
    loads = common.rising(time, data["v(div_m)"], vdd / 2)
    samples = common.rising(time, data["v(clkm)"], vdd / 2)
    starts = np.array([start for start, _, _ in entries])
    numbers = np.array([entry for _, _, entry in entries])
    bit_entry = np.empty(len(monitor), dtype=int)
    for word, capture in enumerate(captures):
        load = loads[loads < capture - 10e-12][-1]
        for position in range(4):
            instant = samples[np.argmin(np.abs(samples - (load - (4 - position) * PERIOD)))]
            bit_entry[4 * word + position] = numbers[np.searchsorted(starts, instant - PERIOD, side="right") - 1]

    scored = sorted(set(int(number) for number in numbers if number >= 0))
    table = {entry: np.zeros(len(OFFSETS), dtype=int) for entry in scored}
    sizes = {entry: 0 for entry in scored}
    for k, entry in enumerate(bit_entry):
        if entry < 0:
            continue
        sizes[entry] += 1
        for column, offset in enumerate(OFFSETS):
            index = 2 * k + offset
            table[entry][column] += int(not 0 <= index < len(interleaved) or monitor[k] != interleaved[index])

    # retiming margins, and the entry of the monitor word on each capture edge
    word_change, capture_edges = word_changes(data, vdd, folder, views)
    margins = {entry: [np.inf, np.inf] for entry in scored}
    stream_margin = {}
    for stream in STREAMS:
        rows = margins_at(word_change[stream], capture_edges[stream], captures[0], captures[-1])
        stream_margin[stream] = [min(row[1] for row in rows), min(row[2] for row in rows)]
        for edge, setup, hold in rows:
            word = int(np.argmin(np.abs(captures - edge)))
            entry = int(bit_entry[4 * word + 3])
            if entry >= 0 and abs(captures[word] - edge) < WORD / 2:
                margins[entry] = [min(margins[entry][0], setup), min(margins[entry][1], hold)]
    return {"entries": scored, "codes": {int(e): int(c) for _, c, e in entries if e >= 0}, "table": table,
            "sizes": sizes, "margins": margins, "stream_margin": stream_margin,
            "data_errors": int(even_errors[first]) + odd_errors[odd_offset], "data_bits": int(2 * len(even)),
            "odd_offset": int(odd_offset), "words": int(len(captures))}


def save_segment(segment, path):
    text = dict(segment)
    text["table"] = {str(entry): values.tolist() for entry, values in segment["table"].items()}
    for key in ("sizes", "margins"):
        text[key] = {str(entry): value for entry, value in segment[key].items()}
    path.write_text(json.dumps(text))


def load_segment(path):
    segment = json.loads(path.read_text())
    segment["table"] = {int(entry): np.array(values) for entry, values in segment["table"].items()}
    for key in ("sizes", "margins", "codes"):
        segment[key] = {int(entry): value for entry, value in segment[key].items()}
    return segment


def track(segment):
    """Partner offset per entry from a window of neighbouring entries of one run.

    It may move by one bit an entry. An offset elsewhere that fits the window far better than the
    tracked one is taken and counted as a jump. The window reaches far enough either side to hold
    about WINDOW_BITS monitor bits.
    """
    entries, table, sizes = segment["entries"], segment["table"], segment["sizes"]
    reach = max(WINDOW, int(np.ceil(WINDOW_BITS / max(1, np.median([sizes[e] for e in entries])))))
    partner, jumps, previous = {}, [], None
    for position, entry in enumerate(entries):
        window = entries[max(0, position - reach):position + reach + 1]
        errors = sum(table[e] for e in window)
        bits = sum(sizes[e] for e in window)
        if previous is None:
            best = int(np.argmin(errors))
        else:
            near = [column for column in (previous - 1, previous, previous + 1) if 0 <= column < len(OFFSETS)]
            best = min(near, key=lambda column: (errors[column], column != previous))
            anywhere = int(np.argmin(errors))
            if errors[best] > 0.25 * bits and errors[anywhere] <= 0.1 * bits:
                jumps.append(entry)
                best = anywhere
            elif errors[best] > 0.25 * bits:
                best = previous
        partner[entry] = OFFSETS[best]
        previous = best
    return partner, jumps


def logic_choice(segment):
    """The logic's pick among even n, odd n and even n+1 from one entry alone, holding on ties or above 25 %."""
    choice, previous = {}, None
    for entry in segment["entries"]:
        own = np.array([segment["table"][entry][OFFSETS.index(offset)] for offset in (0, 1, 2)])
        pick = int(np.argmin(own))
        if previous is not None and (np.count_nonzero(own == own[pick]) > 1
                                     or own[pick] > 0.25 * segment["sizes"][entry]):
            pick = previous
        choice[entry] = (0, 1, 2)[pick]
        previous = pick
    return choice


def merge(segments):
    rows, changes, jumps = [], [], []
    last_partner = last_entry = None
    for number, segment in enumerate(segments):
        partner, segment_jumps = track(segment)
        choice = logic_choice(segment)
        jumps += segment_jumps
        for position, entry in enumerate(segment["entries"]):
            if number > 0 and position == 0 and entry == 0:
                continue
            resumed = number > 0 and position == 0
            gap = resumed and segment["first"] != segments[number - 1]["last"]
            if last_partner is not None and partner[entry] != last_partner:
                changes.append({"entry": entry, "hcode": segment["codes"][entry],
                                "direction": "up" if 0 < entry <= 63 else "down", "from": label(last_partner),
                                "to": label(partner[entry]), "after_ramp": resumed, "across_entries_not_run": gap,
                                "across_unscored_codes": last_entry is not None and entry - last_entry > 1})
            last_partner, last_entry = partner[entry], entry
            errors = segment["table"][entry]
            rows.append({"run": number, "entry": entry, "hcode": segment["codes"][entry],
                         "direction": "start" if entry == 0 and number == 0 else
                         ("up" if 0 < entry <= 63 else "down") + (" (after ramp)" if resumed else ""),
                         "bits": segment["sizes"][entry],
                         "errors_even_n": int(errors[OFFSETS.index(0)]), "errors_odd_n": int(errors[OFFSETS.index(1)]),
                         "errors_even_n1": int(errors[OFFSETS.index(2)]), "logic_choice": label(choice[entry]),
                         "partner": label(partner[entry]), "partner_offset": partner[entry],
                         "setup_ps": round(1e12 * segment["margins"][entry][0], 1),
                         "hold_ps": round(1e12 * segment["margins"][entry][1], 1)})
    stream_margin = {stream: [min(s["stream_margin"][stream][0] for s in segments),
                              min(s["stream_margin"][stream][1] for s in segments)] for stream in STREAMS}
    minimum = min(min(values) for values in stream_margin.values())
    steps = []
    offsets = [row["partner_offset"] for row in rows]
    steps = [abs(b - a) for a, b in zip(offsets[:-1], offsets[1:])]
    return {
        "monitor_partner_changes": sum(not change["across_entries_not_run"] for change in changes),
        "partner_changes": changes,
        "partner_jumps": jumps,
        "partner_changes_across_unscored_codes": sum(change["across_unscored_codes"] for change in changes),
        "largest_partner_step_bits": max(steps) if steps else 0,
        "entries_outside_logic_candidates": int(sum(offset not in (0, 1, 2) for offset in offsets)),
        "min_retiming_margin_ps": round(1e12 * minimum, 1),
        "retiming_margin_ps": {stream: {"setup": round(1e12 * values[0], 1), "hold": round(1e12 * values[1], 1)}
                               for stream, values in stream_margin.items()},
        "data_errors": sum(s["data_errors"] for s in segments), "data_bits": sum(s["data_bits"] for s in segments),
        "odd_offset_bits": sorted(set(s["odd_offset"] for s in segments)),
        "rows": rows,
    }


def table_text(result):
    lines = [f"{'run':>3} {'entry':>5} {'hcode':>5} {'dir':>18} {'bits':>4} {'e(n)':>4} {'o(n)':>4} {'e(n+1)':>6} "
             f"{'logic':>9} {'partner':>9} {'setup_ps':>9} {'hold_ps':>8}"]
    for row in result["rows"]:
        lines.append(f"{row['run']:>3} {row['entry']:>5} {row['hcode']:>5} {row['direction']:>18} {row['bits']:>4} "
                     f"{row['errors_even_n']:>4} {row['errors_odd_n']:>4} {row['errors_even_n1']:>6} "
                     f"{row['logic_choice']:>9} {row['partner']:>9} {row['setup_ps']:>9} {row['hold_ps']:>8}")
    return "\n".join(lines)


def run_piece(task):
    """Simulate and score one run of the sweep; CPU time is that of this worker's ngspice child."""
    corner, run_folder, views, bits, data_start, (first, last), plan, saved, minutes = task
    views = set(views)
    vdd = common.vdd_of(corner)
    entries, stop = schedule(first, last, plan)
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = build_deck(corner, run_folder, views, bits, data_start, entries, stop, saved)
    digests = common.cell_digests(CELLS, views)
    if "demux14" in views:
        names = " ".join(f"xdmx_{stream}.w{index}" for stream in STREAMS for index in range(4))
        deck = deck.replace("write monitor.raw", f"write monitor.raw\neprvcd {names} > words.vcd")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    data, _ = simulate(deck, run_folder, "sweep", stop, minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    segment = analyse_segment(data, vdd, bits, entries, run_folder, views)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    segment.update(cpu_seconds=cpu, stop_ns=stop * 1e9, first=first, last=last, cells=digests)
    save_segment(segment, run_folder / "segment.json")


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = result["rows"]
    position = np.arange(len(rows))
    figure, axes = plt.subplots(2, 1, figsize=(11, 7), sharex=True)
    axes[0].step(position, [row["partner_offset"] for row in rows], where="mid")
    axes[0].set_yticks(sorted(set(row["partner_offset"] for row in rows) | {0, 1, 2}))
    axes[0].set_yticklabels([label(offset) for offset in axes[0].get_yticks()])
    axes[0].set_ylabel("partner")
    axes[1].plot(position, [row["setup_ps"] for row in rows], ".", label="setup")
    axes[1].plot(position, [row["hold_ps"] for row in rows], ".", label="hold")
    axes[1].axhline(150, color="k", linewidth=0.8)
    axes[1].set_ylabel("retiming margin (ps)")
    axes[1].legend()
    ticks = position[::8]
    axes[1].set_xticks(ticks)
    axes[1].set_xticklabels([f"{rows[t]['hcode']}{'u' if rows[t]['entry'] <= 63 else 'd'}" for t in ticks])
    axes[1].set_xlabel("hcode (u: up, d: down), in sweep order")
    for axis in axes:
        axis.grid(True)
    figure.savefig(path, dpi=90)


def split(count, plan):
    """count runs over the whole sweep with the shortest longest run, broken at unscored entries if any."""
    import itertools
    last = len(sweep_codes()) - 1
    breaks = [index for index in range(1, last) if plan[index] == 1] or list(range(1, last))
    best, best_stop = None, np.inf
    for marks in itertools.combinations(breaks, count - 1):
        ends = [0, *marks, last]
        pieces = list(zip(ends[:-1], ends[1:]))
        longest = max(schedule(first, end, plan)[1] for first, end in pieces)
        if longest < best_stop:
            best, best_stop = pieces, longest
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--dwell-cycles", type=int, default=2, help="6 GHz cycles a scored code is held")
    parser.add_argument("--zone-codes", type=int, default=64, help="codes either side of a predicted partner "
                        "change that are scored; 64 scores every code")
    parser.add_argument("--anchor-codes", type=int, default=8, help="every this many codes is scored as well")
    parser.add_argument("--segments", type=int, default=1, help="runs the whole sweep is split into")
    parser.add_argument("--pieces", default=None, help="sweep entries of each run instead, e.g. 0-39,63-87; entry "
                        "k is hcode k up to 63 and 126 - k on the way down")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, at most 4")
    parser.add_argument("--runs", default=None, help="comma list of the runs to simulate; every finished run of "
                        "the folder is reported")
    parser.add_argument("--data-phase-ps", type=float, default=None,
                        help="I clock phase at the slicers; measured by a short probe run when left out")
    parser.add_argument("--behavioural", default="none", help="'all' or a comma list of cells to take from "
                        "tests/behavioural")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--minutes", type=float, default=170)
    arguments = parser.parse_args()
    views = common.parse_views(arguments.behavioural, CELLS)
    tag = "behavioural" if views else "transistor"
    folder = Path(arguments.folder or common.BUILD / f"monitor_{arguments.corner}_{tag}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = common.vdd_of(arguments.corner)
    saved = saved_vectors(views)
    full = [max(2, arguments.dwell_cycles)] * len(sweep_codes())
    longest = schedule(0, len(full) - 1, full)[1] + 64 * PERIOD
    bits = measure.prbs7(int(longest / UI) + 8)

    # data phase at the slicer pins and the monitor clock's offset, measured once for the folder
    probe_cpu = 0.0
    phase_file = folder / "probe" / "phase.json"
    if arguments.data_phase_ps is None and phase_file.exists():
        data_start, net_delay, clock_phase, monitor_offset, probe_cpu = json.loads(phase_file.read_text())
    elif arguments.data_phase_ps is None:
        deck = build_deck(arguments.corner, folder / "probe", views, bits, 0.0, [(0.0, 0, 0)], PROBE_STOP, saved)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        probe, _ = simulate(deck, folder / "probe", "probe", PROBE_STOP, 30)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        probe_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        data_start, net_delay, clock_phase, monitor_offset = data_start_from_probe(probe, vdd, 0.0)
        phase_file.write_text(json.dumps([data_start, net_delay, clock_phase, monitor_offset, probe_cpu]))
    else:
        clock_phase, net_delay, monitor_offset = arguments.data_phase_ps * 1e-12, 8e-12, 0.0
        data_start = (clock_phase + DECISION_DELAY - UI / 2 - net_delay) % UI - 2 * UI

    changes = change_codes(monitor_offset)
    plan = sweep_plan(changes, arguments.dwell_cycles, arguments.zone_codes, arguments.anchor_codes)
    if arguments.pieces:
        pieces = [tuple(int(end) for end in piece.split("-")) for piece in arguments.pieces.split(",")]
    else:
        pieces = split(arguments.segments, plan)

    if arguments.runs is None:
        selected = range(len(pieces))
    else:
        selected = [int(number) for number in arguments.runs.split(",") if number not in ("", "none")]
    tasks = [(arguments.corner, folder / f"run_{number}", sorted(views), bits, data_start, pieces[number],
              plan, saved, arguments.minutes) for number in selected]
    with ProcessPoolExecutor(max_workers=max(1, min(4, arguments.jobs))) as pool:
        list(pool.map(run_piece, tasks))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    segments, missing = [], []
    for number, (first, last) in enumerate(pieces):
        saved_result = folder / f"run_{number}" / "segment.json"
        if saved_result.exists():
            segments.append(load_segment(saved_result))
        else:
            missing.append(f"{first}..{last}")
    if not segments:
        raise SystemExit("no run of this sweep has finished")
    result = merge(segments)
    result.update(corner=arguments.corner, views=sorted(views) or "transistors", folder=str(folder),
                  dwell_cycles=arguments.dwell_cycles, zone_codes=arguments.zone_codes,
                  anchor_codes=arguments.anchor_codes, monitor_offset_ps=round(1e12 * monitor_offset, 1),
                  predicted_change_codes=[round(change, 1) for change in changes],
                  scored_entries=sum(cycles > 1 for cycles in plan), net_delay_ps=round(1e12 * net_delay, 1),
                  clock_i_phase_ps=round(1e12 * clock_phase, 1), probe_cpu_seconds=round(probe_cpu, 1),
                  runs=[{"entries": f"{s['first']}..{s['last']}", "stop_ns": round(s["stop_ns"], 2),
                         "cpu_seconds": round(s["cpu_seconds"], 1), "words": s["words"]} for s in segments],
                  entries_not_run=missing,
                  same_cells_in_every_run=all(s.get("cells") == segments[0].get("cells") for s in segments),
                  cpu_seconds=round(probe_cpu + sum(s["cpu_seconds"] for s in segments), 1),
                  process_cpu_seconds=round(usage.ru_utime + usage.ru_stime, 1))
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    (folder / "table.txt").write_text(table_text(result) + "\n")
    plot(result, folder / "sweep.png")

    print(table_text(result))
    print("partner changes: " + ", ".join(f"{c['direction']} hcode {c['hcode']}: {c['from']} -> {c['to']}"
                                          + (" (across entries not run)" if c["across_entries_not_run"] else "")
                                          for c in result["partner_changes"]))
    print(f"data_errors = {result['data_errors']} of {result['data_bits']}, odd word offset "
          f"{result['odd_offset_bits']} bits")
    print(f"retiming margin by stream (ps): {json.dumps(result['retiming_margin_ps'])}")
    print(f"entries_outside_logic_candidates = {result['entries_outside_logic_candidates']}")
    print(f"largest_partner_step_bits = {result['largest_partner_step_bits']}")
    print(f"partner_jumps = {len(result['partner_jumps'])}")
    print(f"partner_changes_across_unscored_codes = {result['partner_changes_across_unscored_codes']}")
    print(f"scored_codes = {result['scored_entries']} of {len(sweep_codes())}, {result['dwell_cycles']} cycles each, "
          f"partner changes predicted near hcode {result['predicted_change_codes']}")
    print("runs: " + json.dumps(result["runs"]))
    print(f"cpu_seconds = {result['cpu_seconds']} (probe {result['probe_cpu_seconds']}, all ngspice processes "
          f"{result['process_cpu_seconds']})")
    if missing:
        print(f"sweep entries not run: {', '.join(missing)}")
    if not result["same_cells_in_every_run"]:
        print("the cells changed between runs: " + json.dumps([s.get("cells") for s in segments]))
    print(f"monitor_partner_changes = {result['monitor_partner_changes']}")
    print(f"min_retiming_margin_ps = {result['min_retiming_margin_ps']}")


if __name__ == "__main__":
    main()
