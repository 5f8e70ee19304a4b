import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import streams  # noqa: E402

VDD = 0.7


def edges_and_time():
    time = np.arange(0, 4e-9, 1e-13)
    return time, np.array([1e-9, 2e-9, 3e-9])


def test_held_one_with_a_dip_reports_its_depth():
    time, edges = edges_and_time()
    wave = np.full_like(time, VDD)
    dip = (time > 2.005e-9) & (time < 2.015e-9)
    wave[dip] = 0.2
    one, zero, ones, zeros = streams.held_excursions(time, wave, edges, VDD)
    assert one == pytest.approx(0.5)
    assert (zero, ones, zeros) == (0.0, 3, 0)


def test_held_zero_bump_and_a_changing_bit_is_not_held():
    time, edges = edges_and_time()
    wave = np.where(time < 2.03e-9, 0.0, VDD)
    bump = (time > 1.01e-9) & (time < 1.02e-9)
    wave[bump] = 0.07
    one, zero, ones, zeros = streams.held_excursions(time, wave, edges, VDD)
    assert zero == pytest.approx(0.07)
    assert (ones, zeros) == (1, 1)
    assert one == 0.0


def test_launch_times_of_a_known_ramp_in_both_directions():
    time, edges = edges_and_time()
    # rises from 1.020 to 1.040 ns, falls from 2.030 to 2.060 ns
    wave = np.interp(time, [0, 1.02e-9, 1.04e-9, 2.03e-9, 2.06e-9, 4e-9], [0, 0, VDD, VDD, 0, 0])
    first, low, high, last = streams.launch_times(time, wave, edges, VDD)
    assert first == pytest.approx(22e-12, abs=0.2e-12)
    assert low == pytest.approx(30e-12, abs=0.2e-12)
    assert high == pytest.approx(45e-12, abs=0.2e-12)
    assert last == pytest.approx(57e-12, abs=0.2e-12)


def test_launch_times_of_a_flat_output_are_none():
    time, edges = edges_and_time()
    assert streams.launch_times(time, np.zeros_like(time), edges, VDD) is None


def test_monitor_release_is_read_from_the_lane():
    text = streams.monitor_release({"spare_qb": "c1p5_qb"})
    assert "c1p5_qb" in text and "spare_qb" not in text
    assert "rel_m" in text and "rst_qb" in text
