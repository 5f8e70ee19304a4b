"""Pulse response and PRBS7 eye of the front end through the channel."""
import sys

import numpy as np

from frontend_common import FOLDER, cells, channel_netlist, corner_header, front_end, spice, supply
from riceye import measure

UI = 1 / 12e9
EDGE = 25e-12
COMMON_MODE = 0.45
SWING = 0.25  # open-circuit level per pin, 500 mVppd differential into the matched load


def pwl(bits, sign, start=200e-12):
    """Per-pin open-circuit source for a bit pattern, 2x the level behind 50 ohm."""
    level = SWING if bits[0] else -SWING
    points = [(0.0, level)]
    time = start
    for bit in bits:
        target = SWING if bit else -SWING
        if target != level:
            points.append((time, level))
            points.append((time + EDGE, target))
            level = target
        time += UI
    points.append((time + UI, level))
    return " ".join(f"{t:.6e} {COMMON_MODE + sign * v:.6f}" for t, v in points)


def deck(corner, bits, stop, name):
    path, channel = channel_netlist()
    return f"""front end transient through {path.name}
{corner_header(corner)}
{cells()}
{channel}
{supply()}
{front_end()}
Vtxp srcp 0 pwl({pwl(bits, 1)})
Vtxn srcn 0 pwl({pwl(bits, -1)})
Rsp srcp txp 50
Rsn srcn txn 50
Xch txp txn inp inn vss channel
.option method=gear
.control
set filetype=binary
tran 0.5p {stop:.6e} 0 1p
write {name}.raw v(txp) v(txn) v(inp) v(inn) v(mid1p) v(mid1n) v(ctlep) v(ctlen) i(vdd)
.endc
"""


def pulse(corner):
    bits = [0] * 24 + [1] + [0] * 36
    stop = 200e-12 + len(bits) * UI
    name = f"pulse_{corner}"
    spice.run(deck(corner, bits, stop, name), FOLDER / corner, name, stop_time=stop)
    data = spice.read_raw(FOLDER / corner / f"{name}.raw")
    t = data["time"]
    results = {}
    for label, p, n in (("pad", "v(inp)", "v(inn)"), ("ctle1", "v(mid1p)", "v(mid1n)"), ("ctle", "v(ctlep)", "v(ctlen)")):
        v = data[p] - data[n]
        base = np.interp(200e-12 + 20 * UI, t, v)
        peak_index = np.argmax(v - base)
        t0 = t[peak_index]
        cursors = [np.interp(t0 + k * UI, t, v) - base for k in range(-2, 6)]
        results[label] = (t0, cursors)
        print(f"  {label:6s} main {cursors[2] * 1e3:7.1f} mV at {(t0 - 200e-12 - 24 * UI) * 1e12:6.1f} ps  "
              "cursors -2..5 " + " ".join(f"{c * 1e3:6.1f}" for c in cursors))
    return results


def best_eye(t, v, bits, start, first, span=24, steps=64):
    """Inner eye over sampling instants 0 to span UI after each bit's launch, against the bits sent."""
    count = len(bits) - first - span
    phases = np.arange(span * steps) * UI / steps
    heights = np.array([measure.eye_height(measure.sample(t, v, start + (first + np.arange(count)) * UI + phase),
                                           bits[first:first + count]) for phase in phases])
    best = int(np.argmax(heights))
    return heights[best], phases[best], np.count_nonzero(heights > 0) * UI / steps


def plot_eye(t, v, start, phase, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keep = t > start
    folded = (t[keep] - start - phase + 1.5 * UI) % (2 * UI)
    order = np.argsort(t[keep])
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(folded[order] * 1e12, v[keep][order] * 1e3, ",", alpha=0.5)
    axes.set_xlabel("time in 2 UI (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def eye(corner, periods=3):
    bits = list(measure.prbs7(127 * periods))
    stop = 200e-12 + len(bits) * UI
    name = f"eye_{corner}"
    spice.run(deck(corner, bits, stop, name), FOLDER / corner, name, stop_time=stop)
    data = spice.read_raw(FOLDER / corner / f"{name}.raw")
    t = data["time"]
    skip = 200e-12 + 127 * UI  # first period settles the channel and the centre tap
    results = {}
    for label, p, n in (("pad", "v(inp)", "v(inn)"), ("ctle1", "v(mid1p)", "v(mid1n)"), ("ctle", "v(ctlep)", "v(ctlen)")):
        v = data[p] - data[n]
        height, phase, width = best_eye(t, v, np.array(bits), 200e-12, 127)
        results[label] = height
        print(f"  {label:6s} inner eye {height * 1e3:7.1f} mVppd, open {width * 1e12:5.1f} ps, "
              f"sampled {phase * 1e12:5.1f} ps after launch")
        if label == "ctle":
            plot_eye(t, v, skip, phase, FOLDER / corner / f"eye_{corner}.png", f"CTLE output eye, {corner}")
    keep = t > skip
    for node in ("v(inp)", "v(mid1p)", "v(ctlep)"):
        mate = node.replace("p)", "n)")
        print(f"  common mode {node[2:-2]:6s} {np.mean((data[node][keep] + data[mate][keep]) / 2):.4f} V")
    print(f"  vdd current {-np.mean(data['i(vdd)'][keep]) * 1e3:.3f} mA")
    return results


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
    what = sys.argv[2] if len(sys.argv) > 2 else "both"
    if len(sys.argv) > 3:
        COMMON_MODE = float(sys.argv[3])
    print(f"corner {corner}, channel {channel_netlist()[0].name}, transmitter common mode {COMMON_MODE} V")
    if what in ("pulse", "both"):
        pulse(corner)
    if what in ("eye", "both"):
        eye(corner)
