"""Threshold seen by the monitor slicer while it runs at 6 GHz on the RDAC outputs."""

import argparse
import json
import os
import re

import numpy as np

from rdac_common import LSB, FOLDER, VMID, bench_references, capacitor_tag, corner_header, output_capacitors, spice

PERIOD = 166.7e-12
START = 1e-9
CYCLES = 24
EDGE = 20e-12
INPUT_STEP = 10e-3

# decision instant after the clock pin's 50% crossing, from the slicer datasheet
DECISION = {"typical": 4.07e-12, "slow": 5.02e-12, "slow_cold": 5.14e-12, "fast": 3.32e-12}

# SWITCHING-POINT SEARCH
# Two test cycles, one after a decided 0 and one after a decided 1, between cycles at the
# threshold plus and minus 10 mV.
SEARCH_CYCLES = 13
TESTS = (8, 11)
SEARCH_SPAN = 12e-3
SEARCH_ITERATIONS = 11


def code_lines(vcode, icode):
    codes = "\n".join(f"Vv{bit} v{bit} 0 {'{vdd}' if (vcode >> bit) & 1 else 0}" for bit in range(7))
    currents = "\n".join(f"Vi{bit} i{bit} 0 {'{vdd}' if (icode >> bit) & 1 else 0}" for bit in range(6))
    return codes + "\n" + currents


def input_sources(vcode, vmid):
    """Main inputs at the threshold plus and minus 10 mV, alternating every cycle."""
    threshold = (vcode - 63.5) * LSB
    return pwl_pair("", vmid, [threshold + INPUT_STEP * (1 if cycle % 2 == 0 else -1) for cycle in range(CYCLES + 1)])


def pwl_pair(tag, common_mode, differentials):
    """inp{tag} and inn{tag} from 600 ohm, each cycle's differential applied 60 ps before its edge."""
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        level = [common_mode + sign * value / 2 for value in differentials]
        points = [f"0 {level[0]:.6f}"]
        for cycle in range(1, len(differentials)):
            change = START + cycle * PERIOD - 60e-12
            points += [f"{change:.5e} {level[cycle - 1]:.6f}", f"{change + 25e-12:.5e} {level[cycle]:.6f}"]
        lines.append(f"V{name}{tag} {name}{tag}source 0 pwl({' '.join(points)})")
        lines.append(f"R{name}{tag} {name}{tag}source {name}{tag} 600")
    return "\n".join(lines)


def clock_line(name, node):
    return (f"V{name} {name}source 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})\n"
            f"R{name} {name}source {node} 50")


TRIM_LINES = """Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0"""


def cells(hold, differential):
    return output_capacitors(spice.leaf_netlist(["idac", "rdac", "strongarm_mon"]), hold, differential)


def deck(corner, icode, vcode, vmid, stop, hold=None, differential=None):
    return f"""rdac kickback from the monitor slicer
{corner_header(corner)}
{cells(hold, differential)}

* BENCH
.options rshunt=1e10
{bench_references(vmid)}
{code_lines(vcode, icode)}
{clock_line("clock", "clk")}
{input_sources(vcode, vmid)}
{TRIM_LINES}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
X2 v6 v5 v4 v3 v2 v1 v0 iout vmid refp refn vdd 0 rdac
Croutep refp 0 {{5f*wire_scale*cscale}}
Crouten refn 0 {{5f*wire_scale*cscale}}
X3 inp inn refp refn clk t5 t4 t3 t2 t1 t0 outp outn vdd 0 strongarm_mon
.control
set filetype=binary
op
print v(refp) v(refn)
tran 1p {stop} 0 2p
write kickback.raw v(refp) v(refn) v(vmid) v(clk) v(outp)
.endc
"""


