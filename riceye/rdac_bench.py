"""RDAC and monitor-slicer sign-off bench: range calibration over mismatch seeds, span, INL and DNL."""

import argparse
import json
import math
import os
import queue
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from riceye import characterise, mismatch, searches, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches" / "rdac"
CAL_BENCH = BENCHES / "cal_tb.sv"
LEAF_CELLS = characterise.LEAF_CELLS

SEEDS = range(1, 33)
SIGMA_ONE_FIN = 15e-3     # V, delvtrand of a one-fin device
NOISE_MV = 1.0            # rms, input-referred, on every counted decision
VREF_MV = 63.5            # bench reference, centred on vmid
LSB_MV = 1.0
FULL_SCALE_MV = 127.0
CODES = 128
ICODES = 64
RESET_ICODE = 25
TRIM_MID = 32
WINDOW = (3, 57)          # calibrated icode, so that neither search clips with 2 mV of offset
HELD_LIMIT_MV = 0.5        # half an LSB, below a decoded line or a 1 % current error
SENSITIVE_MV = 1.5        # half the history split and a sigma of the decision noise, from the reference

# STRING SEED PATHS
# Each lane instance path takes its draw on the bench instance of the same name.
FRONT_PATHS = ("xlane.xctle1", "xlane.xctle2", "xlane.xbias")
STRING_PATHS = ("xlane.xbias", "xlane.xidac", "xlane.xrdac")
HELD_PATHS = ("xlane.xrdac", "xlane.xmux", "xlane.xsa_m")   # the current DAC's draw arrives in its string current
HELD_NETS = ("c6", "t6", *(f"tapb{bit}" for bit in range(8)), *(f"grpb{bit}" for bit in range(8)))

# CLOCKED DECISIONS
PERIOD = 1 / 6e9
CLOCK_START = PERIOD / 2  # rising crossing of the first cycle, so the clock sits at its common mode at the operating point
CLOCK_SWING = 0.3
CLOCK_COMMON_MODE = 0.5
CLOCK_EDGE = 25e-12
INPUT_CHANGE = PERIOD / 2 + 30e-12   # after a rising crossing, inside the monitor's precharge
TEMPLATE_TRIM = TRIM_MID  # trim and select of every chain's operating point, so one template fits all
TEMPLATE_SWITCH = 10e-12
# The 20-fin slvt monitor latch crosses its linear range in about 1.5 ps, and at a 2 ps ceiling
# the reads of one threshold at successive imbalance offsets disagreed by up to 0.64 mV. The
# ceiling of 1 ps holds only in a window about each read cycle's evaluation, and 2 ps elsewhere.
MAX_STEP = 1e-12
OUTSIDE_STEP = 2e-12
READ_WINDOW = (5e-12, 62e-12)   # after a read cycle's bench clock crossing, for a monitor clock lag of 14 to 30 ps
LAG_WINDOW = (-4e-12, 32e-12)   # about the monitor clock's own crossing once its lag is known, past every imbalance offset
PACE_STEP = 0.9e-12       # aimed at by the pacer, which lands each step between 0.89 and 0.98 ps
PACE_EDGE = 2e-12         # rise and fall of the pacer's window, which opens and closes 4 ps outside it
PACE_CHARGE = 10e-15      # C, the pacer capacitors' charge swing, at ngspice's default chgtol
READ_AFTER_EDGE = 100e-12  # the SR latch holds the decision through precharge, 30 to 60 ps after the edge
LAST_WINDOW = 70e-12      # after the last cycle's rising crossing, past its imbalance offsets at every corner
IMBALANCE_OFFSETS = np.arange(4e-12, 30.5e-12, 0.5e-12)
IMBALANCE_LIMIT = 0.15    # V of xp - xn, where regeneration is still linear in the input
READ_FLOOR = 15e-3        # V of xp - xn, above which a read cycle's imbalance is its input's
MIN_OFFSETS = 3
SPREAD_LIMIT_MV = 0.25    # between the imbalance offsets that give one threshold
SLOPE_STEP_MV = 2.0       # between the two levels of a full measure
HISTORY_STEP_MV = 6.0     # from the guess, for cycles that set the next cycle's history
STATIC_CYCLES = 2
STATIC_STEP_MV = 3.0      # from the guess, for a static read through the reference
STARTUP_CYCLES = 1
RECENTRE_MV = 2.0         # a read further from its threshold than this is read again about it
DC_COPIES = 3
CLOCKED_CHAINS = 4
STATIC_SPREAD_MV = 1.5    # a seed's untrimmed offset is read far from its input, for the trim search alone
NEAR_MV = 1.0             # an untrimmed offset read this close to zero is taken from its last offsets
MIN_SLOPE = 8e-3          # V of xp - xn per mV of input, below which an offset is too early to read
RETRIES = 3
SHAPE_CODES = (16, 32, 48, 80, 96, 112)
END_CODES = (0, 64, 127)


class BenchError(RuntimeError):
    pass


