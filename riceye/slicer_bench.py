"""Slicer sign-off bench: residual offset after the logic's own trim search over the lane's mismatch seeds."""

import argparse
import json
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from riceye import mismatch, searches, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches" / "slicers"
LANE_CELLS = ["rx_term", "ctle_stage", "bias_gen", "clk_rx", "pi_core", "cml2cmos", "strongarm", "strongarm_mon",
              "mon_mux", "clk_div", "demux14", "rdac", "idac"]
FRONT_CELLS = ["rx_term", "ctle_stage", "bias_gen", "strongarm", "strongarm_mon", "mon_mux"]
DECK_CELLS = ["ctle_stage", "bias_gen", "cml2cmos", "strongarm", "strongarm_mon", "mon_mux"]

SEEDS = tuple(range(1, 33))
SIGMA_ONE_FIN = 15e-3
SLICERS = searches.SLICERS
INSTANCES = {"de": "xsa_de", "do": "xsa_do", "ee": "xsa_ee", "eo": "xsa_eo", "m": "xsa_m"}
OUTPUTS = {"de": "sde", "do": "sdo", "ee": "see", "eo": "seo", "m": "sm"}
CLOCKS = {"de": "clki", "do": "clkib", "ee": "clkq", "eo": "clkqb", "m": "clkm"}
KINDS = {"data": ("de", "do"), "edge": ("ee", "eo"), "monitor": ("m",)}
CELL_OF = {"de": "strongarm", "do": "strongarm", "ee": "strongarm", "eo": "strongarm", "m": "strongarm_mon"}
CELL_SLICERS = {"strongarm": ("de", "do", "ee", "eo"), "strongarm_mon": ("m",)}

# BENCH CLOCKS AND TRANSIENT
PERIOD = 1 / 6e9
# The I source starts 1.44 ps into the first whole 2 ps step, as a start at 12 ps did with the draw
# stepped in, so every clock crossing keeps its phase to the time grid.
FIRST_EDGE = 4e-12        # first rising zero crossing of the I source
CLOCK_SWING = 0.35        # V peak to peak on each side, between the interpolator's slow and typical swings
MONITOR_DELAY = 33e-12    # clkm after clki at hcode 0, from the interpolator tables
MAX_STEP = 2e-12
# Trapezoidal integration at a 2 ps ceiling lands within 0.4 mV of a 1 ps run, where gear is
# 1.4 mV off for the monitor.
OPTIONS = ".options method=trap reltol=2e-3 klu rshunt=1e9"
CHUNK = 4
WORKERS = 4               # decks run side by side to cut a point's wall time
READ_WINDOW = 35e-12      # imbalance read from each clock crossing on
STOP_MARGIN = 3e-12       # after the last crossing's read window, for clock crossings that move between decks
TAU_STEP = 0.25e-12
IMBALANCE_LIMIT = 0.2     # of vdd: the pair is read where the larger imbalance first reaches this

# LEVELS (V AT THE CTLE NET)
UNTRIMMED_LEVELS = (-6e-3, 6e-3)
FIRST_SPAN = 45e-3        # a first estimate only places the levels of the second pair
REFINE_BEYOND = 9e-3      # untrimmed thresholds this far out are measured again at levels beside them
REFINE_HALF = 3e-3
REFINE_WIDTH = 6e-3       # predicted thresholds of slicers sharing a copy lie within this of each other
END_GUESS_LEVELS = (-36e-3, 36e-3)
END_REFINE_HALF = 3e-3
MIDDLE_LEVELS = (-2.5e-3, 2.5e-3)
EXTRAPOLATION_LIMIT = 15e-3
SEARCH_ROUNDS = 4
NOISE_MV = searches.NOISE_MV
SEARCH_SEED = 1


class BenchError(RuntimeError):
    pass


# SETUP

