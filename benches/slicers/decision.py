"""Decision instant of strongarm against the 50% rising crossing of clk at its pin.

python benches/slicers/decision.py --corner slow

A 10 mV differential step (-5 to +5 mV) is placed at a different time in each cycle, so one
transient sweeps it across the clock edge. The decision flips where half of the comparator's
sampling weight lies on each side of the step; that step time is the decision instant. The
step sits on the lane's CTLE output common mode of the corner unless --common-mode sets one.
"""
import os
import sys

import numpy as np

import slicer_deck as bench

STEP = 10e-3
STEP_EDGE = 2e-12
STEP_SOURCE_OHMS = 50
COARSE = np.arange(-20e-12, 40.5e-12, 1e-12)
FINE_POINTS = 11
PRECONDITION_DELAY = 60e-12
WARM_UP = 2


def step_source(delays):
    """Input differential: -STEP/2, rising to +STEP/2 at edge + delay, back in the precharge half."""
    times, values = [0.0], [-STEP / 2]
    for cycle, delay in enumerate(delays):
        rise = bench.edge_time(cycle) + delay
        fall = bench.edge_time(cycle) + bench.PERIOD / 2 + bench.SETTLE
        times += [rise - STEP_EDGE / 2, rise + STEP_EDGE / 2, fall, fall + STEP_EDGE]
        values += [-STEP / 2, STEP / 2, STEP / 2, -STEP / 2]
    return times, values


def deck(corner, delays, name):
    times, values = step_source(delays)
    plus = bench.pwl(times, [bench.INPUT_CM + value / 2 for value in values])
    minus = bench.pwl(times, [bench.INPUT_CM - value / 2 for value in values])
    stop = bench.edge_time(len(delays)) + 5e-12
    lines = ["* strongarm decision instant", bench.header(corner), bench.netlist(["strongarm"]),
             "Vdd vdd 0 {vdd}", bench.clock_lines(),
             f"Vip inp_src 0 {plus}", f"Rip inp_src inp {STEP_SOURCE_OHMS}",
             f"Vin inn_src 0 {minus}", f"Rin inn_src inn {STEP_SOURCE_OHMS}",
             "Vt5 t5 0 {vdd}", "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
             "X1 inp inn clk t5 t4 t3 t2 t1 t0 outp outn vdd 0 strongarm",
             f"Cop outp 0 {bench.OUTPUT_LOAD}", f"Con outn 0 {bench.OUTPUT_LOAD}",
             f".tran 0.5p {stop:.6e}", ".control", "run", f"write {name}.raw v(clk) v(outp) v(outn)", ".endc"]
    return "\n".join(lines) + "\n", stop


def sweep(corner, delays, name, precondition=False):
    """Decisions for the given step delays (relative to the source clock edge), and the clock pin delay.

    With precondition, every counted cycle follows a cycle that decides 0, so the small memory
    of the latch is the same for every point of a fine sweep.
    """
    if precondition:
        delays = [value for delay in delays for value in (PRECONDITION_DELAY, delay)]
    padded = [delays[0]] * WARM_UP + list(delays)
    text, stop = deck(corner, padded, name)
    data = bench.run(text, name, stop)
    bits = bench.decisions(data, len(padded))[WARM_UP:]
    if precondition:
        bits = bits[1::2]
    supply = bench.spice.corners()[corner]["vdd"] if not os.environ.get("SIGNOFF_VDD") \
        else float(os.environ["SIGNOFF_VDD"])
    pin_delays = []
    for cycle in range(WARM_UP, len(padded)):
        edge = bench.crossing(data["time"], data["v(clk)"], supply / 2, True, bench.edge_time(cycle) - 20e-12)
        pin_delays.append(edge - bench.edge_time(cycle))
    return np.array(bits), float(np.mean(pin_delays))


def transition(delays, bits):
    """Step delay at which the decisions of an evenly spaced sweep turn from 1 to 0.

    The count of ones places the transition, so a single dithered point near it moves the
    answer by at most one spacing instead of failing the sweep.
    """
    bits = np.asarray(bits)
    if bits[0] != 1 or bits[-1] != 0:
        raise bench.spice.SimulationError(f"sweep does not span the flip: {''.join(map(str, bits))}")
    spacing = delays[1] - delays[0]
    return delays[0] + (np.sum(bits) - 0.5) * spacing


def flip(delays, bits):
    """Bracket of the single 1-to-0 flip of the decisions; any other pattern is an error."""
    bits = np.asarray(bits)
    changes = np.nonzero(np.diff(bits) != 0)[0]
    if len(changes) != 1 or bits[0] != 1 or bits[-1] != 0:
        raise bench.spice.SimulationError(f"decisions do not flip once from 1 to 0: {''.join(map(str, bits))}")
    return delays[changes[0]], delays[changes[0] + 1]


def measure(corner):
    """Clock pin delay and decision instant after the pin's 50% rising crossing, in seconds."""
    bits, pin_delay = sweep(corner, COARSE, f"decision_coarse_{corner}")
    early, late = flip(COARSE, bits)
    fine = np.linspace(early - 1e-12, late + 1e-12, FINE_POINTS)
    bits, _ = sweep(corner, fine, f"decision_fine_{corner}", precondition=True)
    return pin_delay, transition(fine, bits) - pin_delay


def main(argv):
    corner = bench.corner_argument(argv)
    bench.lane_drive(corner, argv)
    pin_delay, offset = measure(corner)
    print(f"clock_pin_delay_ps = {pin_delay * 1e12:.2f}")
    print(f"decision_offset_ps = {offset * 1e12:.2f}")


if __name__ == "__main__":
    main(sys.argv)
