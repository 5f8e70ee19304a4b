import numpy as np
import pytest
from scipy.special import ndtri

from model import eye, pulse
from model.tables import UI

STEP = UI / 128
CENTRE = 20 * UI


def cursor_pulse(values, main_index):
    """Pulse linear between cursors one UI apart, with values[main_index] at CENTRE."""
    time = np.arange(int(48 * UI / STEP)) * STEP
    points = CENTRE + (np.arange(len(values)) - main_index) * UI
    return STEP, np.interp(time, points, values, left=0.0, right=0.0)


def test_worst_case_eye_is_main_less_cursor_sum():
    values = [0.004, -0.011, 0.100, 0.018, -0.007, 0.003]
    shape = cursor_pulse(values, 2)
    statistical = eye.statistical_eye(shape, noise_mv=0.002, rj_ps=0.0, centre_s=CENTRE, span_ui=0.0)
    worst = 0.100 - (0.004 + 0.011 + 0.018 + 0.007 + 0.003)
    assert statistical.eye_height_at(1e-3) == pytest.approx(worst, abs=0.2e-3)


def test_isi_sign_and_size():
    halves = [0.01, 0.003]
    grid = (np.arange(401) - 200) * 0.001
    pdf = eye.isi_distribution(halves, grid)
    support = grid[pdf > 1e-9]
    assert support.min() == pytest.approx(-0.013) and support.max() == pytest.approx(0.013)
    assert pdf.sum() == pytest.approx(1.0)
    assert pdf[grid.searchsorted(0.007 - 1e-9)] == pytest.approx(0.25)


def test_gaussian_eye_height():
    shape = cursor_pulse([0.0, 0.100, 0.0], 1)
    sigma = 2e-3
    statistical = eye.statistical_eye(shape, noise_mv=sigma * 1e3, rj_ps=0.0, centre_s=CENTRE, span_ui=0.25)
    # both bits counted, so one contour carries half the ratio: Q(k) = 2e-9, k = 5.886
    k = -ndtri(2e-9)
    assert statistical.eye_height_at(1e-9) == pytest.approx(0.100 - 2 * k * sigma, abs=0.05 * sigma)
    assert statistical.eye_height_at(1e-9) == pytest.approx(0.100 - 2 * 6.0 * sigma, abs=0.3 * sigma)


def test_triangle_eye_width():
    shape = cursor_pulse([0.0, 0.100, 0.0], 1)
    statistical = eye.statistical_eye(shape, noise_mv=0.002, rj_ps=0.0, centre_s=CENTRE, span_ui=1.0)
    assert statistical.eye_width_at(1e-3) == pytest.approx(1.0, abs=0.02)
    phase, ratio = statistical.bathtub()
    assert ratio[np.argmin(np.abs(phase))] < 1e-12
    assert ratio[np.argmin(np.abs(phase - 0.6 * UI))] > 1e-3


def test_jitter_enters_as_slope_times_jitter():
    slopes = np.array([4e9, -2e9])
    assert eye.noise_sigma(1e-3, 1e-12, slopes) == pytest.approx(np.sqrt(1e-6 + 1e-24 * (4e18 + 1e18)))


@pytest.mark.parametrize("order", [1, -1])
def test_widest_opening_in_both_orders(order):
    log_ber = np.array([0, -20, -20, 0, 0, -20, -20, -20, -20, -20, 0, 0], dtype=float)[::order]
    assert eye.open_extent(log_ber, -10.0, np.arange(12.0)) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_best_instant_picks_the_wider_eye(order):
    time = np.arange(int(40 * UI / STEP)) * STEP
    early, late = (0.06, 0.10)[::order]
    volts = (np.interp(time, [9 * UI, 10 * UI, 11 * UI], [0, early, 0], left=0, right=0)
             + np.interp(time, [19.5 * UI, 20.5 * UI, 21.5 * UI], [0, late, 0], left=0, right=0))
    best = pulse.best_instant((STEP, volts))
    assert best == pytest.approx(20.5 * UI if order == 1 else 10 * UI, abs=STEP)


def test_plot_of_a_tiny_eye(tmp_path):
    from model import plots

    statistical = eye.statistical_eye(cursor_pulse([0.0, 0.100, 0.0], 1), noise_mv=2.0, rj_ps=0.0, centre_s=CENTRE,
                                      span_ui=0.5, phase_step_s=UI / 8)
    path = plots.statistical_eye(tmp_path / "eye.png", statistical, "tiny eye")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
