import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rdac_kickback as kickback  # noqa: E402
from rdac_common import spice  # noqa: E402


# SEARCH STEPS

def test_a_one_lowers_the_upper_bound():
    low, high = kickback.narrow(np.array([-4.0, -4.0]), np.array([4.0, 4.0]), np.array([1, 0]))
    assert list(low) == [-4.0, 0.0]
    assert list(high) == [0.0, 4.0]


def test_bisection_finds_a_known_switching_point():
    low, high = np.array([-12e-3]), np.array([12e-3])
    for _ in range(kickback.SEARCH_ITERATIONS):
        middle = (low + high) / 2
        low, high = kickback.narrow(low, high, (middle > 3.1e-3).astype(int))
    assert (low + high)[0] / 2 == pytest.approx(3.1e-3, abs=12e-6)


def test_worst_keeps_the_sign_in_either_order():
    assert kickback.worst([0.1, -0.3]) == -0.3
    assert kickback.worst([-0.3, 0.1]) == -0.3
    assert kickback.worst([0.2, -0.1]) == 0.2


# READING RUNS

def held_outputs(bits, swing=0.7):
    """outp/outn that hold each test cycle's bit until the next edge."""
    time = np.linspace(0, kickback.START + (kickback.SEARCH_CYCLES + 1) * kickback.PERIOD, 20001)
    outp = np.zeros_like(time)
    for test, bit in zip(kickback.TESTS, bits):
        held = (time > kickback.START + test * kickback.PERIOD + 30e-12) & \
               (time < kickback.START + (test + 1) * kickback.PERIOD + 30e-12)
        outp[held] = swing * bit
    outn = np.where((time > kickback.START) & (outp == 0), swing, 0.0)
    return {"time": time, "v(outp)": outp, "v(outn)": outn}


def test_bits_are_read_at_the_end_of_each_test_cycle():
    assert list(kickback.test_bits(held_outputs([1, 0]), "v(outp)", "v(outn)")) == [1, 0]
    assert list(kickback.test_bits(held_outputs([0, 1]), "v(outp)", "v(outn)")) == [0, 1]


def test_an_unresolved_output_fails():
    data = held_outputs([1, 0])
    data["v(outn)"] = data["v(outp)"] * 0.8
    with pytest.raises(spice.SimulationError):
        kickback.test_bits(data, "v(outp)", "v(outn)")


def test_a_missing_output_fails():
    data = held_outputs([1, 0])
    del data["v(outn)"]
    with pytest.raises(KeyError):
        kickback.test_bits(data, "v(outp)", "v(outn)")


def test_taps_come_from_the_print_line():
    log = "Doing analysis\nv(refp) = 6.427500e-01\nv(refn) = 5.792500e-01\n"
    refp, refn = kickback.printed_taps(log)
    assert refp - refn == pytest.approx(63.5e-3)


def test_a_missing_tap_fails():
    with pytest.raises(spice.SimulationError):
        kickback.printed_taps("v(refp) = 6.4e-01\n")


def test_edges_sample_a_known_ramp():
    time = np.linspace(0, 6e-9, 60001)
    values = kickback.at_edges(time, time * 1e9, 4e-12)
    edges = kickback.START + np.arange(kickback.CYCLES // 2, kickback.CYCLES) * kickback.PERIOD
    assert values == pytest.approx((edges + kickback.EDGE / 2 + 4e-12) * 1e9, abs=1e-4)


# SOURCES

def test_each_cycle_gets_its_differential_before_its_edge():
    line = kickback.pwl_pair("r", 0.6, [0.0, 0.02, -0.01]).splitlines()[0]
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    before_second_edge = kickback.START + 2 * kickback.PERIOD - 1e-12
    assert np.interp(before_second_edge, times, levels) == pytest.approx(0.595)
    assert np.interp(kickback.START + kickback.PERIOD - 1e-12, times, levels) == pytest.approx(0.61)
