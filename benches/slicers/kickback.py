"""Kickback of the five slicers on the lane's CTLE net, as a data slicer's input sees it.

python benches/slicers/kickback.py --corner fast [--wire-scale 2] [--pattern prbs]

The lane's own front end, slicers, mon_mux at select 0 and monitor threshold take a 6 GHz
differential sine at the pads, the alternating pattern at 12 Gb/s, on the bench transmitter's
common mode. Each slicer then decides against the slicer on the opposite clock phase, so the
evaluation kick of one and the precharge kick of the other add on every clock edge. Three
cml2cmos buffers clock the slicers at the lane's phases (Q a quarter period after I) from CML
sources behind the interpolator's 1.35 kohm loads. The sine runs 4 interpolator steps a cycle
slow, so the slicers see every phase of it within 16 cycles, and the monitor's clock runs one
step a cycle slow and passes I from 8 steps before to 8 steps after, because its kick lands at
a time that moves with hcode. A second run holds every slicer clock low, and the kickback is the
difference of the two CTLE differentials.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import slicer_deck as bench
from riceye import lane, measure

STEP = bench.PERIOD / 64
SWEEP_STEPS = 8
WARM_UP = 3
CYCLES = WARM_UP + 2 * SWEEP_STEPS + 1
DATA_PERIOD = bench.PERIOD + 4 * STEP
PAD_AMPLITUDE = 0.1       # V differential peak at the source, about 45 mV at the CTLE output, near the lane's eye
CLOCK_SWING = 0.35
CLOCK_COMMON_MODE = 0.45
CLOCK_OHMS = 1350
CLOCK_EDGE = 25e-12
START = WARM_UP * bench.PERIOD - 20e-12
CHANNEL_DELAY = 8 * bench.PERIOD    # 1.33 ns, the channel's 1.23 ns and its settling
MAX_STEP = 1e-12
DECISION = 4e-12          # decision instant after the clock pin, typical
BUFFER_LOADS = "1.5f 1.5f {2f*cscale}"   # divider, demultiplexer, wire
DATA_CLOCKS = ("clki", "clkib", "clkq", "clkqb")
OUTPUTS = ["sde_p", "sde_n", "sdo_p", "sdo_n", "see_p", "see_n", "seo_p", "seo_n", "sm_p", "sm_n"]


def clock_source(name, positive, negative, delay, period):
    """Differential CML clock behind the interpolator's load, tanh-shaped edges of CLOCK_EDGE."""
    omega = 2 * np.pi / period
    sharpness = 2.0
    for _ in range(20):
        sharpness = 2 / (omega * CLOCK_EDGE) * np.tanh(sharpness)
    wave = (f"{CLOCK_SWING / 2:.6g}*tanh({sharpness:.4f}*sin({omega:.6e}*(time-{delay:.6e})))"
            f"/tanh({sharpness:.4f})")
    return (f"B{name}p {positive}_o 0 V={CLOCK_COMMON_MODE}+{wave}\n"
            f"R{name}p {positive}_o {positive} {{{CLOCK_OHMS}*rscale}}\n"
            f"B{name}n {negative}_o 0 V={CLOCK_COMMON_MODE}-{wave}\n"
            f"R{name}n {negative}_o {negative} {{{CLOCK_OHMS}*rscale}}\n")


def load_lines(net):
    return "\n".join(f"Cl{index}_{net} {net} 0 {value}" for index, value in enumerate(BUFFER_LOADS.split()))


def clock_lines(running, delay):
    """The lane's three clock buffers, I rising at time 0 of each period, or every slicer clock held low."""
    if not running:
        return "\n".join(f"Vhold_{net} {net} 0 0" for net in ("clki", "clkib", "clkq", "clkqb", "clkm")) + "\n"
    monitor_delay = -(WARM_UP + SWEEP_STEPS + round(delay / bench.PERIOD)) * STEP
    lines = [clock_source("ci", "pii_p", "pii_n", 0.0, bench.PERIOD),
             clock_source("cq", "piq_p", "piq_n", bench.PERIOD / 4, bench.PERIOD),
             clock_source("cm", "pim_p", "pim_n", monitor_delay, bench.PERIOD + STEP),
             "Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos",
             "Xbuf_q piq_p piq_n clkq clkqb vdd vss cml2cmos",
             "Xbuf_m pim_p pim_n clkm clkmb vdd vss cml2cmos",
             "Cdummy_m clkmb vss {6f*cscale}"]
    lines += [load_lines(net) for net in ("clki", "clkib", "clkq", "clkqb", "clkm")]
    return "\n".join(lines) + "\n"