def own_seconds():
    usage = os.times()
    return usage.user + usage.system


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def bits(value, width):
    """Supply names for the bits of value, most significant first."""
    return ["vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1)]


# POINT

class Point:
    """Corner header, netlist and scales of one sign-off point, and the runs made for it."""

    def __init__(self, corner, folder, rscale=None, wire_scale=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        table = spice.corners().get(corner)
        params = dict(table.get("params", {})) if table else {}
        overrides = {}
        for name, value in (("rscale", rscale), ("wire_scale", wire_scale)):
            text = os.environ.get(f"SIGNOFF_{name.upper()}") if value is None else str(value)
            if text:
                try:
                    overrides[name] = float(text)
                except ValueError:
                    raise BenchError(f"{name} {text!r} is not a number") from None
        header_path = os.environ.get("SIGNOFF_HEADER")
        if header_path:
            if not Path(header_path).is_file():
                raise BenchError(f"SIGNOFF_HEADER names a missing file {header_path}")
            header_text = Path(header_path).read_text()
            self.header = f".include {header_path}\n"
        else:
            if not table:
                raise BenchError(f"no corner {corner} in {spice.LIMITS.name}")
            self.header = spice.header(corner, **overrides)
            header_text = self.header
        for name in ("rscale", "wire_scale", "cscale"):
            if name not in overrides:
                found = characterise.header_value(header_text, name)
                overrides.setdefault(name, found if found is not None else float(params.get(name, 1.0)))
        self.params = overrides
        self.header += "".join(f".param {name}={value:g}\n" for name, value in overrides.items())
        self.vdd = characterise.header_value(header_text, "vdd") or (table or {}).get("vdd")
        if not self.vdd:
            raise BenchError("the header gives no vdd")
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if netlist_path:
            if not Path(netlist_path).is_file():
                raise BenchError(f"SIGNOFF_NETLIST names a missing file {netlist_path}")
            self.netlist = f".include {netlist_path}\n"
            self.netlist_text = Path(netlist_path).read_text()
        else:
            self.netlist_text = spice.leaf_netlist(LEAF_CELLS)
            self.netlist = self.netlist_text
        self.runs = []
        self.held = None
        self.draws = {}
        self.devices = {}         # lane path: (path below it, fins) of every kit device
        self.held_outputs = {}    # label: (seed, icode, vcode, refp - refn in mV at the operating point)
        self.lag = None           # s, of the monitor clock behind the bench clock, from the first clocked deck

    def run(self, deck, name, lines, control, stop_time=None, raw=None, folder=None):
        """Title, header, cells, the deck's body, extra lines and a control section; returns the log
        and, with raw, the vectors written there.

        Runs side by side need folders of their own, since each run writes its folder's .spiceinit.
        """
        folder = Path(folder or self.folder)
        text = (BENCHES / deck).read_text()
        title, _, body = text.partition("\n")
        parts = [title, self.header, self.netlist, body, *lines, ".control", *control, ".endc", ".end"]
        raw_path = folder / raw if raw else None
        if raw_path and raw_path.exists():
            raw_path.unlink()
        before = child_seconds()
        try:
            log = spice.run("\n".join(parts), folder, name, minutes=60)
        finally:
            self.runs.append((name, child_seconds() - before))
        if not raw_path:
            return log, None
        if not raw_path.exists():
            raise BenchError(f"{name} wrote no {raw}")
        data = spice.read_raw(raw_path)
        if stop_time is not None and ("time" not in data or data["time"][-1] < stop_time * (1 - 1e-6)):
            reached = data["time"][-1] if "time" in data and len(data["time"]) else None
            raise BenchError(f"{name} stopped at {reached} s, short of {stop_time:.4e} s")
        return log, data

    def alters(self, paths, prefix, seed):
        """alter lines putting seed's lane draw on the devices under prefix (a bench instance path)."""
        if seed == 0:
            return []
        if not prefix:
            return self.draw(paths, "", seed)
        # A seed's draw is found once, under a stand-in prefix, since every copy takes the same.
        key = (tuple(paths), seed)
        if key not in self.draws:
            self.draws[key] = self.draw(paths, "xstandin", seed)
        return [line.replace("alter @n.xstandin.", f"alter @n.{prefix}.", 1) for line in self.draws[key]]

    def draw(self, paths, prefix, seed):
        lines = []
        for lane_path in paths:
            bench = f"{prefix}.{lane_path.split('.')[-1]}" if prefix else lane_path.split(".")[-1]
            try:
                found = self.alter_lines(lane_path, bench, seed)
            except mismatch.MismatchError as error:
                raise BenchError(f"mismatch of {lane_path}: {error}") from error
            if not found:
                raise BenchError(f"no mismatch lines for {lane_path}")
            if not all(line.startswith(f"alter @n.{bench}.") for line in found):
                raise BenchError(f"mismatch lines of {lane_path} outside {bench}")
            lines += found
        return lines

    def alter_lines(self, lane_path, bench_path, seed):
        """What mismatch.alter_lines gives, with the devices under lane_path listed once per point
        rather than once per seed, since listing them takes most of the time."""
        if lane_path not in self.devices:
            self.devices[lane_path] = mismatch.devices(self.netlist_text, "rx_lane", lane_path)
        below = ".".join(step for step in lane_path.lower().split(".")[1:] if step)
        bench = bench_path.lower().strip(".")
        lines = []
        for path, fins in self.devices[lane_path]:
            value = SIGMA_ONE_FIN / math.sqrt(fins) * mismatch.standard_normal(seed, path)
            inside = path[len(below):].lstrip(".") if below else path
            lines.append(f"alter @n.{bench}.{inside}[delvtrand]={value:.6e}")
        return lines


def printed_values(log, names):
    try:
        return characterise.printed(log, names)
    except characterise.CharacterisationError as error:
        raise BenchError(str(error)) from error


# FRONT END

def front_end(point, seeds):
    """CTLE output common mode and vmid of each seed (0 is the draw-free lane), in volts."""
    lines = characterise.lane_lines(["FRONT END"], ["MONITOR THRESHOLD"])
    (point.folder / "sign_front_lane.inc").write_text(lines)
    control = []
    for seed in [0, *seeds]:
        control += point.alters(FRONT_PATHS, "", seed)
        control += ["op", f"let ctle_cm_{seed} = (v(ctlep) + v(ctlen)) / 2", f"let vmid_{seed} = v(vmid)",
                    f"print ctle_cm_{seed} vmid_{seed}"]
    log, _ = point.run("sign_front.sp", "front", [], control)
    names = [f"{kind}_{seed}" for seed in [0, *seeds] for kind in ("ctle_cm", "vmid")]
    values = printed_values(log, names)
    common = {seed: values[f"ctle_cm_{seed}"] for seed in [0, *seeds]}
    vmid = {seed: values[f"vmid_{seed}"] for seed in [0, *seeds]}
    for seed, value in common.items():
        if not 0.3 < value < point.vdd:
            raise BenchError(f"seed {seed}: CTLE output common mode {value:.4f} V is implausible")
    return common, vmid


# STRING TAPS

def tap_name(prefix, code):
    return f"v({prefix}.xrdac.xgroup{code // 8}.tap{code % 8})"


def nodeset_lines(values, prefix):
    """.nodeset lines giving every node of one copy under prefix the voltage of a draw-free copy."""
    entries = [f"v({prefix}.{name})={value:.6g}" for name, value in values.items()]
    return [".nodeset " + " ".join(entries[start:start + 40]) for start in range(0, len(entries), 40)]


def node_voltages(log, prefix):
    """Node voltages under prefix from a `print all` of an operating point, names without the prefix."""
    found = {}
    for match in re.finditer(rf"^{re.escape(prefix)}\.(\S+)\s+=\s+(\S+)$", log, re.M):
        if "#" not in match[1]:
            found[match[1]] = float(match[2])
    if not found:
        raise BenchError(f"the operating point printed no node of {prefix}")
    return found


def string_copy(name, icode, vcode, vmid, held=None):
    code_bits = " ".join(bits(icode, 6) + bits(vcode, 7))
    cell = "sign_string" if held is None else " ".join(held) + " sign_string_held"
    return [f"Vmid_{name} vmid_{name} 0 {vmid:.6f}",
            f"X{name} {code_bits} vmid_{name} refp_{name} refn_{name} out_{name} sink_{name} vdd 0 {cell}",
            f"Vsense_{name} out_{name} sink_{name} 0"]


def seed_taps(point, seed, icodes, vmid, templates, check=True, folder=None):
    """Taps in volts of one seed at each icode, one operating point for all, and the selector miss.

    With check, a copy at icode 25 and vcode 0 joins, so the selectors are checked at both end
    codes; its taps serve icode 25 as well.
    """
    copies = [(icode, 127) for icode in sorted(set(icodes))] + ([(RESET_ICODE, 0)] if check else [])
    lines, control = [], ["set filetype=binary"]
    # Every deck but the draw-free lane's checked one holds the RDAC's decoder, whose lines come
    # from the template chains' own decoders.
    subckt, removed = held_rdac(point)
    real = check and seed == 0
    if not real:
        lines += subckt.splitlines()
    for icode, vcode in copies:
        copy = f"s{seed}_{icode}_{vcode}"
        values = string_nodeset(templates, vcode, icode)
        sink = values.pop("idac_out")
        alters = point.alters(STRING_PATHS, f"x{copy}", seed)
        if real:
            lines += string_copy(copy, icode, vcode, vmid)
        else:
            lines += string_copy(copy, icode, vcode, vmid, held_levels(templates[vcode], point.vdd))
            values = held_nodeset(values, removed, keep_current=True)
            alters = [line for line in alters if not removed_device(line, f"x{copy}", removed)]
        lines += nodeset_lines(values, f"x{copy}")
        lines.append(f".nodeset v(out_{copy})={sink:.6g} v(sink_{copy})={sink:.6g}")
        control += alters
    name = f"taps_s{seed}_" + "_".join(f"{icode}v{vcode}" for icode, vcode in copies)
    control += ["op", f"write {name}.raw"]
    log, data = point.run("sign_taps.sp", name, lines, control, raw=f"{name}.raw", folder=folder)
    taps, currents, selector = {}, {}, 0.0
    for icode, vcode in copies:
        copy = f"s{seed}_{icode}_{vcode}"
        try:
            table = np.array([float(data[tap_name(f"x{copy}", code)][0]) for code in range(CODES)])
            refp, refn = float(data[f"v(refp_{copy})"][0]), float(data[f"v(refn_{copy})"][0])
            current = float(data[f"i(vsense_{copy})"][0])
        except (KeyError, IndexError) as error:
            raise BenchError(f"the tap run holds no {error}") from None
        if not np.all(np.isfinite(table)) or not np.all(np.diff(table) > 0):
            raise BenchError(f"seed {seed} icode {icode}: the taps do not rise along the string")
        if not current > 0:
            raise BenchError(f"seed {seed} icode {icode}: string current {current:.3e} A")
        selector = max(selector, abs(refp - table[vcode]), abs(refn - table[CODES - 1 - vcode]))
        taps.setdefault(icode, table)
        currents.setdefault(icode, current)
    return taps, currents, selector


def string_taps(point, requests, vmid, templates, checks=()):
    """{seed: {icode: taps}} and {seed: {icode: string current}} for every (seed, icodes) in
    requests, and the worst selector miss.

    Decks hold at most DC_COPIES operating points, because .nodeset costs ngspice time in
    proportion to the nodes it names times all the nodes of the deck, and two run at a time.
    Seeds in checks also get the selector check at vcode 0.
    """
    jobs = []
    for seed, icodes in sorted(requests.items()):
        codes = sorted(set(icodes))
        check = seed in checks
        chunks = [codes[start:start + DC_COPIES] for start in range(0, len(codes), DC_COPIES)] or [[]]
        for index, chunk in enumerate(chunks):
            if chunk or (check and index == 0):
                jobs.append((seed, chunk, check and index == 0))
    folders = queue.Queue()
    for worker in range(2):
        folders.put(point.folder / f"dc{worker}")

    def job(seed, chunk, check):
        folder = folders.get()
        try:
            return seed_taps(point, seed, chunk, vmid[seed], templates, check, folder)
        finally:
            folders.put(folder)

    found, currents, miss = {}, {}, 0.0
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [(seed, pool.submit(job, seed, chunk, check)) for seed, chunk, check in jobs]
        for seed, future in futures:
            taps, amps, selector = future.result()
            found.setdefault(seed, {}).update(taps)
            currents.setdefault(seed, {}).update(amps)
            miss = max(miss, selector)
    return found, currents, miss


def tap_threshold(table):
    """refp - refn at every vcode, P at tap k and N at tap 127 - k, from (..., 128) taps."""
    table = np.asarray(table, dtype=float)
    return table - table[..., ::-1]


def span_code(spans_mv, target_mv=FULL_SCALE_MV):
    """Fractional icode at which a span rising with icode meets the target, by linear interpolation."""
    spans_mv = np.asarray(spans_mv, dtype=float)
    if spans_mv.shape != (ICODES,) or not np.all(np.isfinite(spans_mv)):
        raise BenchError("a span is needed at each of the 64 icodes")
    if np.any(np.diff(spans_mv) <= 0):
        raise BenchError("the span does not rise with icode")
    if not spans_mv[0] <= target_mv <= spans_mv[-1]:
        return None
    code = int(np.searchsorted(spans_mv, target_mv)) - 1
    code = min(max(code, 0), ICODES - 2)
    return code + (target_mv - spans_mv[code]) / (spans_mv[code + 1] - spans_mv[code])


# CLOCKED DECISIONS

class Chain:
    """One monitor threshold slice in a clocked deck: a seed's draw, its codes and the input of each cycle.

    blocks holds (name, kind, select, guess) in order. Select 0 drives the main pair through the
    CTLE path, 1 and 2 through the reference straight and crossed (the level is then vrefp - vrefn
    or vrefn - vrefp), and 3 ties both inputs to the reference common mode. The monitor remembers
    its last decision, so every read cycle follows a cycle that decided a known bit, HISTORY_STEP
    from the guess.

    - full: the guess after a 0 and after a 1, then the same SLOPE_STEP higher, which gives the
      slope of xp - xn against the input for either history.
    - pair: the guess after a 0 and after a 1, read against the chain's slopes.
    - static: the bench reference (select 1 or 2, STATIC_STEP above the guess) or the common mode
      (select 3) held, as range calibration and offset trim apply them, each read cycle read against
      the slopes of a select-0 chain at the same codes with the history it met.
    """

    # (history steps from the guess, bit it must decide or None for a read, slope steps)
    KINDS = {
        "full": [(-1, 0, 0), (0, None, 0), (1, 1, 0), (0, None, 0), (-1, 0, 1), (0, None, 1), (1, 1, 1), (0, None, 1)],
        "pair": [(-1, 0, 0), (0, None, 0), (1, 1, 0), (0, None, 0)],
    }

    def __init__(self, label, seed, vcode, icode, trim, common_mode, blocks, slopes=None, spread=SPREAD_LIMIT_MV,
                 startup=STARTUP_CYCLES, reads=STATIC_CYCLES, current=None):
        self.label = label
        self.current = current          # string current in A of the seed at icode, for a held chain
        self.spread = spread
        self.startup = startup
        self.reads = reads
        self.seed = seed
        self.vcode = vcode
        self.icode = icode
        self.trim = trim
        self.common_mode = common_mode
        self.blocks = [tuple(block) for block in blocks]
        self.slopes = slopes            # V of xp - xn per mV at each offset after a 0 and a 1, when given
        # The first cycles after the operating point only bring the reference's kickback to its
        # running state, and are never read. A full or pair measure opens with a history cycle that
        # does the same, and a static one needs a decision before its first read.
        _, kind, select, guess = self.blocks[0]
        if kind == "static":
            startup = max(startup, 1)
        if kind == "static":
            start = (select, static_level(select, guess))
        else:
            start = (select, guess - HISTORY_STEP_MV)
        self.cycles = [start] * startup
        self.expected = [None] * startup
        self.spans = {}
        for name, kind, select, guess in self.blocks:
            first = len(self.cycles)
            if kind == "static":
                level = static_level(select, guess)
                self.cycles += [(select, level)] * reads
                self.expected += [None] * reads
                self.spans[name] = (kind, first, len(self.cycles))
                continue
            if kind not in self.KINDS:
                raise BenchError(f"no measure kind {kind}")
            for history, bit, slope in self.KINDS[kind]:
                self.cycles.append((select, guess + slope * SLOPE_STEP_MV + history * HISTORY_STEP_MV))
                self.expected.append(bit)
            self.spans[name] = (kind, first, len(self.cycles))

    def read_cycles(self):
        """Cycles whose imbalance some measure reads."""
        found = []
        for name, kind, _, _ in self.blocks:
            _, first, last = self.spans[name]
            found += [index for index in range(first, last) if kind == "static" or self.expected[index] is None]
        return found

    def retuned(self, guesses):
        """The same chain with new guesses {name: guess}."""
        blocks = [(name, kind, select, guesses.get(name, guess)) for name, kind, select, guess in self.blocks]
        return Chain(self.label, self.seed, self.vcode, self.icode, self.trim, self.common_mode, blocks, self.slopes,
                     self.spread, self.startup, self.reads, self.current)


def static_level(select, guess):
    """Input of a static measure in mV: zero at select 3, and STATIC_STEP above the guess through the
    reference, since a read within a millivolt of its threshold carries the select's own kickback."""
    if select == 3:
        return 0.0
    if select in (1, 2):
        return guess + STATIC_STEP_MV
    raise BenchError("a static measure holds select 1, 2 or 3")


def clock_parameters():
    omega = 2 * np.pi / PERIOD
    sharpness = 2.0
    for _ in range(20):
        sharpness = 2 / (omega * CLOCK_EDGE) * np.tanh(sharpness)
    return {"clock_cm": CLOCK_COMMON_MODE, "clock_swing": CLOCK_SWING, "clock_sharpness": f"{sharpness:.5f}",
            "clock_omega": f"{omega:.6e}", "clock_start": f"{CLOCK_START:.6e}"}


def staircase(values):
    """PWL points holding values[k] through cycle k, each change inside the precharge half."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        change = CLOCK_START + (cycle - 1) * PERIOD + INPUT_CHANGE
        points += [(change, values[cycle - 1]), (change + 5e-12, values[cycle])]
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points) + ")"


def chain_lines(index, chain, vmid, vdd, count, held=None):
    """Instance and sources of one chain, its cycles padded to count with its last cycle; with held,
    the supply net of each decoded RDAC line, a sign_chain_held instance."""
    cycles = chain.cycles + [chain.cycles[-1]] * (count - len(chain.cycles))
    ctle_p, ctle_n, ref_p, ref_n, select_1, select_0 = [], [], [], [], [], []
    for select, level in cycles:
        volts = level * 1e-3
        main = volts if select == 0 else 0.0
        reference = {1: volts, 2: -volts}.get(select, 0.0)
        ctle_p.append(chain.common_mode + main / 2)
        ctle_n.append(chain.common_mode - main / 2)
        ref_p.append(vmid + reference / 2)
        ref_n.append(vmid - reference / 2)
        select_1.append(vdd if select & 2 else 0.0)
        select_0.append(vdd if select & 1 else 0.0)
    name = f"c{index}"
    lines = [f"Vcp_{name} cp_{name} 0 {staircase(ctle_p)}", f"Vcn_{name} cn_{name} 0 {staircase(ctle_n)}",
             f"Vrp_{name} rp_{name} 0 {staircase(ref_p)}", f"Vrn_{name} rn_{name} 0 {staircase(ref_n)}",
             f"Vs1_{name} s1_{name} 0 {switched(0.0, select_1)}", f"Vs0_{name} s0_{name} 0 {switched(0.0, select_0)}"]
    trim_nets = []
    for bit, level in zip(range(5, -1, -1), bits(chain.trim, 6)):
        start = vdd if (TEMPLATE_TRIM >> bit) & 1 else 0.0
        final = vdd if level == "vdd" else 0.0
        if start == final:
            trim_nets.append(level)
        else:
            lines.append(f"Vt{bit}_{name} t{bit}_{name} 0 pwl(0 {start} {TEMPLATE_SWITCH:.3e} {start} "
                         f"{TEMPLATE_SWITCH + 10e-12:.3e} {final})")
            trim_nets.append(f"t{bit}_{name}")
    code_bits = bits(chain.vcode, 7) + bits(chain.icode, 6) + trim_nets
    if held is None:
        lines.append(f"X{name} ckp ckn cp_{name} cn_{name} rp_{name} rn_{name} s1_{name} s0_{name} {' '.join(code_bits)} "
                     f"smp_{name} smn_{name} vdd 0 sign_chain")
        return lines
    if not chain.current or not chain.current > 0:
        raise BenchError(f"{chain.label}: a held chain needs its string current")
    lines.append(f"X{name} ckp ckn cp_{name} cn_{name} rp_{name} rn_{name} s1_{name} s0_{name} {' '.join(code_bits)} "
                 f"smp_{name} smn_{name} vdd 0 {' '.join(held)} sign_chain_held istring={chain.current:.6e}")
    return lines


def switched(start, values):
    """A staircase whose operating point sits at start and which moves to values[0] at TEMPLATE_SWITCH."""
    text = staircase(values)
    if start == values[0]:
        return text
    return text.replace(f"pwl(0.000000e+00 {values[0]:.6f}",
                        f"pwl(0 {start:.6f} {TEMPLATE_SWITCH:.3e} {start:.6f} {TEMPLATE_SWITCH + 10e-12:.3e} "
                        f"{values[0]:.6f}", 1)


def chain_vectors(index):
    name = f"c{index}"
    return [f"v(x{name}.clkm)", f"v(x{name}.xsa_m.xp)", f"v(x{name}.xsa_m.xn)", f"v(smp_{name})", f"v(smn_{name})",
            f"v(x{name}.refp)", f"v(x{name}.refn)", f"v(x{name}.mm_p)", f"v(x{name}.mm_n)"]


def clocked_deck_lines(chains, vmid, vdd, nodesets, held=None):
    count = max(len(chain.cycles) for chain in chains) + 1
    lines = [".param " + " ".join(f"{key}={value}" for key, value in clock_parameters().items())]
    for index, chain in enumerate(chains):
        lines += chain_lines(index, chain, vmid[chain.seed], vdd, count, None if held is None else held[index])
        if nodesets is not None:
            lines += nodeset_lines(nodesets[index], f"xc{index}")
    # A deck stops once the last cycle's imbalance is read. That cycle is always a read, whose own
    # bit no measure needs.
    stop = CLOCK_START + (count - 2) * PERIOD + LAST_WINDOW
    return lines, count - 1, stop


def pace_lines(cycles, lag=None):
    """Window function and frequency of the step pacer of sign_held.sp, over the evaluation of each
    read cycle, from READ_WINDOW or, with the monitor clock's lag behind the bench clock, LAG_WINDOW.

    ngspice has no step ceiling per interval, and a breakpoint would cut the integration order and
    the step after it. The pacer's six capacitors, driven at pace_omega in six phases and never
    above chgtol in charge, make the truncation error hold every step inside the window under
    MAX_STEP, and outside it they carry no charge and the tran ceiling of OUTSIDE_STEP holds.
    """
    window = READ_WINDOW if lag is None else (lag + LAG_WINDOW[0], lag + LAG_WINDOW[1])
    terms = []
    for cycle in cycles:
        start = CLOCK_START + cycle * PERIOD + window[0] - 2 * PACE_EDGE
        end = CLOCK_START + cycle * PERIOD + window[1] + 2 * PACE_EDGE
        terms.append(f"(1+tanh((x-{start:.4e})/{PACE_EDGE:.1e}))*(1-tanh((x-{end:.4e})/{PACE_EDGE:.1e}))")
    body = "0.25*(" + "+".join(terms) + ")" if terms else "0"
    return [f".func read_window(x) {{{body}}}", f".param pace_omega={pace_omega():.5e} pace_charge={PACE_CHARGE:.1e}"]


def pace_omega(step=PACE_STEP, charge=PACE_CHARGE, chgtol=1e-14, reltol=1e-3, trtol=7.0):
    """Frequency at which the trapezoidal truncation error of a capacitor whose charge stays under chgtol
    limits the step to step: the step cubed is 72 trtol reltol chgtol over the charge's third derivative."""
    return (72 * trtol * reltol * chgtol / (charge * step ** 3)) ** (1 / 3)


def chain_templates(point, vcodes, common_mode, vmid):
    """Node voltages of draw-free chains at each vcode with every current DAC branch on, and of one
    at vcode 127 with every branch off, each found once by gmin stepping: {vcode or "off": values}.
    Each chain has a deck of its own, since gmin stepping of ten chains in one deck took longer."""
    keys = sorted(set(vcodes)) + ["off"]
    folders = queue.Queue()
    for worker in range(2):
        folders.put(point.folder / f"dc{worker}")

    def job(key):
        chain = Chain(f"template {key}", 0, 127 if key == "off" else key, 0 if key == "off" else ICODES - 1,
                      TEMPLATE_TRIM, common_mode, [("template", "pair", 0, 0.0)], slopes="none")
        lines, _, _ = clocked_deck_lines([chain], {0: vmid}, point.vdd, None)
        folder = folders.get()
        try:
            log, _ = point.run("sign_clocked.sp", f"template_{key}", lines, ["op", "print all"], folder=folder)
        finally:
            folders.put(folder)
        return node_voltages(log, "xc0")

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(job, key) for key in keys}
        return {key: future.result() for key, future in futures.items()}


def chain_nodeset(templates, vcode, icode):
    """A chain's node voltages at vcode and icode from the templates, with each branch in its state."""
    if vcode not in templates:
        raise BenchError(f"no template chain at vcode {vcode}")
    values = dict(templates[vcode])
    for bit in range(6):
        if not (icode >> bit) & 1:
            values.update({name: value for name, value in templates["off"].items() if f"xidac.xbit{bit}." in name})
    return values


def string_nodeset(templates, vcode, icode):
    """The nodes of a sign_string copy, taken from a chain's nodeset."""
    values = chain_nodeset(templates, vcode, icode)
    kept = ("xbias.", "xidac.", "xrdac.")
    # The string's own nodes converge without a guess at typical, but not at slow_cold, where
    # every operating point then fell back on gmin stepping.
    return {name: value for name, value in values.items()
            if name.startswith(kept) or name in ("iref", "nbias", "nref", "bias_vmid", "idac_out", "vmid")}


def run_chains(point, chains, vmid, templates, name, folder=None):
    """One transient of every chain, each a sign_chain_held instance; returns the raw vectors and
    the cycle count."""
    subckt, removed = held_rdac(point)
    held, nodesets = [], []
    for chain in chains:
        if chain.vcode not in templates:
            raise BenchError(f"{chain.label}: no template chain at vcode {chain.vcode}")
        held.append(held_levels(templates[chain.vcode], point.vdd))
        nodesets.append(held_nodeset(chain_nodeset(templates, chain.vcode, chain.icode), removed))
    lines, count, stop = clocked_deck_lines(chains, vmid, point.vdd, nodesets, held)
    reads = sorted({cycle for chain in chains for cycle in chain.read_cycles()})
    lines = subckt.splitlines() + lines + pace_lines(reads, point.lag)
    saved = [vector for index in range(len(chains)) for vector in chain_vectors(index)]
    lines += [".save " + " ".join(saved[start:start + 20]) for start in range(0, len(saved), 20)]
    control = ["set filetype=binary"]
    for index, chain in enumerate(chains):
        control += [line for line in point.alters(HELD_PATHS, f"xc{index}", chain.seed)
                    if not removed_device(line, f"xc{index}", removed)]
    control += [f"tran 1p {stop:.6e} 0 {OUTSIDE_STEP:.1e}", f"write {name}.raw"]
    _, data = point.run("sign_held.sp", name, lines, control, stop_time=stop, raw=f"{name}.raw", folder=folder)
    return data, count


# HELD RDAC
# The clocked chains hold the RDAC's code buffers and decoder, which are static at a fixed code,
# and replace the current DAC by the string current of the same seed and icode. Together they are
# half of a chain's devices.

def subckt_lines(netlist_text, name):
    """Lines of one .subckt of the netlist, continuations joined and comments dropped."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if text.startswith("+"):
            if inside:
                lines[-1] += " " + text[1:].strip()
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            if inside:
                lines.append(text)
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(text)
    raise BenchError(f"the netlist holds no subckt {name}")


def instance_nets(words):
    kind = words[0][0].lower()
    if kind == "x":
        return [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"][:-1]
    if kind == "n":
        return [word.lower() for word in words[1:5]]
    return [word.lower() for word in words[1:3]]


def instance_cell(words):
    return [word for word in words[1:] if "=" not in word and word.lower() != "params:"][-1].lower()


def derive_held(netlist_text):
    """(rdac_held subckt text, names of the instances and nets it leaves out) from the netlist's rdac: every
    subcircuit instance whose cell has no resistor goes, and the nets that it drove into what stays
    become ports after the rdac's own."""
    lines = subckt_lines(netlist_text, "rdac")
    ports = [word.lower() for word in lines[0].split()[2:]]
    kept, removed = [], []
    for line in lines[1:]:
        words = line.split()
        if words[0][0].lower() == "x":
            body = subckt_lines(netlist_text, instance_cell(words))[1:]
            if not any(entry.split()[0][0].lower() == "r" for entry in body):
                removed.append(words)
                continue
        kept.append(words)
    driven = {net for words in removed for net in instance_nets(words)}
    used = {net for words in kept if words[0][0].lower() != "c" for net in instance_nets(words)}
    # wire loads of nets that only the left-out instances use go with them
    kept = [words for words in kept if words[0][0].lower() != "c" or not set(instance_nets(words)) & (driven - used)]
    held = (driven & used) - set(ports) - {"0"}
    if held != set(HELD_NETS):
        raise BenchError(f"the RDAC's decoded lines are {sorted(held)}, not the held chain's {list(HELD_NETS)}")
    text = [".subckt rdac_held " + " ".join(ports + list(HELD_NETS))] + [" ".join(words) for words in kept]
    gone = {words[0].lower() for words in removed} | (driven - used)
    return "\n".join(text + [".ends rdac_held"]), gone


def held_rdac(point):
    if getattr(point, "held", None) is None:
        point.held = derive_held(point.netlist_text)
    return point.held


def held_levels(template, vdd):
    """Supply net of every decoded line from a draw-free chain's operating point at the same vcode."""
    levels = []
    for net in HELD_NETS:
        value = template.get(f"xrdac.{net}")
        if value is None:
            raise BenchError(f"the template holds no xrdac.{net}")
        if min(value, vdd - value) > 0.05 * vdd:
            raise BenchError(f"the decoded line {net} sits at {value:.3f} V, off both rails")
        levels.append("vdd" if value > vdd / 2 else "0")
    return levels


def held_nodeset(values, removed, keep_current=False):
    """A chain's nodeset without the nodes that the held chain does not have, the current DAC's
    kept with keep_current."""
    kept = {}
    for name, value in values.items():
        steps = name.split(".")
        current_dac = steps[0] in ("xbias", "xidac") or name in ("iref", "nbias", "nref", "bias_vmid")
        if current_dac and not keep_current:
            continue
        if steps[0] == "xrdac" and (steps[1] in removed or steps[1] in HELD_NETS):
            continue
        kept[name] = value
    return kept


def removed_device(line, prefix, removed):
    match = re.match(rf"alter @n\.{re.escape(prefix)}\.xrdac\.([^.]+)\.", line)
    return bool(match and match[1] in removed)


def chain_readings(point, chains, vmid, templates, name):
    """{label: readings of every cycle} of all chains, CLOCKED_CHAINS to a deck and two decks at a time.

    .nodeset costs ngspice time in proportion to the nodes it names times all the nodes of the deck,
    so large decks spend longer on their operating point than on their cycles.
    """
    # Chains of like length share a deck, since every chain runs as long as the deck's longest.
    ordered = sorted(chains, key=lambda chain: len(chain.cycles))
    groups = [ordered[start:start + CLOCKED_CHAINS] for start in range(0, len(ordered), CLOCKED_CHAINS)]
    folders = queue.Queue()
    for worker in range(2):
        folders.put(point.folder / f"clocked{worker}")

    def job(index, group):
        folder = folders.get()
        try:
            data, count = run_chains(point, group, vmid, templates, f"{name}_{index}", folder)
        finally:
            folders.put(folder)
        found = {}
        for position, chain in enumerate(group):
            prefix = f"c{position}"
            try:
                readings = cycle_readings(
                    data["time"], data[f"v(x{prefix}.clkm)"], data[f"v(x{prefix}.xsa_m.xp)"],
                    data[f"v(x{prefix}.xsa_m.xn)"], data[f"v(smp_{prefix})"], data[f"v(smn_{prefix})"], point.vdd,
                    count)
                before = np.array([reading["edge"] for reading in readings]) - 2e-12
                common = (data[f"v(x{prefix}.refp)"] + data[f"v(x{prefix}.refn)"]) / 2 \
                    - (data[f"v(x{prefix}.mm_p)"] + data[f"v(x{prefix}.mm_n)"]) / 2
                for reading, value in zip(readings, np.interp(before, data["time"], common)):
                    reading["aux_cm"] = float(value)
                found[chain.label] = readings
                outputs = (data[f"v(x{prefix}.refp)"][0] - data[f"v(x{prefix}.refn)"][0]) * 1e3
                point.held_outputs[chain.label] = (chain.seed, chain.icode, chain.vcode, float(outputs))
            except KeyError as error:
                raise BenchError(f"{name}: the run holds no {error}") from None
            except BenchError as error:
                raise BenchError(f"{name}, {chain.label}: {error}") from None
        return found

    readings = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for found in [pool.submit(job, index, group) for index, group in enumerate(groups)]:
            readings.update(found.result())
    if point.lag is None:
        point.lag = monitor_lag(readings)
    return readings


def monitor_lag(readings):
    """Median lag in s of the monitor clock's rising crossings behind the bench clock's, from the third
    cycle on, where the clock buffer has settled to within 0.5 ps."""
    lags = [reading["edge"] - CLOCK_START - cycle * PERIOD for found in readings.values()
            for cycle, reading in enumerate(found) if cycle >= 2]
    if not lags:
        raise BenchError("no clocked cycle to take the monitor clock's lag from")
    lag = float(np.median(lags))
    if not 0 < lag < PERIOD / 4:
        raise BenchError(f"the monitor clock lags the bench clock by {lag * 1e12:.1f} ps")
    return lag


# READING DECISIONS

def rising_crossings(time, signal, level):
    time, signal = np.asarray(time), np.asarray(signal)
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_readings(time, clock, xp, xn, outp, outn, vdd, cycles):
    """Clock edge, decision and xp - xn at each imbalance offset for every cycle of one chain.

    The decision is the SR latch's bit READ_AFTER_EDGE after the edge, and it must be resolved.
    The monitor's clock pin edges must be one a period, each within its own cycle.
    """
    edges = rising_crossings(time, clock, vdd / 2)
    found = []
    for cycle in range(cycles):
        start = CLOCK_START + cycle * PERIOD - 20e-12
        inside = edges[(edges > start) & (edges < start + PERIOD)]
        if len(inside) != 1:
            raise BenchError(f"cycle {cycle}: {len(inside)} monitor clock edges")
        found.append(inside[0])
    edges = np.array(found)
    if np.any(np.diff(edges) < 0.8 * PERIOD):
        raise BenchError("the monitor clock edges are not a period apart")
    readings = []
    for cycle, edge in enumerate(edges):
        if edge + IMBALANCE_OFFSETS[-1] > time[-1]:
            raise BenchError(f"cycle {cycle}: the run ends before its imbalance is read")
        imbalance = np.interp(edge + IMBALANCE_OFFSETS, time, np.asarray(xp) - np.asarray(xn))
        read = edge + READ_AFTER_EDGE
        if read <= time[-1]:
            level = np.interp(read, time, np.asarray(outp) - np.asarray(outn))
            if abs(level) < 0.5 * vdd:
                raise BenchError(f"cycle {cycle}: decision not resolved ({level:.3f} V)")
            bit = int(level > 0)
        elif cycle == cycles - 1:
            # The last cycle's decision is taken from the regenerated pair at the run's end, and
            # stays unknown when it has not resolved there.
            level = float(np.asarray(xp)[-1] - np.asarray(xn)[-1])
            bit = int(level < 0) if abs(level) >= 0.5 * vdd else None
        else:
            raise BenchError(f"cycle {cycle}: the run ends before its decision is read")
        readings.append({"edge": float(edge), "bit": bit, "imbalance": imbalance})
    return readings


class Unresolved(BenchError):
    estimate = None


def history_estimates(level, reading, slope):
    """Threshold in mV at each offset from one read cycle, xp - xn being slope x (threshold - level)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return level + reading["imbalance"] / slope


def agreed(estimates, usable, what, spread=SPREAD_LIMIT_MV):
    """The mean over usable offsets, which must be enough and agree.

    When they do not, the median of the last usable offsets, nearest the exponential regime,
    goes with the failure as the next guess.
    """
    count = np.count_nonzero(usable)
    if count >= MIN_OFFSETS and np.ptp(estimates[usable]) <= spread:
        return float(np.mean(estimates[usable]))
    failure = Unresolved(f"{what}: {count} imbalance offsets usable, spread "
                         f"{np.ptp(estimates[usable]) if count else float('nan'):.3f} mV")
    if count:
        failure.estimate = float(np.median(estimates[usable][-3:]))
    raise failure


def linear(*readings):
    usable = np.ones(len(IMBALANCE_OFFSETS), dtype=bool)
    for reading in readings:
        usable &= np.abs(reading["imbalance"]) < IMBALANCE_LIMIT
    return usable


def read_offsets(reading, slope):
    """Offsets at which a read cycle's xp - xn is large enough to be the input's own and still linear.

    Early in regeneration xp - xn also carries the kickback of the select in force, which the
    slopes of another select do not share. A read within a few microvolts of its threshold never
    grows past the floor inside the linear range, and its last offsets stand in.
    """
    linear_here = linear(reading) & np.isfinite(slope)
    usable = linear_here & (np.abs(reading["imbalance"]) >= READ_FLOOR)
    if np.count_nonzero(usable) < MIN_OFFSETS and np.any(linear_here):
        usable = np.zeros_like(linear_here)
        usable[np.nonzero(linear_here)[0][-MIN_OFFSETS:]] = True
    return usable


def block_result(chain, kind, cycles, readings, slopes, spread=SPREAD_LIMIT_MV):
    """({"after0", "after1", "mean", "split"} thresholds in mV, slopes or None) of one block.

    slopes is {"slope": [after a 0, after a 1], "split": mV}. Every cycle that sets a history must
    have decided the bit it was there for. A static block that met one history only takes the
    other from the split of the chain whose slopes it reads.
    """
    found = [readings[index] for index in cycles]
    levels = [chain.cycles[index][1] for index in cycles]
    for reading, expected in zip(found, [chain.expected[index] for index in cycles]):
        if expected is not None and reading["bit"] != expected:
            raise Unresolved("a history cycle decided the other bit")
    if kind == "full":
        pairs = []
        for low, high in ((1, 5), (3, 7)):
            slope = (found[low]["imbalance"] - found[high]["imbalance"]) / SLOPE_STEP_MV
            pairs.append(np.where(linear(found[low], found[high]) & (slope > MIN_SLOPE), slope, np.nan))
        slopes = {"slope": pairs, "split": None}
    if slopes is None:
        raise BenchError(f"{chain.label}: a {kind} measure needs slopes from a full measure")
    if kind == "static":
        reads = [(index, readings[cycles[index] - 1]["bit"]) for index in range(len(cycles))]
    else:
        reads = [(1, 0), (3, 1)]
    estimates, failures = {0: [], 1: []}, []
    for index, history in reads:
        slope = slopes["slope"][history]
        values = history_estimates(levels[index], found[index], slope)
        try:
            estimates[history].append(agreed(values, read_offsets(found[index], slope), f"{kind} after {history}",
                                             spread))
        except Unresolved as failure:
            failures.append(failure)
            if failure.estimate is not None:
                estimates[history].append(failure.estimate)
    values = {f"after{history}": float(np.mean(found_values)) for history, found_values in estimates.items()
              if found_values}
    if failures:
        failure = failures[0]
        failure.estimate = float(np.mean(list(values.values()))) if values else None
        raise failure
    if "after0" not in values or "after1" not in values:
        split = slopes["split"]
        if split is None:
            raise BenchError(f"{chain.label}: one history only, and no split to complete it")
        if "after0" in values:
            values["after1"] = values["after0"] + split
        else:
            values["after0"] = values["after1"] - split
    values["mean"] = (values["after0"] + values["after1"]) / 2
    values["split"] = values["after1"] - values["after0"]
    if kind == "full":
        slopes = {"slope": slopes["slope"], "split": values["split"]}
    return values, (slopes if kind == "full" else None)


def rough_guess(chain, cycles, readings, slopes, guess):
    """A new guess for a block that did not resolve, from its read cycles or where its decisions fell."""
    for index in cycles:
        if chain.expected[index] is None and slopes is not None:
            for history, slope in enumerate(slopes["slope"]):
                estimates = history_estimates(chain.cycles[index][1], readings[index], slope)
                usable = linear(readings[index]) & np.isfinite(slope)
                if np.any(usable):
                    return float(np.median(estimates[usable]))
    bits = [readings[index]["bit"] for index in cycles if chain.expected[index] is not None]
    expected = [chain.expected[index] for index in cycles if chain.expected[index] is not None]
    wrong = [bit for bit, want in zip(bits, expected) if bit != want]
    if wrong and all(bit == 1 for bit in wrong):
        return guess - HISTORY_STEP_MV
    if wrong and all(bit == 0 for bit in wrong):
        return guess + HISTORY_STEP_MV
    return guess


def chain_results(chain, readings, slopes=None):
    """{name: thresholds} of one chain, the slopes it found, and {name: new guess} for blocks that
    did not resolve."""
    results, retry = {}, {}
    for name, kind, select, guess in chain.blocks:
        _, first, last = chain.spans[name]
        cycles = list(range(first, last))
        try:
            values, found_slopes = block_result(chain, kind, cycles, readings, slopes, chain.spread)
        except Unresolved as failure:
            if failure.estimate is not None and abs(failure.estimate - guess) < 3 * HISTORY_STEP_MV:
                retry[name] = failure.estimate
            else:
                retry[name] = rough_guess(chain, cycles, readings, slopes, guess)
            if kind == "full":
                break
            continue
        if kind in ("full", "pair") and abs(values["mean"] - guess) > RECENTRE_MV:
            retry[name] = values["mean"]
            if kind == "full":
                break
            continue
        results[name] = values
        if found_slopes is not None:
            slopes = found_slopes
    return results, slopes, retry


def measure(point, chains, vmid, templates, name, known=None):
    """Thresholds of every chain, {label: {measure: thresholds}}, and each chain's slopes,
    retrying the blocks whose cycles missed their guess.

    A chain's slopes may name another chain's label, in this batch or in known.
    """
    results, slopes = {}, dict(known or {})
    pending = list(chains)
    for attempt in range(RETRIES + 1):
        if not pending:
            return results, slopes
        readings = chain_readings(point, pending, vmid, templates, f"{name}_{attempt}")
        again = []
        ordered = sorted(pending, key=lambda chain: isinstance(chain.slopes, str))
        for chain in ordered:
            given = chain.slopes
            if isinstance(given, str):
                if given not in slopes:
                    again.append(chain)
                    continue
                given = slopes[given]
            found, chain_slopes, retry = chain_results(chain, readings[chain.label], given)
            if retry:
                guesses = {key: value["mean" if "mean" in value else "after0"] for key, value in found.items()}
                again.append(chain.retuned({**guesses, **retry}))
                continue
            read_cycles = [index for index in range(chain.startup, len(chain.cycles))]
            found["aux_cm_mv"] = float(np.mean([readings[chain.label][index].get("aux_cm", np.nan)
                                                for index in read_cycles])) * 1e3
            results[chain.label] = found
            slopes[chain.label] = chain_slopes
        pending = again
    if not pending:
        return results, slopes
    raise BenchError(f"{name}: {', '.join(chain.label for chain in pending)} never resolved their thresholds")


# RANGE CALIBRATION IN ICARUS

def calibration_file(transfers):
    """Lines of the testbench's transfer file, in microvolts: per lane 64 straight thresholds and
    the straight split, then 64 crossed thresholds and the crossed split."""
    lines = []
    for lane, transfer in enumerate(transfers):
        for side in ("straight", "crossed"):
            values = np.asarray(transfer[side], dtype=float)
            if values.shape != (ICODES,) or not np.all(np.isfinite(values)):
                raise BenchError(f"lane {lane}: the {side} transfer needs 64 finite thresholds")
            split = float(transfer.get(f"{side}_split", 0.0))
            if not math.isfinite(split):
                raise BenchError(f"lane {lane}: the {side} split is not a number")
            lines += [str(int(round(value * 1e3))) for value in values] + [str(int(round(split * 1e3)))]
    return "\n".join(lines) + "\n"


def parse_calibration(log, lanes):
    if not re.search(r"^cal_tb finished", log, re.M):
        error = re.search(r"^cal_tb error: .*$", log, re.M)
        raise BenchError(error[0] if error else "the range calibration did not reach its end")
    found = {}
    for match in re.finditer(r"^found lane (\d+) icode (\d+) flips (\d+) (\d+) cal_fail (\d) decisions (\d+)$", log, re.M):
        found[int(match[1])] = {"icode": int(match[2]), "flip_straight": int(match[3]) / 16,
                                "flip_crossed": int(match[4]) / 16, "cal_fail": bool(int(match[5])),
                                "decisions": int(match[6])}
    missing = [lane for lane in range(lanes) if lane not in found]
    if missing:
        raise BenchError(f"the range calibration reported nothing for lane {missing[0]}")
    visited = {lane: set() for lane in range(lanes)}
    for match in re.finditer(r"^apply lane (\d+) icode (\d+)$", log, re.M):
        visited.setdefault(int(match[1]), set()).add(int(match[2]))
    for lane in range(lanes):
        found[lane]["visited"] = visited[lane]
    return [found[lane] for lane in range(lanes)]


def calibrate(transfers, folder, noise_mv=NOISE_MV, vref_mv=VREF_MV, seed=1, rtl=ROOT / "rtl"):
    """What rtl/rdac_cal.sv finds for each lane's transfer: icode, both flips in codes, cal_fail and
    the icodes it applied. Each counted decision is 1 when the reference plus a Gaussian draw of
    noise_mv rms exceeds the threshold at the codes in force."""
    source = Path(rtl) / "rdac_cal.sv"
    for path in (source, CAL_BENCH):
        if not path.is_file():
            raise BenchError(f"no {path}")
    text = calibration_file(transfers)
    Path(folder).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        (scratch / "transfers.txt").write_text(text)
        image = scratch / "cal_tb.vvp"
        command = ["iverilog", "-g2012", f"-Pcal_tb.LANES={len(transfers)}", "-s", "cal_tb", "-o", str(image),
                   str(CAL_BENCH), str(source)]
        try:
            build = subprocess.run(command, capture_output=True, text=True)
            if build.returncode != 0 or not image.exists():
                raise BenchError(f"Icarus build of the range calibration failed: {(build.stdout + build.stderr).strip()}")
            run = subprocess.run(["vvp", "-n", str(image), f"+transfers={scratch / 'transfers.txt'}",
                                  f"+vref_uv={round(vref_mv * 1e3)}", f"+noise_uv={round(noise_mv * 1e3)}",
                                  f"+seed={int(seed)}"], capture_output=True, text=True)
        except FileNotFoundError as error:
            raise BenchError(f"{error.filename} is not installed") from None
    log = run.stdout + run.stderr
    (Path(folder) / "calibration.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"the range calibration stopped with exit code {run.returncode}")
    return parse_calibration(log, len(transfers))


# FIGURES

def largest_magnitude(values):
    """The largest magnitude, for a row whose limit holds either sign."""
    return abs(worst(values))


def worst(values):
    """The value of largest magnitude, sign kept; every value must be a number."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("a figure is missing or not a number")
    return float(values[int(np.argmax(np.abs(values)))])


def linearity(threshold_mv, offset_mv):
    """Span error in % of full scale, and the worst INL and DNL in LSB, of 128 thresholds in mV
    after the offset, against the nominal line (k - 63.5) mV."""
    threshold = np.asarray(threshold_mv, dtype=float) - float(offset_mv)
    if threshold.shape != (CODES,) or not np.all(np.isfinite(threshold)):
        raise BenchError("linearity needs 128 finite thresholds")
    codes = np.arange(CODES)
    inl = (threshold - (codes - 63.5) * LSB_MV) / LSB_MV
    dnl = np.diff(threshold) / LSB_MV - 1
    span = (threshold[-1] - threshold[0]) / FULL_SCALE_MV - 1
    return {"span_error_pct": span * 100, "inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": float(np.max(np.abs(dnl)))}


def interpolated(codes, values, count=CODES):
    """Values at every code from a few measured codes, linear between them; both ends must be measured."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise BenchError("measured codes must rise, one value each")
    if codes[0] != 0 or codes[-1] != count - 1 or not np.all(np.isfinite(values)):
        raise BenchError("the measured codes must reach both ends with finite values")
    return np.interp(np.arange(count), codes, values)


def scaled(threshold_mv, offset_mv, seed_offset_mv, taps_mv, reference_taps_mv):
    """A draw-free transfer moved to a seed and its current: the part beyond the draw-free offset
    follows the ratio of the seed's DC tap differential to the draw-free one's at each code, and the
    seed's own offset is added."""
    taps_mv = np.asarray(taps_mv, dtype=float)
    reference_taps_mv = np.asarray(reference_taps_mv, dtype=float)
    if np.any(np.abs(reference_taps_mv) < 0.1 * LSB_MV) or np.any(np.sign(taps_mv) != np.sign(reference_taps_mv)):
        raise BenchError("the tap differentials to scale by change sign or vanish")
    return seed_offset_mv + (np.asarray(threshold_mv, dtype=float) - offset_mv) * taps_mv / reference_taps_mv


def held_tap_error(outputs, taps, limit_mv=HELD_LIMIT_MV):
    """Worst difference in mV between the held chains' outputs at their operating point and the DC
    taps of the same seed and codes; beyond limit_mv a chain is not the circuit it stands for."""
    if not outputs:
        raise BenchError("no held chain ran")
    worst_error = 0.0
    for label, (seed, icode, vcode, value) in outputs.items():
        expected = tap_mv(taps[seed], icode)[vcode]
        error = value - expected
        if not abs(error) <= limit_mv:
            raise BenchError(f"{label}: held outputs {value:.3f} mV against the taps' {expected:.3f} mV")
        worst_error = max(worst_error, abs(error))
    return worst_error


def calibration_icodes(result, transfer, vref_mv=VREF_MV, margin_mv=SENSITIVE_MV):
    """The icodes of one lane's calibration that need taps of their own: the code found, both codes
    about each flip, and every visited code whose predicted threshold lies within margin_mv of the
    reference. A search step further away counts all ones or all zeros whatever the prediction's
    error, so the searches and their counts stay as with every visited code measured.
    A failed calibration needs every visited code."""
    needed = {result["icode"]}
    if result["cal_fail"]:
        return needed | set(result["visited"])
    for flip in (result["flip_straight"], result["flip_crossed"]):
        upper = int(np.clip(math.ceil(flip), 0, ICODES - 1))
        needed |= {max(upper - 1, 0), upper}
    straight = np.asarray(transfer["straight"], dtype=float)
    crossed = np.asarray(transfer["crossed"], dtype=float)
    for code in result["visited"]:
        if abs(straight[code] - vref_mv) < margin_mv or abs(crossed[code] + vref_mv) < margin_mv:
            needed.add(code)
    return needed


# SIGN-OFF POINT

TRIM_CURVE = (16, 48)     # besides the middle code, on the draw-free lane
TRIM_STEP_GUESS_MV = 1.047  # per trim code, at a monitor clock lag of TRIM_GUESS_LAG
TRIM_GUESS_LAG = 21e-12
TRIM_GUESS_POWER = 0.72   # the step falls with the lag, 1.34 mV at 15 ps to 0.83 mV at 30 ps over the corners
KICK_GUESS_MV = 1.0       # the dummy-channel monitor, typical


def trim_step_guess(lag):
    """Guess in mV of the monitor's threshold step per trim code, from the monitor clock's lag in s.
    Both follow the speed of the corner, and a guess within 0.1 mV a code keeps the reads at trim
    codes 16 and 48 within RECENTRE_MV of their thresholds."""
    if lag is None or not lag > 0:
        raise BenchError("the trim step guess needs the monitor clock's lag")
    return TRIM_STEP_GUESS_MV * (TRIM_GUESS_LAG / lag) ** TRIM_GUESS_POWER


def tap_mv(taps, icode):
    if icode not in taps:
        raise BenchError(f"no tap operating point at icode {icode}")
    return tap_threshold(taps[icode]) * 1e3


def predicted_taps(taps):
    """refp - refn in mV at every icode and vcode, from the icodes measured: a measured icode keeps its
    own taps, and the others scale the nearest measured one by the span, linear in icode between
    measured codes. Only guesses and unmeasured search steps use the prediction."""
    measured = sorted(taps)
    spans = [tap_mv(taps, icode)[-1] - tap_mv(taps, icode)[0] for icode in measured]
    if len(measured) < 2:
        raise BenchError("the prediction needs taps at two icodes or more")
    codes = np.arange(ICODES)
    span = np.interp(codes, measured, spans)
    low = (spans[1] - spans[0]) / (measured[1] - measured[0])
    high = (spans[-1] - spans[-2]) / (measured[-1] - measured[-2])
    span = np.where(codes < measured[0], spans[0] + low * (codes - measured[0]), span)
    span = np.where(codes > measured[-1], spans[-1] + high * (codes - measured[-1]), span)
    table = np.zeros((ICODES, CODES))
    for icode in range(ICODES):
        if icode in taps:
            table[icode] = tap_mv(taps, icode)
            continue
        nearest = min(measured, key=lambda code: abs(code - icode))
        table[icode] = tap_mv(taps, nearest) * span[icode] / (spans[measured.index(nearest)])
    return table


def ideal_icode(spans_mv):
    found = span_code(spans_mv)
    if found is None:
        raise BenchError("the full-scale span lies outside the current DAC's range")
    return found


def seed_offsets(point, seeds, common, vmid, templates, slopes, curve, currents):
    """Each seed's monitor threshold in mV at select 3, vcode 64 and icode 25 (the offset trim's
    condition) at a trim code near its own: {seed: (code, threshold)}.

    The inputs of select 3 are always at zero, so a seed whose threshold lies beyond what the
    imbalance reads moves its trim code along the draw-free trim curve.
    """
    step = (curve[48] - curve[16]) / 32
    if not step > 0:
        raise BenchError("the monitor's threshold does not rise with its trim code")
    codes = {seed: TRIM_MID for seed in seeds}
    found = {}
    for attempt in range(RETRIES + 1):
        pending = [seed for seed in seeds if seed not in found]
        if not pending:
            return found
        chains = [Chain(f"s{seed}", seed, 64, RESET_ICODE, codes[seed], common[seed], [("offset", "static", 3, 0.0)],
                        slopes=slopes, spread=STATIC_SPREAD_MV, startup=1, reads=1, current=currents[seed][RESET_ICODE])
                  for seed in pending]
        found_readings = chain_readings(point, chains, vmid, templates, f"offsets_{attempt}")
        for seed, chain in zip(pending, chains):
            readings = found_readings[chain.label]
            try:
                _, first, last = chain.spans["offset"]
                values, _ = block_result(chain, "static", list(range(first, last)), readings, slopes, chain.spread)
            except Unresolved as failure:
                estimate = failure.estimate
                if estimate is not None and abs(estimate) <= NEAR_MV:
                    # The select's own kickback spreads a read this close to its threshold, and a
                    # millivolt is all that the trim search and the offset's own figure need.
                    history = readings[first - 1]["bit"]
                    found[seed] = (codes[seed], estimate + (-0.5 if history else 0.5) * slopes["split"])
                    continue
                if estimate is None:
                    estimate = -4 * step if readings[-1]["imbalance"][-1] < 0 else 4 * step
                moved = int(np.clip(codes[seed] - round(estimate / step), 0, ICODES - 1))
                if moved == codes[seed]:
                    moved = int(np.clip(codes[seed] - np.sign(estimate), 0, ICODES - 1))
                codes[seed] = moved
                continue
            found[seed] = (codes[seed], values["mean"])
    if len(found) == len(seeds):
        return found
    raise BenchError(f"seeds {', '.join(str(seed) for seed in seeds if seed not in found)}: the offset never came "
                     "within the imbalance's linear range")


def run_point(point, seeds):
    """Every figure of one sign-off point, {name: value}."""
    started = own_seconds() + child_seconds()
    started_own = own_seconds()
    all_seeds = [0, *seeds]

    # FRONT END
    common, vmid = front_end(point, seeds)

    # TEMPLATES AND FIRST TAPS
    templates = chain_templates(point, [0, 64, 127, *SHAPE_CODES], common[0], vmid[0])
    taps = {seed: {} for seed in all_seeds}
    currents = {seed: {} for seed in all_seeds}

    def add_taps(wanted, checks=()):
        wanted = {seed: set(codes) - set(taps[seed]) for seed, codes in wanted.items()}
        found, amps, miss = string_taps(point, {seed: codes for seed, codes in wanted.items() if codes or seed in checks},
                                        vmid, templates, checks)
        for seed, table in found.items():
            taps[seed].update(table)
            currents[seed].update(amps[seed])
        return miss

    # The draw-free lane's taps set the code at which the draw-free transfer is measured, and
    # every seed starts from that code.
    selector = add_taps({0: {32}}, checks=[0])
    nominal_table = predicted_taps(taps[0])
    guessed_spans = (nominal_table[:, 127] - nominal_table[:, 0]) * (1 - 2 * KICK_GUESS_MV / FULL_SCALE_MV)
    run_icode = int(np.clip(round(ideal_icode(guessed_spans)), 0, ICODES - 1))
    selector = max(selector, add_taps({seed: {run_icode} for seed in all_seeds}, checks=seeds))
    reference = tap_mv(taps[0], run_icode)
    trim_taps = tap_mv(taps[0], RESET_ICODE)

    # DRAW-FREE LANE WITH THE INPUTS OPEN
    # Every draw-free threshold is taken at trim code 32. The trim adds an offset alone, which the
    # transfers of the seeds take from their own trimmed offsets.
    trim_current, run_current = currents[0][RESET_ICODE], currents[0][run_icode]
    fulls = [Chain("F64", 0, 64, RESET_ICODE, TRIM_MID, common[0], [("open", "full", 0, trim_taps[64])],
                   current=trim_current),
             Chain("N127", 0, 127, run_icode, TRIM_MID, common[0],
                   [("op", "full", 0, reference[127] - KICK_GUESS_MV)], current=run_current),
             Chain("N0", 0, 0, run_icode, TRIM_MID, common[0], [("op", "full", 0, reference[0] + KICK_GUESS_MV)],
                   current=run_current),
             Chain("C127", 0, 127, run_icode, TRIM_MID, common[0],
                   [("cal", "full", 1, reference[127] - KICK_GUESS_MV)], current=run_current),
             Chain("C0", 0, 0, run_icode, TRIM_MID, common[0], [("cal", "full", 2, reference[0] + KICK_GUESS_MV)],
                   current=run_current)]
    found, slopes = measure(point, fulls, vmid, templates, "nominal_open")
    open_middle = found["F64"]["open"]["mean"]
    kick_top = found["N127"]["op"]["mean"] - reference[127]
    kick_bottom = found["N0"]["op"]["mean"] - reference[0]

    # DRAW-FREE LANE AT THE TRIM CONDITION, THE CALIBRATION POINTS AND THE OTHER CODES
    # The trim curve is read with the inputs open at select 0, since far from its own code the
    # threshold at select 3 lies beyond what the imbalance reads. Select 3 differs from select 0 by
    # the middle code's difference.
    reads = [Chain("S64", 0, 64, RESET_ICODE, TRIM_MID, common[0], [("short", "static", 3, 0.0)], slopes="F64",
                   current=trim_current)]
    reads += [Chain(f"W{code}", 0, 64, RESET_ICODE, code, common[0],
                    [("open", "pair", 0, open_middle + (code - TRIM_MID) * trim_step_guess(point.lag))], slopes="F64",
                    current=trim_current)
              for code in TRIM_CURVE]
    for code in SHAPE_CODES:
        kick = kick_top if code > 64 else kick_bottom
        guess = reference[code] + open_middle - trim_taps[64] + kick * abs(code - 63.5) / 63.5
        nearest = "N127" if code > 96 else ("N0" if code < 32 else "F64")
        reads.append(Chain(f"K{code}", 0, code, run_icode, TRIM_MID, common[0], [("op", "pair", 0, guess)],
                           slopes=nearest, current=run_current))
    found_reads, _ = measure(point, reads, vmid, templates, "nominal_reads", known=slopes)
    short_middle = found_reads["S64"]["short"]
    curve = {TRIM_MID: short_middle["mean"]}
    curve.update({code: found_reads[f"W{code}"]["open"]["mean"] + short_middle["mean"] - open_middle
                  for code in TRIM_CURVE})
    known_codes = sorted(curve)
    values = [curve[code] for code in known_codes]
    low = values[0] + (values[1] - values[0]) / (known_codes[1] - known_codes[0]) * (0 - known_codes[0])
    high = values[-1] + (values[-1] - values[-2]) / (known_codes[-1] - known_codes[-2]) * (ICODES - 1 - known_codes[-1])
    trim_curve = interpolated([0, *known_codes, ICODES - 1], [low, *values, high], ICODES)

    # OFFSET TRIM OF EVERY SEED
    seed_slopes = {"slope": slopes["F64"]["slope"], "split": short_middle["split"]}
    offsets = seed_offsets(point, seeds, common, vmid, templates, seed_slopes, dict(zip(range(ICODES), trim_curve)),
                           currents)
    transfers = [{"m": trim_curve}]
    transfers += [{"m": offsets[seed][1] + trim_curve - trim_curve[offsets[seed][0]]} for seed in seeds]
    try:
        trims = [entry["m"] for entry in searches.offset_trim(transfers, mode="monitor", noise_mv=NOISE_MV,
                                                              folder=point.folder)]
    except searches.SearchError as error:
        raise BenchError(f"offset trim: {error}") from error
    trim = dict(zip(all_seeds, trims))

    # The trim condition's threshold holds the tap differential of code 64, and the offset that
    # the specification's INL subtracts is the monitor's own, its threshold at zero differential.
    seed_offset = {seed: float(transfer["m"][trim[seed]]) - tap_mv(taps[seed], RESET_ICODE)[64]
                   for seed, transfer in zip(all_seeds, transfers)}
    offset_nominal = short_middle["mean"] - trim_taps[64]
    operation = {0: found["N0"]["op"]["mean"], 127: found["N127"]["op"]["mean"],
                 64: open_middle - trim_taps[64] + reference[64]}
    operation.update({code: found_reads[f"K{code}"]["op"]["mean"] for code in SHAPE_CODES})
    op_codes = sorted(operation)
    correction = interpolated(op_codes, [operation[code] - reference[code] for code in op_codes])
    nominal_operation = reference + correction
    straight = found["C127"]["cal"]
    crossed = found["C0"]["cal"]
    point.nominal = {"run_icode": run_icode, "trim": trim[0], "offset_mv": offset_nominal, "operation_mv": operation,
                     "straight": straight, "crossed": crossed, "trim_curve": curve}

    # RANGE CALIBRATION OF EVERY SEED
    for round_index in range(6):
        calibration_transfers = []
        for seed in all_seeds:
            table = predicted_taps(taps[seed])
            calibration_transfers.append({
                "straight": scaled(np.full(ICODES, straight["mean"]), offset_nominal, seed_offset[seed],
                                   table[:, 127], np.full(ICODES, reference[127])),
                "crossed": scaled(np.full(ICODES, crossed["mean"]), offset_nominal, seed_offset[seed],
                                  table[:, 0], np.full(ICODES, reference[0])),
                "straight_split": straight["split"], "crossed_split": crossed["split"]})
        results = calibrate(calibration_transfers, point.folder)
        wanted = {}
        for seed, result, transfer in zip(all_seeds, results, calibration_transfers):
            missing = calibration_icodes(result, transfer) - set(taps[seed])
            if missing:
                wanted[seed] = missing
        if not wanted:
            break
        selector = max(selector, add_taps(wanted))
    else:
        raise BenchError("the calibration kept visiting icodes with no tap operating point")

    # HELD CHAINS AGAINST THE TAPS
    # A held chain's outputs at its operating point must be the tap differential of its seed and
    # codes, which a wrong decoded line or string current would miss by a millivolt or more.
    held_error = held_tap_error(point.held_outputs, taps)

    # FIGURES OF EVERY SEED
    rows = []
    for seed, result in zip(all_seeds, results):
        icode = result["icode"]
        taps_here = tap_mv(taps[seed], icode)
        threshold = scaled(nominal_operation, offset_nominal, seed_offset[seed], taps_here, reference)
        row = linearity(threshold, seed_offset[seed])
        table = predicted_taps(taps[seed])
        spans = [scaled(nominal_operation, offset_nominal, seed_offset[seed], table[code], reference) for code in
                 range(ICODES)]
        best = span_code([span[-1] - span[0] for span in spans])
        if best is None:
            best = 0.0 if spans[0][-1] - spans[0][0] > FULL_SCALE_MV else ICODES - 1.0
        centre = taps[seed][icode]
        cm_error = [((centre[code] + centre[CODES - 1 - code]) / 2 - common[seed]) * 1e3 for code in END_CODES]
        row.update({"seed": seed, "icode": icode, "cal_fail": result["cal_fail"], "best": best,
                    "code_error": abs(icode - best), "cm_error": cm_error,
                    "kick": [threshold[code] - seed_offset[seed] - taps_here[code] for code in (0, 127)],
                    "gain": (threshold[-1] - threshold[0]) / (taps_here[-1] - taps_here[0]),
                    "offset": seed_offset[seed]})
        rows.append(row)
    seed_rows = [row for row in rows if row["seed"] != 0]

    cm = np.array([row["cm_error"] for row in seed_rows])
    figures = {
        "span_error_pct": largest_magnitude([row["span_error_pct"] for row in seed_rows]),
        "span_error_signed_pct": worst([row["span_error_pct"] for row in seed_rows]),
        "inl_lsb": worst([row["inl_lsb"] for row in seed_rows]),
        "dnl_lsb": worst([row["dnl_lsb"] for row in seed_rows]),
        "code_margin_low": min(row["icode"] for row in seed_rows) - WINDOW[0],
        "code_margin_high": WINDOW[1] - max(row["icode"] for row in seed_rows),
        "code_error": max(row["code_error"] for row in seed_rows),
        "aux_cm_error_mv": worst(cm.ravel()),
        "aux_cm_sigma_mv": float(np.max(np.std(cm, axis=0))),
        "aux_gain_ratio": 1 + worst([row["gain"] - 1 for row in seed_rows]),
        "kick_shift_mv": abs(worst([value for row in seed_rows for value in row["kick"]])),
        "aux_cm_clocked_mv": worst([found[label]["aux_cm_mv"] for label in ("N0", "F64", "N127")]),
        "history_split_mv": straight["after1"] - straight["after0"],
        "monitor_offset_mv": worst([row["offset"] for row in seed_rows]),
        "cal_fail": sum(row["cal_fail"] for row in seed_rows),
        "selector_error_uv": selector * 1e6,
        "held_tap_error_uv": held_error * 1e3,
        "ctle_cm_v": common[0],
        "vmid_v": vmid[0],
        "seeds": len(seeds),
        "sigma_one_fin_mv": SIGMA_ONE_FIN * 1e3,
        "noise_mv": NOISE_MV,
    }
    point.rows = rows
    figures["cpu_seconds_point"] = own_seconds() + child_seconds() - started
    point.python_seconds = own_seconds() - started_own
    summary = {"figures": figures, "draw_free": point.nominal, "seeds": rows,
               "cpu_seconds_python": point.python_seconds}
    (point.folder / "rdac_point.json").write_text(json.dumps(summary, indent=1, default=float))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m riceye.rdac_bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--rscale", type=float, default=None, help="in place of SIGNOFF_RSCALE")
    parser.add_argument("--wire-scale", type=float, default=None, help="in place of SIGNOFF_WIRE_SCALE")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="fewer seeds while working on the bench")
    args = parser.parse_args(argv)
    folder = Path(args.folder) if args.folder else ROOT / "build" / "rdac_bench" / args.corner
    try:
        point = Point(args.corner, folder, rscale=args.rscale, wire_scale=args.wire_scale)
        figures = run_point(point, list(SEEDS)[:args.seeds] if args.seeds <= len(SEEDS) else list(range(1, args.seeds + 1)))
        for name, value in figures.items():
            if not math.isfinite(float(value)):
                raise BenchError(f"{name} is not a number")
    except (BenchError, spice.SimulationError, searches.SearchError, mismatch.MismatchError, OSError, ValueError,
            KeyError) as error:
        print(f"rdac bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
