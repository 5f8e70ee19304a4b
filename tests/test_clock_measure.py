import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "clocks"))
import clocks  # noqa: E402
import pi_phase  # noqa: E402

PERIOD = clocks.PERIOD
STEP = clocks.STEP


def sine(delay, cycles=4, points=4000):
    time = np.linspace(0, cycles * PERIOD, points)
    return time, np.sin(2 * np.pi * (time - delay) / PERIOD)


def test_crossings_find_known_rising_and_falling_edges():
    time, wave = sine(10e-12)
    rising = clocks.crossings(time, wave)
    falling = clocks.crossings(time, wave, rising=False)
    assert np.allclose(rising[:3], 10e-12 + np.arange(3) * PERIOD, atol=0.05e-12)
    assert np.allclose(falling[:3], 10e-12 + PERIOD / 2 + np.arange(3) * PERIOD, atol=0.05e-12)


def test_phase_after_measures_delay_and_its_sign():
    time, reference = sine(0)
    _, late = sine(20e-12)
    _, early = sine(-20e-12)
    ref_edges = clocks.crossings(time, reference)
    assert clocks.phase_after(ref_edges, clocks.crossings(time, late)) == pytest.approx(20e-12, abs=0.1e-12)
    assert clocks.phase_after(ref_edges, clocks.crossings(time, early)) == pytest.approx(PERIOD - 20e-12, abs=0.1e-12)


def test_linearity_of_an_ideal_interpolator_is_zero():
    delays = np.mod(3e-12 + np.arange(64) * STEP, PERIOD)
    inl, dnl = pi_phase.linearity(delays)
    assert np.abs(inl).max() < 1e-9
    assert np.abs(dnl).max() < 1e-9


def test_linearity_finds_one_long_step_in_both_orders():
    delays = np.arange(64) * STEP
    delays[20:] += STEP
    inl, dnl = pi_phase.linearity(np.mod(delays, PERIOD))
    assert dnl[19] == pytest.approx(1.0, abs=1e-6)
    assert dnl[63] == pytest.approx(-1.0, abs=1e-6)
    reverse = np.arange(64) * STEP
    reverse[44:] -= STEP
    inl, dnl = pi_phase.linearity(np.mod(reverse, PERIOD))
    assert dnl[43] == pytest.approx(-1.0, abs=1e-6)
    assert dnl[63] == pytest.approx(1.0, abs=1e-6)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        clocks.crossings([0.0], [1.0])
    with pytest.raises(ValueError):
        clocks.crossings([0.0, 1.0, 2.0], [1.0, -1.0])
    with pytest.raises(ValueError):
        clocks.phase_after(np.array([]), np.array([1e-12]))
    with pytest.raises(ValueError):
        pi_phase.linearity(np.zeros(63))


def test_gray_code_changes_one_bit_a_step():
    for code in range(64):
        change = clocks.gray(code) ^ clocks.gray((code + 1) % 64)
        assert bin(change).count("1") == 1


def test_differential_peak_is_half_the_peak_to_peak():
    time, wave = sine(0.0)
    assert clocks.differential_peak(0.5 + 0.2 * wave, 0.5 - 0.2 * wave) == pytest.approx(0.4, rel=1e-3)
    assert clocks.differential_peak(0.5 + 0.1 * wave, 0.5 - 0.1 * wave) == pytest.approx(0.2, rel=1e-3)


def test_differential_peak_needs_a_waveform():
    with pytest.raises(ValueError):
        clocks.differential_peak([0.5], [0.5])


def test_spread_is_peak_to_peak_over_pi_code_in_either_order():
    import pi_monitor

    rows = np.array([[10e-12, 20e-12], [12e-12, 17e-12], [11e-12, 20e-12]])
    assert pi_monitor.spread(rows) == pytest.approx([2e-12, 3e-12])
    assert pi_monitor.spread(rows[::-1]) == pytest.approx([2e-12, 3e-12])


def test_spread_unwraps_across_the_clock_period():
    import pi_monitor

    rows = np.array([[PERIOD - 1e-12], [1e-12]])
    assert pi_monitor.spread(rows) == pytest.approx([2e-12])


def test_spread_needs_two_pi_codes():
    import pi_monitor

    with pytest.raises(ValueError):
        pi_monitor.spread(np.array([[1e-12, 2e-12]]))