def search_deck(corner, icode, vcode, vmid, taps, offsets, hold=None, differential=None):
    """The monitor on the RDAC and a copy on stiff sources at the RDAC's DC taps, each with its own inputs.

    offsets[copy][test] is the main input less the DC threshold in that test cycle.
    """
    threshold = taps[0] - taps[1]
    sources = []
    for tag, row in zip(("r", "s"), offsets):
        differentials = [threshold + INPUT_STEP * (1 if cycle % 2 == 0 else -1) for cycle in range(SEARCH_CYCLES + 1)]
        for test, offset in zip(TESTS, row):
            differentials[test] = threshold + offset
        sources.append(pwl_pair(tag, vmid, differentials))
    stop = START + SEARCH_CYCLES * PERIOD
    return f"""monitor switching points on the RDAC and on stiff sources
{corner_header(corner)}
{cells(hold, differential)}

* BENCH
.options rshunt=1e10
{bench_references(vmid)}
{code_lines(vcode, icode)}
{clock_line("clockr", "clkr")}
{clock_line("clocks", "clks")}
{sources[0]}
{sources[1]}
{TRIM_LINES}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
X2 v6 v5 v4 v3 v2 v1 v0 iout vmid refp refn vdd 0 rdac
Croutep refp 0 {{5f*wire_scale*cscale}}
Crouten refn 0 {{5f*wire_scale*cscale}}
X3 inpr innr refp refn clkr t5 t4 t3 t2 t1 t0 outpr outnr vdd 0 strongarm_mon
Vstiffp stiffp 0 {taps[0]:.9f}
Vstiffn stiffn 0 {taps[1]:.9f}
X4 inps inns stiffp stiffn clks t5 t4 t3 t2 t1 t0 outps outns vdd 0 strongarm_mon
.control
set filetype=binary
tran 1p {stop} 0 2p
write search.raw v(outpr) v(outnr) v(outps) v(outns)
.endc
""", stop


def taps_deck(corner, icode, vcode, vmid):
    return f"""rdac taps at the operating point
{corner_header(corner)}
{spice.leaf_netlist(["idac", "rdac"])}
.options rshunt=1e10
{bench_references(vmid)}
{code_lines(vcode, icode)}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
X2 v6 v5 v4 v3 v2 v1 v0 iout vmid refp refn vdd 0 rdac
.control
op
print v(refp) v(refn)
.endc
"""


def printed_taps(log):
    """(refp, refn) from the print line of an operating point; a missing one fails."""
    found = dict(re.findall(r"^v\((ref[pn])\) = (\S+)", log, re.M))
    if set(found) != {"refp", "refn"}:
        raise spice.SimulationError("the operating point printed no refp or refn")
    return float(found["refp"]), float(found["refn"])


def at_edges(time, signal, offset):
    """signal at each rising clock edge plus offset, over the last half of the run."""
    edges = START + np.arange(CYCLES // 2, CYCLES) * PERIOD + EDGE / 2 + offset
    return np.interp(edges, time, signal)


def test_bits(data, outp, outn):
    """Bit held after each test cycle, read 3 ps before the next edge; an unresolved output fails."""
    time = data["time"]
    difference = data[outp] - data[outn]
    swing = np.max(np.abs(data[outp]))
    bits = []
    for test in TESTS:
        level = np.interp(START + (test + 1) * PERIOD - 3e-12, time, difference)
        if abs(level) < 0.5 * swing:
            raise spice.SimulationError(f"test cycle {test}: output not resolved ({level:.3f} V)")
        bits.append(1 if level > 0 else 0)
    return np.array(bits)


def narrow(low, high, bits):
    """Bisection step: a 1 means the input was above the switching point."""
    middle = (low + high) / 2
    return np.where(bits == 1, low, middle), np.where(bits == 1, middle, high)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[int(np.argmax(np.abs(values)))])


def switching_shift(corner, icode, vcode, vmid, folder, hold=None, differential=None):
    """Switching point on the RDAC less that on stiff sources at its DC taps, after a 0 and after a 1 (V)."""
    log = spice.run(taps_deck(corner, icode, vcode, vmid), folder, "taps", minutes=10)
    taps = printed_taps(log)
    low = {copy: np.full(len(TESTS), -SEARCH_SPAN) for copy in "rs"}
    high = {copy: np.full(len(TESTS), SEARCH_SPAN) for copy in "rs"}
    for _ in range(SEARCH_ITERATIONS):
        offsets = [(low[copy] + high[copy]) / 2 for copy in "rs"]
        text, stop = search_deck(corner, icode, vcode, vmid, taps, offsets, hold, differential)
        spice.run(text, folder, "search", minutes=20, stop_time=stop)
        data = spice.read_raw(folder / "search.raw")
        for copy in "rs":
            low[copy], high[copy] = narrow(low[copy], high[copy], test_bits(data, f"v(outp{copy})", f"v(outn{copy})"))
    for copy in "rs":
        if np.any(high[copy] >= SEARCH_SPAN) or np.any(low[copy] <= -SEARCH_SPAN):
            raise spice.SimulationError("a switching point lies outside the searched span")
    rdac = (low["r"] + high["r"]) / 2
    stiff = (low["s"] + high["s"]) / 2
    return rdac - stiff, stiff


