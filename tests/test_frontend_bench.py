import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "frontend"))
import ctle_tran  # noqa: E402
from riceye import measure  # noqa: E402
from riceye.measure import MeasurementError  # noqa: E402

UI = ctle_tran.UI
START = 200e-12


def nrz(levels, delay, ramp=10e-12):
    """Piecewise-linear waveform holding each level for one UI, delay after its bit's launch."""
    times, values = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        edge = START + delay + index * UI
        times += [edge, edge + ramp]
        values += [values[-1], level]
    times.append(START + delay + (len(levels) + 12) * UI)
    values.append(levels[-1])
    t = np.arange(0, times[-1], UI / 32)
    return t, np.interp(t, times, values)


BITS = measure.prbs7(160).astype(int)
CLEAN = np.where(BITS == 1, 0.05, -0.04)


def test_eye_height_and_delay_of_a_clean_signal():
    t, v = nrz(CLEAN, 300e-12)
    height, phase, width = ctle_tran.best_eye(t, v, BITS, START, 20)
    assert height == pytest.approx(0.09, abs=1e-9)
    assert 300e-12 + 10e-12 <= phase <= 300e-12 + UI
    # a clean crossing closes the eye at one instant only
    assert width == pytest.approx(UI, abs=2 * UI / 64)


def test_inverted_signal_gives_a_closed_eye():
    t, v = nrz(CLEAN, 300e-12)
    height, _, width = ctle_tran.best_eye(t, -v, BITS, START, 20)
    assert height < 0
    assert width == 0


def test_worst_bit_sets_the_height_in_either_order():
    ones = np.flatnonzero(BITS == 1)
    early, late = ones[30], ones[60]
    for first, second in ((0.02, 0.03), (0.03, 0.02)):
        levels = CLEAN.copy()
        levels[early] -= first
        levels[late] -= second
        t, v = nrz(levels, 100e-12)
        assert ctle_tran.best_eye(t, v, BITS, START, 20)[0] == pytest.approx(0.06, abs=1e-9)
    zeros = np.flatnonzero(BITS == 0)
    levels = CLEAN.copy()
    levels[zeros[40]] += 0.025
    t, v = nrz(levels, 100e-12)
    assert ctle_tran.best_eye(t, v, BITS, START, 20)[0] == pytest.approx(0.065, abs=1e-9)


def test_garbled_waveform_fails():
    t, v = nrz(CLEAN, 100e-12)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError):
        ctle_tran.best_eye(t, v, BITS, START, 20)


def test_short_waveform_fails():
    t, v = nrz(CLEAN, 100e-12)
    with pytest.raises(MeasurementError):
        ctle_tran.best_eye(t[: len(t) // 4], v[: len(t) // 4], BITS, START, 20)


def test_source_levels_and_edges():
    text = ctle_tran.pwl([0, 1, 1, 0], 1)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(0.45 - 0.25)
    assert max(levels) == pytest.approx(0.45 + 0.25)
    rise = [(times[k], times[k + 1]) for k in range(len(levels) - 1) if levels[k + 1] > levels[k]]
    assert rise[0][0] == pytest.approx(START + UI)
    assert rise[0][1] - rise[0][0] == pytest.approx(25e-12)
    complement = [float(word) for word in ctle_tran.pwl([0, 1, 1, 0], -1).split()][1::2]
    assert all(a + b == pytest.approx(0.9) for a, b in zip(levels, complement))