class Setup:
    """Header, netlist and scales of one point, from signoff's environment or from the command line."""

    def __init__(self, corner, folder, wire_scale=None, rscale=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        overrides = {}
        for name, given in (("wire_scale", wire_scale), ("rscale", rscale)):
            value = os.environ.get(f"SIGNOFF_{name.upper()}") or given
            if value is not None:
                overrides[name] = float(value)
        self.overrides = overrides
        header_path = os.environ.get("SIGNOFF_HEADER")
        if header_path:
            if not Path(header_path).is_file():
                raise BenchError(f"SIGNOFF_HEADER points at a missing file {header_path}")
            self.header = f".include {header_path}\n"
            header_text = Path(header_path).read_text()
        else:
            if corner not in spice.corners():
                raise BenchError(f"no corner {corner} in {spice.LIMITS.name}")
            self.header = spice.header(corner, **overrides)
            header_text = self.header
        self.header += "".join(f".param {name}={value}\n" for name, value in overrides.items())
        found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
        if not found:
            raise BenchError("the corner header sets no vdd")
        self.vdd = float(found[-1])
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if netlist_path:
            if not Path(netlist_path).is_file():
                raise BenchError(f"SIGNOFF_NETLIST points at a missing file {netlist_path}")
            self.netlist_text = Path(netlist_path).read_text()
            self.netlist_path = netlist_path
        else:
            self.netlist_text = spice.leaf_netlist(LANE_CELLS)
            self.netlist_path = None
        self.cpu_seconds = 0.0
        self.runs = []
        self.lock = threading.Lock()
        self.draws = {}          # (instance, seed): alter lines under a placeholder copy

    def netlist(self, cells):
        if self.netlist_path:
            return f".include {self.netlist_path}\n"
        return spice.leaf_netlist(cells)

    def run(self, text, name, stop_time=None):
        used = []
        try:
            log = spice.run(text, self.folder, name, minutes=25, stop_time=stop_time, cpu=used)
        finally:
            with self.lock:
                self.cpu_seconds += sum(used)
                self.runs.append((name, sum(used)))
        return log


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


# FRONT END

def lane_section_lines(sections, passive_sections=()):
    """Instance lines of the named rx_lane sections and the local wire loads of their nets."""
    text = (ROOT / "cells" / "rx_lane.sp").read_text()
    body = text.split(".subckt rx_lane", 1)[1].split(".ends rx_lane", 1)[0]
    current, kept, wires, passives, seen = None, [], [], [], set()
    for line in body.splitlines():
        stripped = line.strip()
        heading = re.fullmatch(r"\*\s*([A-Z][A-Z ]+)", stripped)
        if heading:
            current = heading[1].strip()
            seen.add(current)
            continue
        if not stripped or stripped.startswith(("*", "+")):
            continue
        if current in sections:
            kept.append(stripped.split(";")[0].rstrip())
        elif current in passive_sections and stripped[0] in "RrCc":
            passives.append(stripped.split(";")[0].rstrip())
        elif current == "LOCAL WIRE LOADS":
            wires.append(stripped)
    missing = [name for name in list(sections) + list(passive_sections) if name not in seen]
    if missing or not kept:
        raise BenchError(f"rx_lane holds no section {', '.join(missing or sections)}")
    nets = set()
    for line in kept:
        words = [word for word in line.split() if "=" not in word]
        nets.update(words[1:-1] if line[0] in "Xx" else words[1:3])
    kept += [line for line in passives if set(line.split()[1:3]) <= nets | {"vss"}]
    kept += [line for line in wires if line.split()[1] in nets]
    return "\n".join(kept) + "\n"


PRINTED = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M | re.I)


