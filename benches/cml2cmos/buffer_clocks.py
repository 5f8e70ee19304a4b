"""Clock-edge figures of a complementary CMOS clock pair."""

import numpy as np

from riceye.measure import MeasurementError, crossings


def _following(earlier, later, limit):
    """For each time in earlier, the first time in later after it and within limit; NaN where none."""
    later = np.asarray(later)
    index = np.searchsorted(later, earlier, side="right")
    found = np.full(len(earlier), np.nan)
    inside = index < len(later)
    found[inside] = later[index[inside]]
    found[found - earlier > limit] = np.nan
    return found


def _mean_gap(earlier, later, limit, what):
    gap = _following(earlier, later, limit) - earlier
    gap = gap[np.isfinite(gap)]
    if len(gap) < 2:
        raise MeasurementError(f"fewer than two {what} pairs in the window")
    return float(np.mean(gap)), float(np.ptp(gap))


def edge_times(time, value, vdd, start):
    """Rising and falling 50 % crossings after start."""
    rising = crossings(time, value, vdd / 2, rising=True)
    falling = crossings(time, value, vdd / 2, rising=False)
    return rising[rising > start], falling[falling > start]


def transition_times(time, value, vdd, start, period):
    """Mean 20-80 % rise and fall times after start."""
    low, high = 0.2 * vdd, 0.8 * vdd
    low_rise = crossings(time, value, low, True)
    high_fall = crossings(time, value, high, False)
    rise, _ = _mean_gap(low_rise[low_rise > start], crossings(time, value, high, True), period / 2, "20-80 % rising")
    fall, _ = _mean_gap(high_fall[high_fall > start], crossings(time, value, low, False), period / 2, "80-20 % falling")
    return rise, fall


def clock_figures(time, clk, clkb, differential_input, vdd, period, start):
    """Duty cycle, skew, delay and edge rates of clk and clkb against the input's zero crossings.

    Times are in seconds. The duty-cycle error is the mean high time less half a period.
    The rising-edge spacing error is the mean time from a clk rise to the next clkb rise
    less half a period, which is what the two slicer phases see.
    """
    time = np.asarray(time, dtype=float)
    clk_rise, clk_fall = edge_times(time, clk, vdd, start)
    clkb_rise, clkb_fall = edge_times(time, clkb, vdd, start)
    input_rise = crossings(time, differential_input, 0.0, True)
    input_fall = crossings(time, differential_input, 0.0, False)
    if min(len(clk_rise), len(clk_fall), len(clkb_rise), len(clkb_fall)) < 3:
        raise MeasurementError("fewer than three edges of each clock in the window")
    measured_period = float(np.mean(np.diff(clk_rise)))
    if abs(measured_period - period) > 0.01 * period:
        raise MeasurementError(f"clk period {measured_period:.4g} s is not the input's {period:.4g} s")

    figures = {"period": measured_period}
    figures["duty_error_clk"], figures["duty_spread_clk"] = _mean_gap(clk_rise, clk_fall, period, "clk high")
    figures["duty_error_clkb"], figures["duty_spread_clkb"] = _mean_gap(clkb_rise, clkb_fall, period, "clkb high")
    figures["duty_error_clk"] -= period / 2
    figures["duty_error_clkb"] -= period / 2
    spacing, _ = _mean_gap(clk_rise, clkb_rise, period, "clk-to-clkb rise")
    figures["rise_spacing_error"] = spacing - period / 2

    # skew: clk edge less the nearest opposite clkb edge
    all_clkb_rise = crossings(time, clkb, vdd / 2, rising=True)
    all_clkb_fall = crossings(time, clkb, vdd / 2, rising=False)
    for name, own, other in (("skew_clk_rise", clk_rise, all_clkb_fall), ("skew_clk_fall", clk_fall, all_clkb_rise)):
        own = own[own < time[-1] - period / 4]
        nearest = other[np.argmin(np.abs(other[None, :] - own[:, None]), axis=1)]
        difference = own - nearest
        if np.max(np.abs(difference)) > period / 4:
            raise MeasurementError(f"{name}: clk and clkb are not complementary")
        figures[name] = float(np.mean(difference))

    figures["delay_rise"], _ = _mean_gap(input_rise[input_rise > start - period], clk_rise, period, "input-to-clk rise")
    figures["delay_fall"], _ = _mean_gap(input_fall[input_fall > start - period], clk_fall, period, "input-to-clk fall")
    figures["rise_clk"], figures["fall_clk"] = transition_times(time, clk, vdd, start, period)
    figures["rise_clkb"], figures["fall_clkb"] = transition_times(time, clkb, vdd, start, period)
    return figures


def fundamental(time, value, frequency, start, cycles):
    """Complex amplitude of value at frequency over a whole number of cycles from start."""
    stop = start + cycles / frequency
    if stop > time[-1] * (1 + 1e-9) or start < time[0]:
        raise MeasurementError("the Fourier window must lie inside the run")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    values = np.interp(grid, time, value)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def average(time, value, start, stop):
    """Time average of value over [start, stop]."""
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, value)))
