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


# PRINTED VALUES

def test_printed_takes_the_last_value():
    log = "lane_cm = 6.0e-01\nother = 3\nlane_cm = 6.11e-01\n"
    assert bench.printed(log, "lane_cm") == pytest.approx(0.611)


def test_printed_missing_or_garbled_fails():
    with pytest.raises(SimulationError):
        bench.printed("other = 3\n", "lane_cm")
    with pytest.raises(SimulationError):
        bench.printed("lane_cm = abc\n", "lane_cm")
    with pytest.raises(SimulationError):
        bench.printed("lane_cm = nan\n", "lane_cm")


def test_route_only_with_the_lane_drive(monkeypatch):
    monkeypatch.setattr(bench, "ROUTED", False)
    assert bench.route_lines("inp", "inn") == ""
    monkeypatch.setattr(bench, "ROUTED", True)
    lines = bench.route_lines("inp3", "inn3", 3).splitlines()
    assert lines[0].split()[:3] == ["Croutep3", "inp3", "0"] and lines[1].split()[:3] == ["Crouten3", "inn3", "0"]


# KICKBACK

def test_kick_is_clocked_less_held_on_any_grid():
    import kickback
    held_time = np.linspace(0, 100e-12, 401)
    clocked_time = np.linspace(0, 100e-12, 1001)
    signal = 0.04 * np.sin(2 * np.pi * 6e9 * held_time)
    spike = np.where(np.abs(clocked_time - 60e-12) < 2e-12, -0.002, 0.0)
    held = {"time": held_time, "v(ctlep)": 0.6 + signal / 2, "v(ctlen)": 0.6 - signal / 2}
    clocked_signal = 0.04 * np.sin(2 * np.pi * 6e9 * clocked_time) + spike
    clocked = {"time": clocked_time, "v(ctlep)": 0.6 + clocked_signal / 2, "v(ctlen)": 0.6 - clocked_signal / 2}
    moments, kicks, common = kickback.kick(clocked, held, 20e-12)
    assert moments[0] >= 20e-12
    assert common == pytest.approx(0.6)
    assert np.min(kicks) == pytest.approx(-0.002, abs=5e-5)
    assert np.max(kicks) == pytest.approx(0.0, abs=5e-5)
    swapped = kickback.kick(held, clocked, 20e-12)[1]
    assert np.max(swapped) == pytest.approx(0.002, abs=5e-5)


def test_rising_edges_of_a_clock():
    import kickback
    time = np.linspace(0, 500e-12, 5001)
    clock = np.where((time % bench.PERIOD) < bench.PERIOD / 2, 0.7, 0.0)
    edges = kickback.rising_edges(time, clock, 0.35, 10e-12)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(bench.PERIOD, abs=0.2e-12)
    assert edges[1] == pytest.approx(2 * bench.PERIOD, abs=0.2e-12)
