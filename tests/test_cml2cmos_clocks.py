import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "cml2cmos"))

import buffer_clocks as clocks  # noqa: E402
from riceye.measure import MeasurementError  # noqa: E402

PERIOD = 1 / 6e9
VDD = 0.7
STEP = 0.1e-12


def square(time, first_rise, high_time, edge=10e-12):
    """Trapezoid clock from 0 to VDD, first rising 50 % crossing at first_rise."""
    phase = np.mod(time - first_rise + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high_time) / edge, 0, 1)
    return VDD * (rising - falling)


def bench_waveforms(clk_delay=20e-12, clk_high=PERIOD / 2, clkb_delay=20e-12, clkb_high=PERIOD / 2):
    time = np.arange(0, 12 * PERIOD, STEP)
    differential = np.sin(2 * np.pi * time / PERIOD)
    clk = square(time, clk_delay, clk_high)
    clkb = square(time, PERIOD / 2 + clkb_delay, clkb_high)
    return time, clk, clkb, differential


def figures(**kwargs):
    time, clk, clkb, differential = bench_waveforms(**kwargs)
    return clocks.clock_figures(time, clk, clkb, differential, VDD, PERIOD, start=2 * PERIOD)


def test_ideal_pair_has_no_error():
    result = figures()
    assert result["duty_error_clk"] == pytest.approx(0, abs=0.05e-12)
    assert result["rise_spacing_error"] == pytest.approx(0, abs=0.05e-12)
    assert result["delay_rise"] == pytest.approx(20e-12, abs=0.05e-12)
    assert result["delay_fall"] == pytest.approx(20e-12, abs=0.05e-12)
    assert result["skew_clk_rise"] == pytest.approx(0, abs=0.05e-12)


def test_duty_error_has_sign_and_size():
    assert figures(clk_high=PERIOD / 2 + 3e-12)["duty_error_clk"] == pytest.approx(3e-12, abs=0.05e-12)
    assert figures(clk_high=PERIOD / 2 - 3e-12)["duty_error_clk"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert figures(clkb_high=PERIOD / 2 - 2e-12)["duty_error_clkb"] == pytest.approx(-2e-12, abs=0.05e-12)


def test_late_clkb_shows_as_spacing_and_skew_in_both_orders():
    late = figures(clkb_delay=24e-12)
    assert late["rise_spacing_error"] == pytest.approx(4e-12, abs=0.05e-12)
    assert late["skew_clk_rise"] == pytest.approx(-4e-12, abs=0.05e-12)
    early = figures(clkb_delay=16e-12)
    assert early["rise_spacing_error"] == pytest.approx(-4e-12, abs=0.05e-12)
    assert early["skew_clk_rise"] == pytest.approx(4e-12, abs=0.05e-12)


def test_transition_time_is_sixty_percent_of_the_ramp():
    result = figures()
    assert result["rise_clk"] == pytest.approx(6e-12, abs=0.05e-12)
    assert result["fall_clk"] == pytest.approx(6e-12, abs=0.05e-12)


def test_wrong_frequency_is_refused():
    time, clk, clkb, differential = bench_waveforms()
    time = time * 2
    with pytest.raises(MeasurementError):
        clocks.clock_figures(time, clk, clkb, differential, VDD, PERIOD, start=2 * PERIOD)


def test_stuck_clock_is_refused():
    time, clk, clkb, differential = bench_waveforms()
    with pytest.raises(MeasurementError):
        clocks.clock_figures(time, np.zeros_like(clk), clkb, differential, VDD, PERIOD, start=2 * PERIOD)


def test_clocks_in_phase_are_refused():
    time, clk, _, differential = bench_waveforms()
    with pytest.raises(MeasurementError):
        clocks.clock_figures(time, clk, clk, differential, VDD, PERIOD, start=2 * PERIOD)


def test_fundamental_of_a_sine():
    time = np.arange(0, 10 * PERIOD, STEP)
    value = 0.3 * np.cos(2 * np.pi * 6e9 * time - 0.5)
    amplitude = clocks.fundamental(time, value, 6e9, PERIOD, 5)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-0.5, abs=1e-3)
    with pytest.raises(MeasurementError):
        clocks.fundamental(time, value, 6e9, 8 * PERIOD, 5)


def test_garbled_waveform_is_refused():
    time, clk, clkb, differential = bench_waveforms()
    clk[500] = np.nan
    with pytest.raises(MeasurementError):
        clocks.clock_figures(time, clk, clkb, differential, VDD, PERIOD, start=2 * PERIOD)


def test_edge_at_the_end_of_the_run_is_not_paired_a_period_back():
    time, clk, clkb, differential = bench_waveforms(clk_delay=20e-12, clkb_delay=21.5e-12)
    stop = 11 * PERIOD + 20e-12 + PERIOD / 2 + 1e-12
    keep = time <= stop
    result = clocks.clock_figures(time[keep], clk[keep], clkb[keep], differential[keep], VDD, PERIOD, 2 * PERIOD)
    assert result["skew_clk_fall"] == pytest.approx(-1.5e-12, abs=0.05e-12)
