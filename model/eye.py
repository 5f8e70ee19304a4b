from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model import pulse as pulses
from model.tables import UI

FLOOR = 1e-300
BINS = 4096


# DISTRIBUTIONS

def two_point(pdf, amplitude, width):
    """pdf of x + a, a = +-amplitude with equal weight; the shift is split between neighbouring bins."""
    result = np.zeros_like(pdf)
    for shift in (amplitude / width, -amplitude / width):
        whole = int(np.floor(shift))
        fraction = shift - whole
        result += 0.5 * (1 - fraction) * np.roll(pdf, whole)
        result += 0.5 * fraction * np.roll(pdf, whole + 1)
    return result


def isi_distribution(halves, grid):
    """pdf of sum a_k h_k over equiprobable a_k = +-1, on a uniform grid centred on zero."""
    width = grid[1] - grid[0]
    pdf = np.zeros(len(grid))
    pdf[len(grid) // 2] = 1.0
    for amplitude in halves:
        pdf = two_point(pdf, amplitude, width)
    return pdf


def gaussian_kernel(sigma, width):
    reach = int(np.ceil(9 * sigma / width)) + 1
    edges = (np.arange(-reach, reach + 2) - 0.5) * width / sigma
    return np.diff(ndtr(edges))


def lower_cdf(pdf, sigma, width):
    """P(Y < x + width/2) at each grid point x for Y = ISI + Gaussian noise."""
    if sigma > 0:
        pdf = np.convolve(pdf, gaussian_kernel(sigma, width), mode="same")
    return np.cumsum(pdf)


def noise_sigma(noise_v, rj_s, slopes):
    """Voltage noise plus jitter times the rms slope, sigma^2 = sn^2 + sj^2 sum (p'_k / 2)^2."""
    return np.sqrt(noise_v ** 2 + rj_s ** 2 * np.sum((slopes / 2) ** 2))


# OPENINGS

def runs(mask):
    """(start, stop) of each run of True in a 1-D mask, stop exclusive."""
    padded = np.concatenate([[False], mask, [False]]).astype(int)
    changes = np.flatnonzero(np.diff(padded))
    return list(zip(changes[::2], changes[1::2]))


def open_extent(log_ber, log_target, axis):
    """Length along `axis` of the widest run at or below the target, edges interpolated in log BER."""
    best = 0.0
    for start, stop in runs(log_ber <= log_target):
        low, high = axis[start], axis[stop - 1]
        if start > 0:
            fraction = (log_ber[start - 1] - log_target) / (log_ber[start - 1] - log_ber[start])
            low = axis[start - 1] + fraction * (axis[start] - axis[start - 1])
        if stop < len(axis):
            fraction = (log_target - log_ber[stop - 1]) / (log_ber[stop] - log_ber[stop - 1])
            high = axis[stop - 1] + fraction * (axis[stop] - axis[stop - 1])
        best = max(best, high - low)
    return best


# STATISTICAL EYE

@dataclass
class StatisticalEye:
    """Bit error ratio over sampling phase (from the eye centre) and threshold, an estimate.

    It assumes Gaussian voltage noise of noise_mv rms at the slicer and Gaussian random jitter of rj_ps
    rms, taken as the rms slope of the signal times the jitter, with equiprobable independent bits.
    """

    phase_s: np.ndarray
    threshold_v: np.ndarray
    ber: np.ndarray           # [phase, threshold]
    centre_s: float
    noise_mv: float
    rj_ps: float

    @property
    def log_ber(self):
        return np.log10(np.maximum(self.ber, FLOOR))

    def ber_at(self, phase_s, threshold_v):
        """Ratio at any phases and thresholds, bilinear in log BER; outside the map the edge holds."""
        phase_s, threshold_v = np.broadcast_arrays(np.asarray(phase_s, float), np.asarray(threshold_v, float))
        x = np.interp(phase_s, self.phase_s, np.arange(len(self.phase_s)))
        y = np.interp(threshold_v, self.threshold_v, np.arange(len(self.threshold_v)))
        i = np.minimum(np.floor(x).astype(int), len(self.phase_s) - 2)
        j = np.minimum(np.floor(y).astype(int), len(self.threshold_v) - 2)
        u, v = x - i, y - j
        table = self.log_ber
        value = ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])
        return 10 ** value

    def eye_height_at(self, ber):
        """Largest vertical opening (V) at or below the ratio over all phases."""
        target = np.log10(ber)
        return max(open_extent(column, target, self.threshold_v) for column in self.log_ber)

    def eye_width_at(self, ber):
        """Largest horizontal opening (UI) at or below the ratio over all thresholds."""
        target = np.log10(ber)
        return max(open_extent(row, target, self.phase_s) for row in self.log_ber.T) / UI

    def bathtub(self, threshold_v=0.0):
        return self.phase_s, self.ber_at(self.phase_s, np.full(len(self.phase_s), threshold_v))


def statistical_eye(pulse, noise_mv=None, rj_ps=1.0, centre_s=None, span_ui=1.0, phase_step_s=None, tables=None):
    """Statistical eye of a single-bit response pulse = (time_step_s, volts).

    The waveform is sum (b_k - 1/2) p(t - k UI), so a cursor p_k adds +-p_k/2. At each phase the ISI pdf
    is the convolution of the two-point distributions of every cursor but the main one, the noise is
    Gaussian with sigma from noise_sigma, and the ratio at threshold v is
    BER = (G(v - p0/2) + G(-v - p0/2)) / 2, with G the lower CDF of ISI plus noise. The map covers
    +-span_ui around centre_s, the widest peak-distortion instant unless given. noise_mv defaults to
    the tables' slicer noise.
    """
    if noise_mv is None:
        if tables is None:
            raise ValueError("the statistical eye needs noise_mv or the tables that give it")
        noise_mv = tables.noise_mv
    step, volts = pulse
    centre = pulses.best_instant(pulse) if centre_s is None else centre_s
    phase_step = step if phase_step_s is None else phase_step_s
    reach = int(round(span_ui * UI / phase_step))
    phases = np.arange(-reach, reach + 1) * phase_step
    derivative = (step, np.gradient(volts, step))

    # cursors at every phase
    rows = []
    for phase in phases:
        samples, main = pulses.cursors(pulse, centre + phase)
        slopes, _ = pulses.cursors(derivative, centre + phase)
        sigma = noise_sigma(noise_mv * 1e-3, rj_ps * 1e-12, slopes)
        rows.append((samples[main] / 2, np.delete(samples, main) / 2, sigma))

    half_range = max(np.sum(np.abs(isi)) + abs(main) + 12 * sigma for main, isi, sigma in rows)
    width = 2 * half_range / BINS
    grid = (np.arange(BINS + 1) - BINS // 2) * width
    upper_edges = grid + width / 2

    ber = np.empty((len(phases), len(grid)))
    for index, (main, isi, sigma) in enumerate(rows):
        cdf = lower_cdf(isi_distribution(isi, grid), sigma, width)
        lower = np.interp(grid - main, upper_edges, cdf, left=0.0, right=1.0)
        upper = np.interp(-grid - main, upper_edges, cdf, left=0.0, right=1.0)
        ber[index] = 0.5 * (lower + upper)
    return StatisticalEye(phases, grid, ber, centre, noise_mv, rj_ps)
