import numpy as np
import pytest

from riceye import measure
from riceye.measure import MeasurementError

UI = 1 / 12e9


# PRBS

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs7_recurrence_taps_seven_and_six():
    bits = measure.prbs7(300).astype(int)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasurementError):
        measure.prbs7(10, state=0)


def test_compare_finds_offset_and_errors():
    sent = measure.prbs7(200)
    received = sent[5:185].astype(int)
    received[[20, 77, 150]] ^= 1
    errors, compared, offset = measure.compare_bits(sent, received, max_offset=20)
    assert (errors, compared, offset) == (3, 180, 5)


def test_compare_does_not_rescue_inverted_bits():
    sent = measure.prbs7(160)
    errors, compared, _ = measure.compare_bits(sent, 1 - sent, max_offset=10)
    assert errors > compared // 4


def test_compare_sees_swapped_even_and_odd_streams():
    sent = measure.prbs7(160)
    swapped = sent.reshape(-1, 2)[:, ::-1].ravel()
    errors, compared, _ = measure.compare_bits(sent, swapped, max_offset=10)
    assert errors > compared // 8


def test_compare_counts_undecided_levels():
    sent = measure.prbs7(140)
    received = sent.astype(int).copy()
    received[50] = -1
    assert measure.compare_bits(sent, received, max_offset=0)[0] == 1


def test_compare_rejects_empty_and_garbled_input():
    with pytest.raises(MeasurementError):
        measure.compare_bits(measure.prbs7(10), [], max_offset=3)
    with pytest.raises(MeasurementError):
        measure.compare_bits([0, 2, 1], [0, 1, 1], max_offset=0)


# WAVEFORMS

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    value = 0.3 * np.sin(2 * np.pi * 6e9 * (time - 10e-12)) + 0.4
    rising = measure.crossings(time, value, 0.4, rising=True)
    falling = measure.crossings(time, value, 0.4, rising=False)
    period = 1 / 6e9
    assert np.allclose(rising, 10e-12 + period * np.arange(6), atol=0.05e-12)
    assert np.allclose(falling, 10e-12 + period * (np.arange(6) + 0.5), atol=0.05e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)


def test_sample_outside_run_fails():
    with pytest.raises(MeasurementError):
        measure.sample([0, 1], [0, 1], [1.5])


def test_logic_levels():
    assert list(measure.logic_levels([0.01, 0.69, 0.35, 0.2], 0.7)) == [0, 1, -1, 0]


# EYE

def test_eye_height_known_answer_in_both_orders():
    bits = np.array([1, 0, 1, 0, 1, 0])
    values = np.array([0.080, -0.070, 0.050, -0.040, 0.065, -0.055])
    assert measure.eye_height(values, bits) == pytest.approx(0.090)
    order = np.argsort(values)
    assert measure.eye_height(values[order], bits[order]) == pytest.approx(0.090)
    assert measure.eye_height(values[order[::-1]], bits[order[::-1]]) == pytest.approx(0.090)


def test_eye_height_sign_and_closed_eye():
    bits = np.array([1, 0, 1, 0])
    values = np.array([0.02, -0.02, -0.01, -0.03])
    assert measure.eye_height(values, bits) == pytest.approx(-0.01 + 0.02)
    assert measure.eye_height(-values, bits) < 0


def test_eye_height_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, 0.1], [1, 1])
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, np.nan], [1, 0])
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, -0.1, 0.0], [1, 0])


# ENERGY

def test_energy_of_a_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 1e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 1e-9, 9e-9, UI)
    assert energy == pytest.approx(0.7e-3 * UI, rel=1e-6)


def test_energy_of_a_pulsed_current_uses_the_window():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, 2e-3, 0.0)
    early = measure.energy_per_bit(time, current, 0.7, 0, 5e-9, UI)
    late = measure.energy_per_bit(time, current + 1e-6, 0.7, 5e-9, 10e-9, UI)
    assert early == pytest.approx(1.4e-3 * UI, rel=1e-3)
    assert late < early / 100


def test_energy_rejects_wrong_sign_and_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, -current, 0.7, 0, 5e-9, UI)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, current, 0.7, 5e-9, 11e-9, UI)


# EDGE AND MONITOR STREAMS

def edges_between(sent, offset, count):
    """Ideal edge samples: the later bit at every transition, the shared bit elsewhere."""
    return np.array([sent[offset + index + 1] for index in range(count)])


def test_edge_errors_known_answer():
    sent = measure.prbs7(120)
    edges = edges_between(sent, 4, 100)
    equal = int(np.count_nonzero(sent[4:104] == sent[5:105]))
    assert measure.edge_errors(sent, 4, edges) == (0, equal)
    flipped = edges.copy()
    pairs = np.flatnonzero(sent[4:104] == sent[5:105])
    flipped[pairs[[3, 10, 20]]] ^= 1
    flipped[np.flatnonzero(sent[4:104] != sent[5:105])[:5]] ^= 1  # transitions are not judged
    assert measure.edge_errors(sent, 4, flipped) == (3, equal)


def test_edge_errors_see_swapped_edge_streams():
    sent = measure.prbs7(140)
    edges = edges_between(sent, 2, 128).reshape(-1, 2)[:, ::-1].ravel()
    errors, counted = measure.edge_errors(sent, 2, edges)
    assert errors > counted // 8


def test_edge_errors_count_undecided_and_reject_garbled_input():
    sent = measure.prbs7(60)
    edges = edges_between(sent, 0, 50)
    pair = np.flatnonzero(sent[:50] == sent[1:51])[0]
    edges[pair] = -1
    assert measure.edge_errors(sent, 0, edges)[0] == 1
    with pytest.raises(MeasurementError):
        measure.edge_errors(sent, 0, [0, 2, 1])
    with pytest.raises(MeasurementError):
        measure.edge_errors(sent, 0, [])
    with pytest.raises(MeasurementError):
        measure.edge_errors(sent, 70, [0, 1])


def test_monitor_errors_known_answer():
    sent = measure.prbs7(140)
    monitor = sent[6:130:2].astype(int).copy()
    assert measure.monitor_errors(sent, 6, monitor) == (0, len(monitor))
    monitor[[1, 9]] ^= 1
    assert measure.monitor_errors(sent, 6, monitor) == (2, len(monitor))


def test_monitor_errors_see_odd_bits_and_a_late_word():
    sent = measure.prbs7(160)
    odd = sent[7:130:2]
    errors, compared = measure.monitor_errors(sent, 6, odd)
    assert errors > compared // 4
    late = sent[8:130:2]
    errors, compared = measure.monitor_errors(sent, 6, late)
    assert errors > compared // 4


def test_monitor_errors_reject_garbled_input():
    sent = measure.prbs7(40)
    with pytest.raises(MeasurementError):
        measure.monitor_errors(sent, 0, [0, 3])
    with pytest.raises(MeasurementError):
        measure.monitor_errors(sent, 50, [0, 1])
    with pytest.raises(MeasurementError):
        measure.monitor_errors([0, 2, 1], 0, [0, 1])


def test_samples_find_their_bits():
    sent = measure.prbs7(150)
    values = 0.04 * (2.0 * sent[17:117] - 1) + 0.01 * (2.0 * sent[16:116] - 1)
    assert measure.bits_at_samples(values, sent, 40) == 17
    with pytest.raises(MeasurementError):
        measure.bits_at_samples(values, sent, 10)
    with pytest.raises(MeasurementError):
        measure.bits_at_samples([0.1, np.nan], sent, 10)