def main():
    global EDGE
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--icode", type=int, default=25)
    parser.add_argument("--vcode", type=int, default=127)
    parser.add_argument("--vmid", type=float, default=VMID)
    parser.add_argument("--switching", action="store_true",
                        help="also search the monitor's switching point on the RDAC against stiff sources")
    parser.add_argument("--edge", type=float, default=EDGE * 1e12, help="clock edge, 0 to 100 %%, in ps")
    parser.add_argument("--hold", help="hold capacitors on refp and refn in place of 6f, for studies")
    parser.add_argument("--differential", help="a capacitor between refp and refn, for studies")
    args = parser.parse_args()
    EDGE = args.edge * 1e-12
    stop = START + CYCLES * PERIOD
    wire = os.environ.get("SIGNOFF_WIRE_SCALE", "1")
    tag = capacitor_tag(args.hold, args.differential) + ("" if args.edge == 20 else f"_edge{args.edge:g}")
    folder = FOLDER / f"kickback_{args.corner}_i{args.icode}_v{args.vcode}_wire{wire}{tag}"
    log = spice.run(deck(args.corner, args.icode, args.vcode, args.vmid, stop, args.hold, args.differential), folder,
                    "kickback", minutes=20, stop_time=stop)
    taps = printed_taps(log)
    data = spice.read_raw(folder / "kickback.raw")
    time = data["time"]
    threshold = data["v(refp)"] - data["v(refn)"]
    common = (data["v(refp)"] + data["v(refn)"]) / 2 - data["v(vmid)"]
    quiet = taps[0] - taps[1]
    result = {"corner": args.corner, "icode": args.icode, "vcode": args.vcode, "quiet_threshold_mv": quiet * 1e3}
    for offset in (0.0, DECISION[args.corner], 10e-12):
        key = f"edge_plus_{offset * 1e12:.0f}ps"
        result[key] = {
            "threshold_shift_mv": [round(float(value - quiet) * 1e3, 4) for value in at_edges(time, threshold, offset)],
            "common_mode_mv": [round(float(value) * 1e3, 3) for value in at_edges(time, common, offset)],
        }
    settled = time > START + CYCLES // 2 * PERIOD
    result["ripple_mv"] = [float(np.min(threshold[settled]) - quiet) * 1e3, float(np.max(threshold[settled]) - quiet) * 1e3]
    result["common_mode_ripple_mv"] = [float(np.min(common[settled])) * 1e3, float(np.max(common[settled])) * 1e3]
    if args.switching:
        shift, stiff = switching_shift(args.corner, args.icode, args.vcode, args.vmid, folder, args.hold,
                                       args.differential)
        result["switching_shift_mv"] = [round(float(value) * 1e3, 4) for value in shift]
        result["stiff_switching_point_mv"] = [round(float(value) * 1e3, 4) for value in stiff]
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    decision = result[f"edge_plus_{DECISION[args.corner] * 1e12:.0f}ps"]
    prefix = f"kickback.{args.corner}.vcode{args.vcode}"
    print(f"{prefix}.quiet_threshold_mv = {quiet * 1e3:.3f}")
    for key in result:
        if key.startswith("edge_plus_"):
            print(f"{prefix}.shift_{key}_worst_mv = {worst(result[key]['threshold_shift_mv']):.3f}")
    print(f"{prefix}.shift_at_decision_worst_mv = {worst(decision['threshold_shift_mv']):.3f}")
    print(f"{prefix}.common_mode_at_decision_mv = {np.mean(decision['common_mode_mv']):.2f}")
    print(f"{prefix}.ripple_differential_mv = {result['ripple_mv'][0]:.2f} {result['ripple_mv'][1]:.2f}")
    print(f"{prefix}.ripple_common_mode_mv = {result['common_mode_ripple_mv'][0]:.1f} {result['common_mode_ripple_mv'][1]:.1f}")
    if args.switching:
        after = dict(zip(("after_0", "after_1"), result["switching_shift_mv"]))
        for key, value in after.items():
            print(f"{prefix}.switching_shift_{key}_mv = {value:.3f}")
        print(f"{prefix}.switching_shift_worst_mv = {worst(result['switching_shift_mv']):.3f}")


if __name__ == "__main__":
    main()