def pad_lines(pattern):
    """The alternating pattern as a slipping sine at the pads, or PRBS7 from the bench transmitter through the channel."""
    if pattern == "prbs":
        bits = measure.prbs7(int(CHANNEL_DELAY / lane.UI) + 2 * CYCLES + 4)
        channel = (bench.ROOT / "channel" / "channel.sp").read_text()
        return channel + "\n" + lane.transmitter(bits, 0.0) + "Xchannel txp txn inp inn 0 channel\n"
    sine = f"{PAD_AMPLITUDE / 2:.6f} {1 / DATA_PERIOD:.6e}"
    return (f"Vtxp txp 0 sin({bench.TX_COMMON_MODE} {sine})\nRtxp txp inp 50\n"
            f"Vtxn txn 0 sin({bench.TX_COMMON_MODE} -{sine})\nRtxn txn inn 50\n")


def deck(corner, running, name, pattern):
    delay = CHANNEL_DELAY if pattern == "prbs" else 0.0
    stop = delay + CYCLES * bench.PERIOD
    lines = ["* slicer kickback on the lane's CTLE net", bench.header(corner), bench.netlist(bench.LANE_CELLS),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbench vbench 0 {vdd}", "Iref vbench iref 20u",
             pad_lines(pattern), clock_lines(running, delay), bench.control_lines(),
             "Evmid vref_cm 0 vmid 0 1",
             f"Vrefp vrefp_o vref_cm {lane.VREF / 2}", "Rrefp vrefp_o vrefp 1k",
             f"Vrefn vrefn_o vref_cm {-lane.VREF / 2}", "Rrefn vrefn_o vrefn 1k",
             bench.lane_lines(["FRONT END", "SLICERS", "MONITOR THRESHOLD"]),
             "\n".join(f"Cout_{net} {net} 0 {bench.OUTPUT_LOAD}" for net in OUTPUTS),
             ".options method=gear",
             f".tran 0.25p {stop:.6e} 0 {MAX_STEP:.3e}", ".control", "run",
             f"write {name}.raw v(ctlep) v(ctlen) v(clki) v(clkib) v(clkq) v(clkqb) v(clkm)", ".endc"]
    return "\n".join(lines) + "\n", stop


def kick(clocked, held, start):
    """Clocked less held CTLE differential on the clocked run's time points from start, and the held common mode."""
    time = clocked["time"]
    keep = time >= start
    reference = np.interp(time, held["time"], held["v(ctlep)"] - held["v(ctlen)"])
    common = (held["v(ctlep)"] + held["v(ctlen)"]) / 2
    return time[keep], (clocked["v(ctlep)"] - clocked["v(ctlen)"] - reference)[keep], \
        float(np.mean(common[held["time"] >= start]))


def rising_edges(time, clock, level, start):
    """Interpolated rising crossings of level after start."""
    edges, after = [], start
    while True:
        edge = bench.crossing(time, clock, level, True, after)
        if edge is None:
            return edges
        edges.append(edge)
        after = edge + bench.PERIOD / 4


def main(argv):
    corner = bench.corner_argument(argv)
    started = time.process_time()
    pattern = argv[argv.index("--pattern") + 1] if "--pattern" in argv else "sine"
    start = START + (CHANNEL_DELAY if pattern == "prbs" else 0.0)
    runs = {}

    def simulate(running):
        name = f"kickback_{pattern}_{'clocked' if running else 'held'}_{corner}"
        text, stop = deck(corner, running, name, pattern)
        runs[running] = bench.run(text, name, stop, minutes=30)

    # two ngspice runs side by side
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(simulate, (True, False)))
    moments, kicks, common = kick(runs[True], runs[False], start)

    data = runs[True]
    supply = bench.spice.corners()[corner]["vdd"]
    at_decisions = []
    for net in DATA_CLOCKS:
        for edge in rising_edges(data["time"], data[f"v({net})"], supply / 2, start):
            at_decisions.append(np.interp(edge + DECISION, moments, kicks))
    if len(at_decisions) < 4 * (CYCLES - WARM_UP - 1):
        raise bench.spice.SimulationError(f"only {len(at_decisions)} data and edge clock edges in the window")
    held = runs[False]
    window = held["time"] >= start
    print(f"lane_ctle_common_mode_v = {common:.4f}")
    print(f"ctle_differential_peak_mv = {np.max(np.abs(held['v(ctlep)'] - held['v(ctlen)'])[window]) * 1e3:.1f}")
    print(f"kickback_differential_mv = {np.max(np.abs(kicks)) * 1e3:.3f}")
    print(f"kickback_at_decisions_mv = {np.max(np.abs(at_decisions)) * 1e3:.3f}")
    print(f"decisions_counted = {len(at_decisions)}")
    print(f"cpu_seconds = {time.process_time() - started + bench.child_seconds():.0f}")


if __name__ == "__main__":
    main(sys.argv)