def printed(log, names):
    found = {match[1].lower(): float(match[2]) for match in PRINTED.finditer(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the run printed {bad[0]} = {values[bad[0]]}")
    return values


def front_end(setup):
    """Common modes of the CTLE net and of CTLE1's outputs, and CTLE2's DC gain, at the corner."""
    (setup.folder / "lane_front.inc").write_text(lane_section_lines(["FRONT END", "SLICERS"], ["MONITOR THRESHOLD"]))
    text = (BENCHES / "lane_front.sp").read_text()
    title, _, body = text.partition("\n")
    deck = "\n".join([title, setup.header, setup.netlist(FRONT_CELLS), body])
    log = setup.run(deck, "front_end")
    values = printed(log, ["ctle_cm_v", "vmid_v", "c1_cm_v", "c1_zero_v", "ctle_zero_v", "c1_step_v", "ctle_step_v"])
    if values["c1_step_v"] == values["c1_zero_v"]:
        raise BenchError("the transmitter step did not reach CTLE2's inputs")
    values["ctle2_gain"] = (values["ctle_step_v"] - values["ctle_zero_v"]) / (values["c1_step_v"] - values["c1_zero_v"])
    if not 0.3 < values["ctle2_gain"] < 2.0:
        raise BenchError(f"CTLE2's DC gain of {values['ctle2_gain']:.3f} is implausible")
    return values


# SLICER DECK

class Copy:
    """One lane neighbourhood in the deck: a level on the CTLE net, a code and a draw for each slicer."""

    def __init__(self, level, codes, seeds=None, label="", read=SLICERS):
        self.level = float(level)
        self.codes = {name: int(codes[name]) for name in SLICERS}
        for name, code in self.codes.items():
            if not 0 <= code <= 63:
                raise BenchError(f"code {code} for {name} is outside 0 to 63")
        self.seeds = dict(seeds) if seeds else {}
        self.label = label
        self.read = tuple(name for name in SLICERS if name in read)   # decisions the point uses
        if not self.read:
            raise BenchError(f"copy {label!r} reads no slicer")


def clock_source(name, plus, minus, delay, vdd):
    """Bench CML clock pair at 6 GHz, at zero differential until its first rising crossing.

    A sine has no breakpoints, so the transient is not cut up at every clock corner, and the
    buffers' AC-coupled gates start from their mean.
    """
    middle = vdd - CLOCK_SWING / 2
    start = FIRST_EDGE + delay
    return (f"V{name}p {plus} 0 sin({middle:.5f} {CLOCK_SWING / 2:.5f} {1 / PERIOD:.6e} {start:.6e})\n"
            f"V{name}n {minus} 0 sin({middle:.5f} {-CLOCK_SWING / 2:.5f} {1 / PERIOD:.6e} {start:.6e})")


def trim_nets(code):
    return ["vdd" if (code >> bit) & 1 else "0" for bit in range(5, -1, -1)]


def copy_lines(index, copy, c1_common_mode, gain, vdd):
    source = copy.level / gain
    nets = []
    for name in SLICERS:
        nets += trim_nets(copy.codes[name])
    lines = [f"* copy {index} {copy.label}".rstrip(),
             f"Vsrcp{index} srcp{index} 0 {c1_common_mode + source / 2:.7f}",
             f"Vsrcn{index} srcn{index} 0 {c1_common_mode - source / 2:.7f}",
             f"X{index} srcp{index} srcn{index} ckip ckin ckqp ckqn ckmp ckmn nbias refsrc msel1 msel0 "
             + " ".join(nets) + " vdd 0 lane_slicers"]
    # The SR latches hold a 0 from the operating point, as after a decision, rather than their
    # metastable mid-rail solution, which drifts into the first decision of the late phases.
    held = " ".join(f"v(x{index}.{OUTPUTS[name]}_p)=0 v(x{index}.{OUTPUTS[name]}_n)={vdd}" for name in SLICERS)
    lines.append(f".ic {held}")
    return lines


def mismatch_lines(setup, copies):
    lines = []
    for index, copy in enumerate(copies):
        for name, seed in copy.seeds.items():
            paths = [INSTANCES[name]] + (["xmux"] if name == "m" else [])
            for path in paths:
                lines += [line.replace(DRAW_PREFIX, f"x{index}.") for line in lane_draw(setup, path, seed)]
    return lines


DRAW_PREFIX = "xdrawcopy."


def lane_draw(setup, path, seed):
    """The lane's draw on one instance, named under a placeholder copy; each draw is made once a point."""
    draws = setup.draws
    if (path, seed) not in draws:
        try:
            found = mismatch.alter_lines(setup.netlist_text, "rx_lane", f"xlane.{path}", DRAW_PREFIX + path, seed,
                                         sigma_one_fin=SIGMA_ONE_FIN)
        except mismatch.MismatchError as error:
            raise BenchError(f"mismatch of xlane.{path}, seed {seed}: {error}") from error
        if not found or not all(DRAW_PREFIX + path in line for line in found):
            raise BenchError(f"no mismatch lines for xlane.{path}")
        draws[(path, seed)] = found
    return draws[(path, seed)]


def drawn(alters, stop):
    """Transient lines with the draw altered in before the operating point.

    The nodesets of nominal copies bring Newton to the drawn solution in a few iterations, so
    the draw needs no stepping in after the operating point, which restarted the time step twice.
    """
    return [*alters, f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}"]


def slicer_deck(setup, front, copies, name, control, guess=None):
    vdd = setup.vdd
    body = [f"riceye slicer sign-off, {len(copies)} lane slicer copies", setup.header, setup.netlist(DECK_CELLS),
            (BENCHES / "lane_slicers.sp").read_text(),
            "* SUPPLIES AND BIAS", "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Iref vbench iref 20u",
            "Xbias iref nbias nref vmid vdd 0 bias_gen", "Cw_nbias nbias 0 {0.15f*cscale}",
            "* MONITOR SELECT AND REFERENCE", "Vmsel1 msel1 0 0", "Vmsel0 msel0 0 0",
            f"Vref refsrc 0 {front['vmid_v']:.6f}",
            "* CLOCKS",
            clock_source("ci", "ckip", "ckin", 0.0, vdd), clock_source("cq", "ckqp", "ckqn", PERIOD / 4, vdd),
            clock_source("cm", "ckmp", "ckmn", MONITOR_DELAY, vdd),
            "* COPIES"]
    for index, copy in enumerate(copies):
        body += copy_lines(index, copy, front["c1_cm_v"], front["ctle2_gain"], vdd)
    if guess:
        body += ["* OPERATING POINT GUESS"] + nodeset_lines(guess, copies)
    body += [OPTIONS, ".options acct", ".control", "set filetype=binary", *control, ".endc"]
    return "\n".join(body) + "\n"


def transient_control(setup, copies, name, stop):
    probes = ["v(x0.clki)", "v(x0.clkib)", "v(x0.clkq)", "v(x0.clkqb)", "v(x0.clkm)"]
    for index in range(len(copies)):
        probes += [f"v(x{index}.ctlep)", f"v(x{index}.ctlen)"]
        for slicer in SLICERS:
            probes += [f"v(x{index}.{INSTANCES[slicer]}.xp)", f"v(x{index}.{INSTANCES[slicer]}.xn)"]
    return [*drawn(mismatch_lines(setup, copies), stop), "rusage tranpoints traniter trantime",
            f"write {name}.raw {' '.join(probes)}"]


# OPERATING POINT GUESS
# Newton from a zero start fails on a deck of copies, and the gmin stepping that follows costs
# as much as half the transient. Every deck therefore starts from node voltages of nominal
# copies at level zero. A trim unit's nodes depend on bit 5 and its own bit, so the guess holds
# one copy for each of their four pairs.

GUESS_STOP = 1e-12         # the transient's own operating point keeps the held latch outputs
GUESS_CODES = {(0, 0): 0, (0, 1): 31, (1, 0): 32, (1, 1): 63}
TRIM_NODE = re.compile(r"^xsa_(?:de|do|ee|eo|m)\.(?:x(?:up|dn|bar)(\d)\.|tb(\d)$|(xdnx)\.)")


def operating_guess(setup, front):
    """Node voltages {code: {node: V}} of nominal copies, nodes within a copy named without its prefix."""
    codes = sorted(GUESS_CODES.values())
    copies = [Copy(0.0, {name: code for name in SLICERS}, label=f"guess at code {code}") for code in codes]
    name = "guess"
    raw = setup.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = [f"tran 1p {GUESS_STOP:.1e}", f"write {name}.raw all"]
    setup.run(slicer_deck(setup, front, copies, name, control), name, stop_time=GUESS_STOP)
    if not raw.exists():
        raise BenchError("the operating point guess wrote no node voltages")
    return guess_table(spice.read_raw(raw), codes)


def guess_table(data, codes):
    table = {code: {} for code in codes}
    shared = {}
    for vector, values in data.items():
        node = vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector
        if "#" in node or not len(values) or not math.isfinite(float(values[0])):
            continue
        found = re.fullmatch(r"(n\.)?x(\d+)\.(.+)", node)
        source = re.fullmatch(r"src([pn])(\d+)", node)
        if found and int(found[2]) < len(codes):
            table[codes[int(found[2])]][(found[1] or "") + found[3]] = float(values[0])
        elif source and int(source[2]) < len(codes):
            table[codes[int(source[2])]][f"src{source[1]}"] = float(values[0])
        elif not found and not source:
            shared[node] = float(values[0])
    if not shared or any(len(nodes) < 10 for nodes in table.values()):
        raise BenchError("the operating point guess holds too few nodes")
    return {"shared": shared, "copies": table}


def guess_code(node, codes):
    """The guess copy whose trim bits match a node's own bits, or the mid code for a node of no bit."""
    local = node[2:] if node.startswith("n.") else node
    found = TRIM_NODE.match(local)
    if not found:
        return 32
    code = codes[next(slicer for slicer, instance in INSTANCES.items() if local.startswith(instance + "."))]
    top = (code >> 5) & 1
    bit = top if found[3] else (code >> int(found[1] or found[2])) & 1
    return GUESS_CODES[(top, bit)]


def nodeset_lines(guess, copies):
    settings = [f"v({node})={value:.6g}" for node, value in guess["shared"].items()]
    for index, copy in enumerate(copies):
        for node, value in guess["copies"][32].items():
            code = guess_code(node, copy.codes)
            value = guess["copies"][code].get(node, value)
            if node.startswith("src"):
                settings.append(f"v({node}{index})={value:.6g}")
            elif node.startswith("n."):
                settings.append(f"v(n.x{index}.{node[2:]})={value:.6g}")
            else:
                settings.append(f"v(x{index}.{node})={value:.6g}")
    return [".nodeset " + " ".join(settings[start:start + 16]) for start in range(0, len(settings), 16)]


def deck_stop(crossings, copies):
    """End of a deck: the last first clock crossing of the slicers it reads, plus the read window."""
    return max(crossings[name] for copy in copies for name in copy.read) + READ_WINDOW + STOP_MARGIN


def read_copies(setup, front, copies, name, crossings, guess=None):
    """Imbalances of every copy, in its own order, run in decks of CHUNK copies, WORKERS at a time.

    Copies that read only early slicers go last and share decks, which stop after their last read.
    The others keep their order, so that their decks hold the same copies as with a common stop.
    """
    order = sorted(range(len(copies)), key=lambda index: -deck_stop(crossings, [copies[index]]))
    read = [None] * len(copies)

    def deck(part, start):
        indices = order[start:start + CHUNK]
        chunk = [copies[index] for index in indices]
        data = run_copies(setup, front, chunk, f"{name}_{part}", deck_stop(crossings, chunk), guess)
        return indices, imbalances(data, chunk, setup.vdd)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        decks = [pool.submit(deck, part, start) for part, start in enumerate(range(0, len(copies), CHUNK))]
        for done in decks:
            indices, entries = done.result()
            for index, entry in zip(indices, entries):
                read[index] = entry
    return read


def run_copies(setup, front, copies, name, stop, guess=None):
    raw = setup.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = transient_control(setup, copies, name, stop)
    setup.run(slicer_deck(setup, front, copies, name, control, guess), name, stop_time=stop)
    if not raw.exists():
        raise BenchError(f"{name} wrote no waveforms")
    return spice.read_raw(raw)


# READING DECISIONS

def rising_crossings(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edges(data, vdd, slicers=SLICERS):
    """Each slicer's first clock crossing at vdd/2."""
    edges = {}
    for slicer, clock in CLOCKS.items():
        if slicer not in slicers:
            continue
        found = rising_crossings(data["time"], data[f"v(x0.{clock})"], vdd / 2)
        found = found[found > FIRST_EDGE]
        if not len(found):
            raise BenchError(f"{clock} never rises")
        if found[0] + READ_WINDOW > data["time"][-1]:
            raise BenchError(f"the run ends before the {slicer} decision is read")
        edges[slicer] = found[0]
    return edges


def imbalances(data, copies, vdd):
    """Per copy and slicer it reads: the net differential at the clock crossing and xn - xp over the read window."""
    edges = first_edges(data, vdd, {name for copy in copies for name in copy.read})
    taus = np.arange(0.0, READ_WINDOW + TAU_STEP / 2, TAU_STEP)
    time = data["time"]
    result = []
    for index in range(len(copies)):
        net = data[f"v(x{index}.ctlep)"] - data[f"v(x{index}.ctlen)"]
        entry = {}
        for slicer in copies[index].read:
            edge = edges[slicer]
            difference = data[f"v(x{index}.{INSTANCES[slicer]}.xn)"] - data[f"v(x{index}.{INSTANCES[slicer]}.xp)"]
            entry[slicer] = (float(np.interp(edge, time, net)), np.interp(edge + taus, time, difference))
        result.append(entry)
    return result


def line_zero(x_a, imbalance_a, x_b, imbalance_b, vdd, rising=True):
    """Where the imbalance of two decisions, read where the larger first reaches IMBALANCE_LIMIT x vdd, is zero.

    x is the input level (imbalance rising with x) or the model threshold at a code (falling).
    """
    imbalance_a = np.asarray(imbalance_a, dtype=float)
    imbalance_b = np.asarray(imbalance_b, dtype=float)
    if imbalance_a.shape != imbalance_b.shape or not imbalance_a.size:
        raise BenchError("the two decisions were read over different windows")
    if not (np.all(np.isfinite(imbalance_a)) and np.all(np.isfinite(imbalance_b))):
        raise BenchError("an imbalance is not a number")
    if x_a == x_b:
        raise BenchError("both decisions sit at the same point")
    larger = np.maximum(np.abs(imbalance_a), np.abs(imbalance_b))
    reached = np.nonzero(larger >= IMBALANCE_LIMIT * vdd)[0]
    if not len(reached):
        raise BenchError("neither decision resolved within the read window")
    at = reached[0]
    slope = (imbalance_b[at] - imbalance_a[at]) / (x_b - x_a)
    if (slope <= 0) if rising else (slope >= 0):
        raise BenchError("the imbalance moves the wrong way between the two decisions")
    return float(x_a - imbalance_a[at] / slope)


# TRIM TRANSFER

def compressed(fraction, compression):
    """Share of a side's range at a fraction of its units, for a capacitor trim that adds to its own load."""
    return fraction * (1 + compression) / (1 + compression * fraction)


def trim_shape(points):
    """Threshold against code from thresholds at codes 0, 31, 32, 33 and 63, relative to code 32.

    Each side follows the capacitive compression law through its end, with the compression set
    by its first step from code 32. A trim that does not rise on both sides is taken straight
    through the measured codes instead, so a broken trim still reaches the search and shows
    in its residuals.
    """
    needed = (0, 31, 32, 33, 63)
    missing = [code for code in needed if code not in points]
    if missing:
        raise BenchError(f"the trim shape needs codes {missing}")
    values = np.array([points[code] for code in needed], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a nominal threshold is not a number")
    middle = points[32]
    low, high = middle - points[0], points[63] - middle
    first_low, first_high = middle - points[31], points[33] - middle
    if not (0 < first_low < low and 0 < first_high < high):
        return np.interp(np.arange(64), needed, values) - middle
    shape = np.zeros(64)
    for side, span, first, units in (("low", low, first_low, 32), ("high", high, first_high, 31)):
        ratio = first / span
        compression = max((ratio * units - 1) / (1 - ratio), -0.9)
        for step in range(1, units + 1):
            value = span * compressed(step / units, compression)
            if side == "low":
                shape[32 - step] = -value
            else:
                shape[32 + step] = value
    return shape


def group_rows(values, width):
    """Rows of at most one (seed, slicer) key of each slicer, whose values lie within width of the row's first."""
    left = sorted(values, key=values.get)
    rows = []
    while left:
        start = values[left[0]]
        row = {}
        for key in list(left):
            if values[key] > start + width:
                break
            if key[1] not in row:
                row[key[1]] = key
                left.remove(key)
        rows.append(row)
    return rows


def neighbour(code, threshold):
    """The code one step toward the other side of zero, or the inner one at a rail."""
    toward = code - 1 if threshold > 0 else code + 1
    return toward if 0 <= toward <= 63 else code + (1 if code == 0 else -1)


# WORST AND SPREAD

def worst_magnitude(values):
    values = [float(value) for value in values]
    if not values:
        raise BenchError("no values to take the worst of")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a value is not a number")
    return max(abs(value) for value in values)


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("the spread needs two or more finite values")
    return float(np.std(values, ddof=1))


# MEASUREMENT

class Point:
    """Every figure of one corner and wire scale."""

    def __init__(self, setup, seeds=SEEDS):
        if not seeds:
            raise BenchError("no seeds to run")
        self.seeds = tuple(seeds)
        self.setup = setup
        self.vdd = setup.vdd
        self.front = None
        self.guess = None
        self.crossings = None    # first clock crossing of each slicer, from the kickback run
        self.untrimmed = {}      # (seed, slicer): threshold at code 32, V
        self.nominal = {"strongarm": {}, "strongarm_mon": {}}   # cell: {code: threshold, V}
        self.shape = {}          # cell: 64 thresholds relative to code 32, V
        self.measured = {}       # (seed, slicer): {code: threshold, V}
        self.found = {}          # (seed, slicer): final code
        self.rounds = 0
        self.kickback = None

    def pair_threshold(self, read, first, second, name, limit=EXTRAPOLATION_LIMIT):
        level_a, imbalance_a = read[first][name]
        level_b, imbalance_b = read[second][name]
        threshold = line_zero(level_a, imbalance_a, level_b, imbalance_b, self.vdd)
        if limit is not None and not min(level_a, level_b) - limit <= threshold <= max(level_a, level_b) + limit:
            raise BenchError(f"a {name} threshold of {threshold * 1e3:.1f} mV lies outside the searched span "
                             f"({level_a * 1e3:.1f} to {level_b * 1e3:.1f} mV, {limit * 1e3:.0f} mV either side)")
        return threshold

    def cell_threshold(self, read, first, second, cell, limit=EXTRAPOLATION_LIMIT):
        """A nominal cell's threshold, from the monitor or as the mean of the four identical strongarms."""
        names = CELL_SLICERS[cell]
        return float(np.mean([self.pair_threshold(read, first, second, name, limit) for name in names]))

    # FIRST ROUND
    # Every seed at code 32 at two levels, the nominal cells at both ends of the trim, and the
    # nominal cells around code 32 for the largest steps.

    def first_round(self):
        copies, pairs = [], {}
        for seed in self.seeds:
            pairs[("seed", seed)] = len(copies)
            for level in UNTRIMMED_LEVELS:
                copies.append(Copy(level, {name: 32 for name in SLICERS}, {name: seed for name in SLICERS},
                                   f"seed {seed} at code 32"))
        for code in (0, 63):
            pairs[("end", code)] = len(copies)
            for level in END_GUESS_LEVELS:
                copies.append(Copy(level, {name: code for name in SLICERS}, label=f"nominal at code {code}"))
        for monitor_code in (31, 32, 33):
            pairs[("middle", monitor_code)] = len(copies)
            for level in MIDDLE_LEVELS:
                codes = {"de": 31, "do": 32, "ee": 33, "eo": 32, "m": monitor_code}
                used = ("de", "do", "ee", "m") if monitor_code == 32 else ("m",)
                copies.append(Copy(level, codes, label=f"nominal near code 32, monitor at {monitor_code}",
                                   read=used))
        read = read_copies(self.setup, self.front, copies, "untrimmed", self.crossings, self.guess)

        for seed in self.seeds:
            first = pairs[("seed", seed)]
            for name in SLICERS:
                self.untrimmed[(seed, name)] = self.pair_threshold(read, first, first + 1, name, FIRST_SPAN)
        for monitor_code in (31, 32, 33):
            first = pairs[("middle", monitor_code)]
            self.nominal["strongarm_mon"][monitor_code] = self.pair_threshold(read, first, first + 1, "m")
        first = pairs[("middle", 32)]
        for name, code in (("de", 31), ("do", 32), ("ee", 33)):
            self.nominal["strongarm"][code] = self.pair_threshold(read, first, first + 1, name)
        for code in (0, 63):
            first = pairs[("end", code)]
            for cell in self.nominal:
                self.nominal[cell][code] = self.cell_threshold(read, first, first + 1, cell, limit=None)
        self.update_shape()

    def refine_untrimmed(self):
        """Thresholds at code 32 far outside the first pair's levels, again at levels on either side of them."""
        far = {key: value for key, value in self.untrimmed.items() if abs(value) > REFINE_BEYOND}
        rows = group_rows(far, REFINE_WIDTH)
        if not rows:
            return 0
        copies = []
        for row in rows:
            level = float(np.mean([far[key] for key in row.values()]))
            seeds = {slicer: key[0] for slicer, key in row.items()}
            for offset in (-REFINE_HALF, REFINE_HALF):
                copies.append(Copy(level + offset, {name: 32 for name in SLICERS}, seeds,
                                   ", ".join(f"{name} seed {seed}" for name, seed in seeds.items()), read=row))
        read = read_copies(self.setup, self.front, copies, "untrimmed_far", self.crossings, self.guess)
        for index, row in enumerate(rows):
            for slicer, key in row.items():
                self.untrimmed[key] = self.pair_threshold(read, 2 * index, 2 * index + 1, slicer)
        return len(rows)

    def update_shape(self):
        self.shape = {cell: trim_shape(points) for cell, points in self.nominal.items()}

    # TRANSFERS AND THE LOGIC'S SEARCH

    def model(self, seed, slicer):
        """Thresholds in V at every code: the untrimmed threshold on the nominal shape, moved to every local measurement."""
        model = self.untrimmed[(seed, slicer)] + self.shape[CELL_OF[slicer]]
        local = self.measured.get((seed, slicer), {})
        if local:
            codes = sorted(local)
            model = model + np.interp(np.arange(64), codes, [local[code] - model[code] for code in codes])
        return model

    def search(self):
        transfers = [{name: self.model(seed, name) * 1e3 for name in SLICERS} for seed in self.seeds]
        found = searches.offset_trim(transfers, mode="both", noise_mv=NOISE_MV, seed=SEARCH_SEED,
                                     folder=self.setup.folder)
        return {(seed, name): lane[name] for seed, lane in zip(self.seeds, found) for name in SLICERS}

    # LOCAL ROUNDS
    # Each slicer that needs it at its found code and at the neighbour across zero, both at a
    # level near their predicted thresholds, with the nominal ends refined beside them. Slicers
    # share a copy only where their predicted thresholds lie within REFINE_WIDTH of each other.

    def local_round(self, codes, name, refine_ends=False):
        jobs, models, predicted = {}, {}, {}
        for key, code in codes.items():
            models[key] = self.model(*key)
            jobs[key] = (code, neighbour(code, models[key][code]))
            predicted[key] = models[key][code]
        rows = group_rows(predicted, REFINE_WIDTH)
        copies = []
        for row in rows:
            level = float(np.mean([predicted[key] for key in row.values()]))
            seeds = {slicer: key[0] for slicer, key in row.items()}
            for side in (0, 1):
                row_codes = {slicer: 32 for slicer in SLICERS}
                row_codes.update({slicer: jobs[key][side] for slicer, key in row.items()})
                copies.append(Copy(level, row_codes, seeds, ", ".join(f"{slicer} seed {key[0]}"
                                                                      for slicer, key in row.items()), read=row))
        ends = {}
        if refine_ends:
            for cell in self.nominal:
                for code in (0, 63):
                    ends[(cell, code)] = len(copies)
                    for level in (-END_REFINE_HALF, END_REFINE_HALF):
                        copies.append(Copy(self.nominal[cell][code] + level, {slicer: code for slicer in SLICERS},
                                           label=f"nominal at code {code}", read=CELL_SLICERS[cell]))
        read = read_copies(self.setup, self.front, copies, name, self.crossings, self.guess)

        for index, row in enumerate(rows):
            for slicer, key in row.items():
                code, other = jobs[key]
                model = models[key]
                level_a, imbalance_a = read[2 * index][slicer]
                level_b, imbalance_b = read[2 * index + 1][slicer]
                zero = line_zero(model[code] - level_a, imbalance_a, model[other] - level_b, imbalance_b, self.vdd,
                                 rising=False)
                if abs(zero) > EXTRAPOLATION_LIMIT:
                    raise BenchError(f"seed {key[0]} {slicer}: the threshold near code {code} lies {-zero * 1e3:.1f} mV "
                                     f"from its model, outside the searched span")
                local = self.measured.setdefault(key, {})
                local[code] = model[code] - zero
                local[other] = model[other] - zero
        for (cell, code), first in ends.items():
            self.nominal[cell][code] = self.cell_threshold(read, first, first + 1, cell)
        if ends:
            self.update_shape()

    def trim(self):
        """The logic's search on the transfers, repeated until every found code has been measured."""
        found = self.search()
        pending = dict(found)
        refine = True
        while pending:
            if self.rounds == SEARCH_ROUNDS:
                raise BenchError(f"{len(pending)} found codes still unmeasured after {SEARCH_ROUNDS} rounds")
            self.rounds += 1
            self.local_round(pending, f"found_{self.rounds}", refine_ends=refine)
            refine = False
            found = self.search()
            pending = {key: code for key, code in found.items() if code not in self.measured.get(key, {})}
        self.found = found

    # KICKBACK

    def measure_kickback(self):
        """Largest excursion of the CTLE net differential from its settled value, all five slicers clocking."""
        copies = [Copy(0.0, {name: 32 for name in SLICERS}, {name: 1 for name in SLICERS}, "seed 1 clocking")]
        stop = FIRST_EDGE + KICKBACK_CYCLES * PERIOD
        data = run_copies(self.setup, self.front, copies, "kickback", stop, self.guess)
        self.kickback = kickback(data["time"], data["v(x0.ctlep)"] - data["v(x0.ctlen)"])
        self.crossings = first_edges(data, self.vdd)
        return data

    # WHOLE POINT

    def measure(self):
        self.front = front_end(self.setup)
        self.guess = operating_guess(self.setup, self.front)
        self.measure_kickback()
        self.first_round()
        self.refine_untrimmed()
        self.trim()

    def record(self):
        """Per-slicer results beside the run's decks, for reading after the run; nothing reads it back."""
        rows = {f"{seed} {name}": {"untrimmed_mv": self.untrimmed[(seed, name)] * 1e3, "code": self.found[(seed, name)],
                                   "measured_mv": {str(code): value * 1e3
                                                   for code, value in self.measured[(seed, name)].items()},
                                   "shape_untrimmed_mv": (self.residual((seed, name)) - self.shape[CELL_OF[name]][
                                       self.found[(seed, name)]]) * 1e3}
                for seed in self.seeds for name in SLICERS}
        nominal = {cell: {str(code): value * 1e3 for code, value in points.items()} for cell, points in self.nominal.items()}
        (self.setup.folder / "slicers.json").write_text(json.dumps({"slicers": rows, "nominal_mv": nominal,
                                                                  "front": self.front}, indent=1))

    def residual(self, key):
        return self.measured[key][self.found[key]]

    def figures(self):
        rows = [("common_mode_v", self.front["ctle_cm_v"]), ("seeds", len(self.seeds)),
                ("sigma_one_fin_mv", SIGMA_ONE_FIN * 1e3), ("noise_mv", NOISE_MV)]
        ratios = []
        for kind, names in KINDS.items():
            keys = [(seed, name) for seed in self.seeds for name in names]
            residual = worst_magnitude([self.residual(key) for key in keys])
            sigma = spread([self.untrimmed[key] for key in keys])
            cell = CELL_OF[names[0]]
            side = min(self.nominal[cell][32] - self.nominal[cell][0], self.nominal[cell][63] - self.nominal[cell][32])
            ratios.append(side / sigma)
            rows += [(f"{kind}_residual_mv", residual * 1e3), (f"{kind}_untrimmed_sigma_mv", sigma * 1e3),
                     (f"{kind}_untrimmed_worst_mv", worst_magnitude([self.untrimmed[key] for key in keys]) * 1e3),
                     (f"{kind}_trim_range_sigma", side / sigma)]
        sides = [min(points[32] - points[0], points[63] - points[32]) for points in self.nominal.values()]
        steps = [max(points[32] - points[31], points[33] - points[32]) for points in self.nominal.values()]
        codes = list(self.found.values())
        rows += [("trim_range_sigma", min(ratios)), ("trim_range_min_mv", min(sides) * 1e3),
                 ("trim_step_max_mv", max(steps) * 1e3),
                 ("found_code_margin", min(min(code, 63 - code) for code in codes)),
                 ("search_rounds", self.rounds), ("kickback_mv", self.kickback * 1e3)]
        return rows


KICKBACK_CYCLES = 4


def kickback(time, differential, settle_before=FIRST_EDGE):
    """Largest |differential - settled| after the first clock edge; settled is its value before any edge."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.size < 2 or time.shape != differential.shape or not np.all(np.isfinite(differential)):
        raise BenchError("the kickback waveform is empty or garbled")
    before = time < settle_before
    after = time >= settle_before
    if not before.any() or not after.any():
        raise BenchError("the kickback run holds no settled part or no clocked part")
    settled = differential[before][-1]
    return float(np.max(np.abs(differential[after] - settled)))


# COMMAND

def arguments(argv):
    parser = argparse.ArgumentParser(description="Slicer sign-off bench at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--rscale", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, for trying the bench out")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR") or options.folder
    if not folder:
        name = options.corner + (f"_wire{options.wire_scale:g}" if options.wire_scale else "") \
            + (f"_rscale{options.rscale:g}" if options.rscale else "")
        folder = ROOT / "build" / "slicer_bench" / name
    try:
        setup = Setup(options.corner, folder, options.wire_scale, options.rscale)
        point = Point(setup, SEEDS[:options.seeds])
        point.measure()
        rows = point.figures()
        point.record()
    except (BenchError, spice.SimulationError, searches.SearchError, OSError, ValueError, KeyError) as error:
        print(f"slicer bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    rows.append(("cpu_seconds_point", time.process_time() - started + child_seconds()))
    failed = False
    for name, value in rows:
        if not math.isfinite(float(value)):
            print(f"slicer bench: {name} is {value}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {float(value):.6g}")
    for name, used in setup.runs:
        print(f"slicer bench: run {name} took {used:.1f} CPU s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
