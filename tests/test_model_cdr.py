from pathlib import Path

import numpy as np
import pytest

from model import cdr, eye, tables
from model.tables import STEP, UI

CASE = Path(__file__).parent / "cases" / "model_tables_typical.json"
PULSE_STEP = UI / 128
CENTRE = 20 * UI


@pytest.fixture(scope="module")
def linear():
    return tables.load(CASE)


def triangle():
    time = np.arange(int(48 * UI / PULSE_STEP)) * PULSE_STEP
    return PULSE_STEP, np.interp(time, [CENTRE - UI, CENTRE, CENTRE + UI], [0, 0.1, 0], left=0, right=0)


def expected_reversal(drift, latency, sign):
    """First word whose mid-word error changes sign while every update so far went the same way.

    drift is in 1/1024 step a word and the error starts at 1/4 step. After n updates
    |P| = KP n + n (n + 1) / 2, and the code of word w comes from update w - latency + 1. The code
    is P[15:10], which rounds a negative P down, so the falling code moves a step sooner.
    """
    for word in range(5000):
        updates = max(word - latency + 1, 0)
        phase = cdr.KP * updates + updates * (updates + 1) // 2
        code = phase >> 10 if sign > 0 else (phase + 1023) >> 10
        if 0.25 + drift * (word + 0.5) / 1024 - code < 0:
            return word
    raise AssertionError("no reversal")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("latency", [4, 6])
def test_lock_time_under_frequency_step(linear, sign, latency):
    drift = 250
    ppm = -sign * drift / (16 * 32 * 1024 * 1e-6)
    run = cdr.run_loop(linear, words=400, settle_words=0, ppm=ppm, rj_ps=0.0, latency_words=latency,
                       start_s=sign * STEP / 4, bits=[0, 1], offsets=np.zeros(2))
    reversal = int(np.flatnonzero(run.direction != sign)[0])
    assert reversal == pytest.approx(expected_reversal(drift, latency, sign), abs=3)
    assert np.array_equal(run.integral[:reversal], sign * np.arange(1, reversal + 1))


def test_votes_in_both_orders():
    data = np.array([0, 1, 1, 0, 0, 1, 1, 1])
    following = np.array([1, 1, 0, 0, 1, 1, 1, 0])
    mostly_early = np.where([1, 0, 1, 0, 1, 0, 0, 0], data, following)
    mostly_late = np.where([1, 0, 0, 0, 0, 0, 0, 0], data, following)
    tie = np.where([1, 0, 1, 0, 0, 0, 0, 0], data, following)
    assert cdr.votes(data, mostly_early, 0) == 1
    assert cdr.votes(data, mostly_late, 0) == -1
    assert cdr.votes(data, tie, 0) == 0


def test_filter_gains_saturation_and_wrap():
    assert cdr.update(0, 0, 1) == (129, 1)
    assert cdr.update(0, 5, -1) == (-128 + 4, 4)
    assert cdr.update(0, 2047, 1) == (128 + 2047, 2047)
    assert cdr.update(0, -2047, -1) == (-128 - 2047, -2047)
    assert cdr.register_code(-1) == 63
    assert cdr.register_code(64 * 1024 + 5 * 1024 + 1023) == 5


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_crossing_offsets_follow_the_centre(shift):
    bits = cdr.prbs_bits()
    offsets = cdr.crossing_offsets(triangle(), CENTRE - shift, bits)
    transitions = bits != np.roll(bits, -1)
    assert np.all(np.isnan(offsets[~transitions]))
    assert offsets[transitions] == pytest.approx(np.full(transitions.sum(), shift), abs=0.05e-12)


def test_estimated_ratio_from_phase_errors():
    statistical = eye.statistical_eye(triangle(), noise_mv=2.0, rj_ps=0.0, centre_s=CENTRE)
    centred = cdr.estimated_ber(statistical, np.zeros(100))
    outside = cdr.estimated_ber(statistical, np.r_[np.zeros(50), np.full(50, 0.75 * UI)])
    assert centred < 1e-12
    assert outside == pytest.approx(0.5 * statistical.ber_at(0.75 * UI, 0.0), rel=1e-6)
    assert outside > 1e-3


def test_loop_holds_lock_at_300_ppm(linear):
    run = cdr.run_loop(linear, words=3000, settle_words=1500, ppm=300, rj_ps=1.0,
                       bits=[0, 1], offsets=np.zeros(2))
    assert np.abs(run.phase_error_s).max() < 4 * STEP
    assert np.mean(run.integral[-500:]) == pytest.approx(-300 * 16 * 32 * 1024 * 1e-6, rel=0.15)
