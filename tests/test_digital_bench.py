import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "digital"))

import streams  # noqa: E402


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.7 * np.clip(1 - abs((time % 2e-9) - 1e-9) / 0.5e-9, 0, 1)
    rising = streams.crossings(time, wave, 0.35, True)
    falling = streams.crossings(time, wave, 0.35, False)
    assert rising == pytest.approx([0.75e-9, 2.75e-9], abs=1e-13)
    assert falling == pytest.approx([1.25e-9, 3.25e-9], abs=1e-13)
    assert len(streams.crossings(time, wave, 0.35)) == 4


def test_crossings_of_a_flat_wave_are_empty():
    time = np.linspace(0, 1e-9, 11)
    assert len(streams.crossings(time, np.zeros(11), 0.35)) == 0


def test_prbs7_has_period_127_and_64_ones():
    bits = streams.prbs7(254, 5)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:127], streams.prbs7(127, 22))


def test_nearest_changes_in_both_orders():
    values = np.array([1.0, 3.0, 7.0])
    assert streams.last_before(values, 5.0) == 3.0
    assert streams.first_after(values, 5.0) == 7.0
    assert streams.last_before(values, 0.5) is None
    assert streams.first_after(values, 9.0) is None


def test_edge_margins_pick_the_smallest_on_each_side():
    changes = np.array([0.0, 10.0, 30.0, 52.0])
    assert streams.edge_margins(changes, np.array([12.0, 45.0])) == (2.0, 7.0)
    assert streams.edge_margins(changes, np.array([25.0, 31.0])) == (1.0, 5.0)
    assert streams.edge_margins(changes, np.array([31.0, 25.0])) == (1.0, 5.0)


def test_monitor_ramp_steps_at_most_eight_codes():
    codes = streams.monitor_codes(40, 63, 10)
    assert codes[:11].max() == 0
    assert codes[-1] == 63
    assert np.diff(codes).max() <= 8


def test_monitor_edges_follow_hcode():
    codes = streams.monitor_codes(30, 32, 5)
    edges = streams.rising_edges("m", 30, codes)
    assert edges[-1] - edges[0] == pytest.approx(29 * streams.PERIOD + 32 * streams.STEP)
    assert streams.rising_edges("q", 30, codes)[0] - streams.START == pytest.approx(streams.PERIOD / 4)


def test_analyse_fails_on_a_missing_vector():
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(KeyError):
        streams.analyse({"time": time}, {}, {}, 0.7, 1e-9, 2e-9)
