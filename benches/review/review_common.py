"""Sources, netlists and edge measurements shared by the review benches."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from riceye import measure, spice  # noqa: E402

BUILD = ROOT / "build" / "review"
BEHAVIOURAL = ROOT / "tests" / "behavioural"
PERIOD = 1 / 6e9
UI = PERIOD / 2
STEP = PERIOD / 64
WORD = 4 * PERIOD
CLOCK_EDGE = 25e-12
CLOCK_LOW, CLOCK_HIGH = 0.35, 0.65
CODE_EDGE = 10e-12
WIRE = "{0.15f*cscale}"


def gray(code):
    return code ^ (code >> 1)


def netlist(names, behavioural=()):
    """Leaf cells from cells/, or their behavioural test views for the names in behavioural."""
    parts = []
    for name in names:
        if name in behavioural:
            parts.append((BEHAVIOURAL / f"{name}.sp").read_text())
        else:
            parts.append(spice.leaf_netlist([name]))
    return "\n".join(parts)


def cell_digests(names, behavioural=()):
    """Short digest of each transistor cell file a deck reads, so runs made apart can be compared."""
    import hashlib
    return {name: hashlib.sha1((ROOT / "cells" / f"{name}.sp").read_bytes()).hexdigest()[:10]
            for name in names if name not in behavioural}


def parse_views(text, known):
    """'all', 'none' or a comma list of cells to take as behavioural views."""
    if text in (None, "", "none"):
        return set()
    if text == "all":
        return set(known)
    views = set(text.split(","))
    unknown = views - set(known)
    if unknown:
        raise SystemExit(f"no such cell in this bench: {', '.join(sorted(unknown))}")
    return views


def vdd_of(corner):
    return float(spice.corners()[corner]["vdd"])


def nbias_voltage(corner, folder):
    """Gate voltage of a diode-connected nmos_rvt nfin=4 carrying 40 uA."""
    deck = f"""nbias replica
{spice.header(corner)}
Vsupply vdd 0 {{vdd}}
Ifeed vdd nb 40u
Ndiode nb nb 0 0 nmos_rvt l=20n nfin=4
.control
op
print v(nb)
.endc
"""
    log = spice.run(deck, folder, "nbias", 2)
    found = re.search(r"^\s*v\(nb\)\s*=\s*([0-9.eE+-]+)", log, re.M)
    if not found:
        raise spice.SimulationError("nbias operating point printed no v(nb)")
    return float(found[1])


def bench_supplies(corner, folder):
    """Supply, ground, nbias through 1 kohm and the quadrature bench clocks through 50 ohm."""
    width = PERIOD / 2 - CLOCK_EDGE
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vnbias nbias_src 0 {nbias_voltage(corner, folder):.5f}", "Rnbias nbias_src nbias 1k",
             f"Cw_nbias nbias vss {WIRE}"]
    for name, delay, start, other in (("ckip", 0.0, CLOCK_LOW, CLOCK_HIGH), ("ckin", 0.0, CLOCK_HIGH, CLOCK_LOW),
                                      ("ckqp", PERIOD / 4, CLOCK_LOW, CLOCK_HIGH),
                                      ("ckqn", PERIOD / 4, CLOCK_HIGH, CLOCK_LOW)):
        lines.append(f"V{name} {name}_src 0 PULSE({start} {other} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{width:.6e} {PERIOD:.6e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


def static_code(prefix, code):
    """Gray bits of a fixed binary code as CMOS levels, bit 5 first."""
    word = gray(code % 64)
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if (word >> bit) & 1 else 0}"
                     for bit in range(5, -1, -1)) + "\n"


def pwl(points, scale="vdd"):
    body = " ".join(f"{time:.6e} {{{value:g}*{scale}}}" for time, value in points)
    return f"PWL({body})"


def code_sources(prefix, schedule, skew=None):
    """Gray bits following schedule, a list of (time, binary code) with the first at time 0.

    skew[bit] delays each bit's edges, so a bus with unequal routes can be stood in for.
    """
    skew = skew or [0.0] * 6
    lines = []
    for bit in range(5, -1, -1):
        level = (gray(schedule[0][1] % 64) >> bit) & 1
        points = [(0.0, level)]
        for time, code in schedule[1:]:
            new = (gray(code % 64) >> bit) & 1
            if new != level:
                start = time + skew[bit]
                points += [(start, level), (start + CODE_EDGE, new)]
                level = new
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


def code_at(schedule, time):
    """Binary code of schedule in force at each time."""
    starts = np.array([start for start, _ in schedule])
    codes = np.array([code for _, code in schedule])
    return codes[np.searchsorted(starts, time, side="right") - 1]


def rising(time, value, level):
    return measure.crossings(time, value, level, rising=True)


def all_crossings(time, value, level):
    both = np.concatenate([measure.crossings(time, value, level, True), measure.crossings(time, value, level, False)])
    return np.sort(both)


def read_vcd(path):
    """Change times (s) and values of every one-bit signal in an ngspice event VCD, by lower-case name."""
    codes, changes, scale, now = {}, {}, 1e-15, 0.0
    units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "s": 1.0}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            found = re.match(r"(\d+)\s*(\w+)", " ".join(words[1:]).replace("$end", "").strip())
            scale = int(found[1]) * units[found[2]]
        elif words[0] == "$var":
            codes[words[3]] = words[4].lower()
            changes[words[4].lower()] = []
        elif line.startswith("#"):
            now = int(line[1:]) * scale
        elif line[0] in "01xz" and line[1:] in codes:
            changes[codes[line[1:]]].append((now, line[0]))
    return {name: (np.array([t for t, _ in values]), [v for _, v in values]) for name, values in changes.items()}
