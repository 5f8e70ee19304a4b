import copy
from pathlib import Path

import numpy as np
import pytest

from riceye import channel
from riceye.measure import MeasurementError
from model import agreement, pulse, tables
from model.tables import UI

CASE = Path(__file__).parent / "cases" / "model_tables_typical.json"
STEP = UI / 128


@pytest.fixture(scope="module")
def typical():
    return tables.load(CASE)


def flat_frontend(typical, zin):
    flat = copy.deepcopy(typical)
    flat.zin = np.full(len(flat.frequency), zin, dtype=complex)
    flat.ctle = np.ones(len(flat.frequency), dtype=complex)
    return flat


def test_matched_flat_frontend_gives_the_channel_pulse(typical):
    network = channel.channel_network()
    step, volts = pulse.pulse_response(flat_frontend(typical, 100.0), channel=network, step=1e-12, span=4e-9)
    reference = channel.pulse_response(step=1e-12, amplitude=0.5)[1]
    assert np.abs(volts - reference).max() < 1e-3 * reference.max()
    assert volts.max() == pytest.approx(0.149, abs=0.005)


def test_open_load_doubles_the_dc_level(typical):
    network = channel.export_network()
    matched = pulse.loaded_transfer(network, np.full(len(network.f), 100.0))
    opened = pulse.loaded_transfer(network, np.full(len(network.f), 1e9))
    # no current flows at DC into an open end, so it sees the source's open-circuit level
    assert abs(opened[0]) == pytest.approx(2.0, rel=1e-4)
    assert abs(matched[0]) == pytest.approx(abs(pulse.mixed_mode(network)[0, 1, 0]), rel=1e-9)
    assert abs(matched[0]) == pytest.approx(10 ** (-2.49 / 20), rel=0.01)


def test_ctle_gain_scales_the_pulse(typical):
    network = channel.export_network()
    flat = pulse.pulse_response(flat_frontend(typical, 100.0), channel=network)[1]
    halved = flat_frontend(typical, 100.0)
    halved.ctle = halved.ctle * 0.5
    assert pulse.pulse_response(halved, channel=network)[1] == pytest.approx(0.5 * flat, abs=1e-9)


def test_cursors_one_ui_apart():
    time = np.arange(4000) * STEP
    volts = np.interp(time, [10 * UI, 11 * UI, 12 * UI, 13 * UI], [0.0, 0.1, -0.02, 0.0])
    samples, main = pulse.cursors((STEP, volts), 11 * UI)
    assert samples[main] == pytest.approx(0.1)
    assert samples[main + 1] == pytest.approx(-0.02)
    assert samples[main - 1] == pytest.approx(0.0)


def triangle():
    time = np.arange(int(40 * UI / STEP)) * STEP
    return STEP, np.interp(time, [0, UI, 2 * UI], [0, 0.1, 0], right=0)


def test_height_on_bits_at_centres_and_crossings(typical):
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0])
    indices = np.arange(2, len(bits))
    centres = 1e-9 + UI + indices * UI
    assert agreement.height_on_bits(typical, bits, centres, indices, 1e-9, triangle()) == pytest.approx(0.1)
    late = agreement.height_on_bits(typical, bits, centres + UI / 4, indices, 1e-9, triangle())
    assert late == pytest.approx(0.075 - 0.025)
    crossing = agreement.height_on_bits(typical, bits, centres + UI / 2, indices, 1e-9, triangle())
    assert crossing == pytest.approx(0.0, abs=1e-9)


def test_height_on_bits_rejects_bad_indices(typical):
    with pytest.raises(MeasurementError):
        agreement.height_on_bits(typical, [0, 1], [1e-9, 2e-9], [0, 5], 0.0, triangle())


@pytest.mark.parametrize("model, transistor, expected", [(0.09, 0.1, -10.0), (0.1, 0.09, 100 / 9)])
def test_height_error_sign_in_both_orders(model, transistor, expected):
    assert agreement.height_error_pct(model, transistor) == pytest.approx(expected)


def test_shut_transistor_eye_fails():
    with pytest.raises(MeasurementError):
        agreement.height_error_pct(0.05, -0.01)


def test_prbs_runs_both_ways():
    from riceye.measure import prbs7
    stream = prbs7(200)
    assert agreement.follows_prbs7(stream)
    assert list(agreement.extended(stream[40:120], 40, 80)) == list(stream)
    held = agreement.extended([1, 0, 0, 1], 3, 2, run_prbs=False)
    assert list(held) == [1, 1, 1, 1, 0, 0, 1, 1, 1]


def test_lane_form_matches_the_absolute_form(typical):
    from riceye.measure import prbs7
    response = pulse.pulse_response(typical)
    bits = prbs7(170)
    first = 40
    rng = np.random.default_rng(1)
    delays = pulse.best_instant(response) + rng.normal(0, 2e-12, 120)
    indices = np.arange(first, first + 120)
    absolute = agreement.height_on_bits(typical, bits, delays + indices * UI, indices, 0.0, response)
    lane = agreement.height_on_bits(typical, bits[indices], delays, pulse=response)
    assert lane == pytest.approx(absolute, abs=0.3e-3)
    assert 0.06 < lane < 0.1
