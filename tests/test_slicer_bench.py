import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "slicers"))
import decision  # noqa: E402
import slicer_deck as bench  # noqa: E402
from riceye.spice import SimulationError  # noqa: E402


# CROSSINGS

def test_crossing_of_a_ramp_in_both_directions():
    time = np.linspace(0, 10e-12, 11)
    rising = np.linspace(0, 1, 11)
    assert bench.crossing(time, rising, 0.35) == pytest.approx(3.5e-12)
    assert bench.crossing(time, rising[::-1], 0.35, rising=False) == pytest.approx(6.5e-12)
    assert bench.crossing(time, rising, 0.35, rising=False) is None


def test_crossing_after_skips_earlier_edges():
    time = np.linspace(0, 40e-12, 401)
    wave = np.sin(2 * np.pi * time / 20e-12)
    assert bench.crossing(time, wave, 0.0, True, after=5e-12) == pytest.approx(20e-12, abs=1e-14)


# DECISIONS

def latch_output(bits):
    time = np.linspace(0, bench.edge_time(len(bits) + 1), 4000)
    level = np.zeros_like(time)
    for cycle, bit in enumerate(bits):
        level[time >= bench.edge_time(cycle) + 30e-12] = 0.7 if bit else 0.0
    return {"time": time, "v(outp)": level, "v(outn)": 0.7 - level}


def test_decisions_read_each_cycle_in_order():
    assert bench.decisions(latch_output([1, 0, 0, 1, 1]), 5) == [1, 0, 0, 1, 1]


def test_unresolved_output_fails():
    data = latch_output([1, 0, 1])
    data["v(outn)"] = data["v(outp)"] * 0.98 + 0.007
    with pytest.raises(SimulationError):
        bench.decisions(data, 3)


# STAIRCASE

def test_staircase_moves_in_the_precharge_half():
    times, values = bench.staircase([0.001, -0.002, 0.003])
    assert values[0] == 0.001 and values[-1] == 0.003
    assert times[1] == pytest.approx(bench.edge_time(0) + bench.PERIOD / 2 + bench.SETTLE)
    assert np.interp(bench.edge_time(1), times, values) == pytest.approx(-0.002)


# DECISION INSTANT

def test_transition_from_count_of_ones():
    delays = np.arange(0, 11) * 0.1e-12
    assert decision.transition(delays, [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]) == pytest.approx(0.35e-12)
    assert decision.transition(delays, [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]) == pytest.approx(0.65e-12)


def test_transition_needs_both_ends():
    delays = np.arange(0, 5) * 1e-12
    with pytest.raises(SimulationError):
        decision.transition(delays, [0, 0, 0, 0, 0])
    with pytest.raises(SimulationError):
        decision.transition(delays, [0, 1, 1, 0, 0])


def test_flip_rejects_a_sweep_that_flips_twice():
    delays = np.arange(0, 6) * 1e-12
    assert decision.flip(delays, [1, 1, 0, 0, 0, 0]) == (1e-12, 2e-12)
    with pytest.raises(SimulationError):
        decision.flip(delays, [1, 0, 1, 0, 0, 0])
