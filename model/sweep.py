from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model import cdr
from model import eye as eyes
from model import pulse as pulses
from model.eye import runs
from model.tables import CODES, STEP, UI, VCODES

VREF_MV = 63.5
DECISIONS = 256           # a calibration count
COUNT_LIMIT = 65535
PARTNER_LIMIT = 0.25
COMPARISONS = 8           # monitor bits a word


# RANGE CALIBRATION

def ones_count(main_mv, threshold_mv, noise_mv):
    """Expected ones of the monitor over one calibration count."""
    if noise_mv == 0:
        return DECISIONS * float(main_mv > threshold_mv)
    return float(np.round(DECISIONS * ndtr((main_mv - threshold_mv) / noise_mv)))


def calibrated_icode(tables, offset_mv=0.0, rscale_ratio=1.0, noise_mv=None, vref_mv=VREF_MV):
    """rdac_cal on expected counts; returns (icode, f1, f2, failed).

    Straight: +VREF against vcode 127, first c1 with ones <= 128. Crossed: -VREF against vcode 0, first c2
    with ones > 128. Each flip is interpolated to 128 in 1/16 code and icode = round((f1 + f2) / 2).
    """
    noise_mv = tables.noise_mv if noise_mv is None else noise_mv

    def counts(main, vcode):
        return [ones_count(main, tables.aux_gain * tables.rdac_threshold_mv(vcode, icode, rscale_ratio) + offset_mv,
                           noise_mv) for icode in range(CODES)]

    straight = counts(vref_mv, VCODES - 1)
    crossed = counts(-vref_mv, 0)
    c1 = next((c for c in range(CODES) if straight[c] <= DECISIONS / 2), CODES - 1)
    c2 = next((c for c in range(CODES) if crossed[c] > DECISIONS / 2), CODES - 1)
    if c1 in (0, CODES - 1) or c2 in (0, CODES - 1):
        return 25, float(c1), float(c2), True
    f1 = (c1 - 1) + (straight[c1 - 1] - 128) / (straight[c1 - 1] - straight[c1])
    f2 = (c2 - 1) + (128 - crossed[c2 - 1]) / (crossed[c2] - crossed[c2 - 1])
    sixteenths = int(np.floor(f1 * 16)) + int(np.floor(f2 * 16))
    return (sixteenths + 16) >> 5, f1, f2, False


# SWEEP

@dataclass
class SweepResult:
    counts: np.ndarray        # [hcode, vcode]
    partner: np.ndarray       # per hcode: 0 even n, 1 odd n, 2 even n+1
    ratio: float              # contour ratio, count over comparisons
    icode: int
    reported_height_mv: float
    reported_width_ui: float
    statistical_height_mv: float
    statistical_width_ui: float

    @property
    def report_height_error_pct(self):
        return 100 * (self.reported_height_mv - self.statistical_height_mv) / self.statistical_height_mv

    @property
    def report_width_error_ui(self):
        return self.reported_width_ui - self.statistical_width_ui


def monitor_phase_weights(run, tables, phase_s, hcodes):
    """Weights over a phase grid of the monitor instant from its even data bit, one row per hcode.

    The even data samples of a loop run give the I instant's error from the eye centre with the code in
    force, and the monitor decides m_offset(pi_code, hcode) later.
    """
    even = slice(0, None, 2)
    errors, codes = run.phase_error_s[even], run.sample_code[even] % CODES
    step = phase_s[1] - phase_s[0]
    weights = np.zeros((len(hcodes), len(phase_s)))
    for row, hcode in enumerate(hcodes):
        instant = errors + tables.m_offset(codes, hcode)
        index = np.clip(np.rint((instant - phase_s[0]) / step).astype(int), 0, len(phase_s) - 1)
        weights[row] = np.bincount(index, minlength=len(phase_s)) / len(index)
    return weights


def choose_partners(counts, comparisons):
    """Candidate with the fewest disagreements per column; where all exceed 25% the last choice holds."""
    partner = np.zeros(len(counts), dtype=int)
    held = 0
    for column, trial in enumerate(counts):
        if min(trial) <= PARTNER_LIMIT * comparisons:
            held = int(np.argmin(trial))
        partner[column] = held
    return partner


def reported_extent(open_map, step):
    """Longest run of open points in any line of the map, times the step between points."""
    return max((stop - start for line in open_map for start, stop in runs(line)), default=0) * step


def emulate(tables, eye=None, pulse=None, ppm=300.0, icode=None, sweep_words=16, hlast=63, vstep=0, seed=1,
            ratio=None, monitor_offset_mv=0.0, rj_ps=1.0, noise_mv=None, loop=None):
    """eye_sweep at ppm with the measured interpolator and RDAC tables, counts drawn from the statistical eye.

    Each point's disagreement probability is the statistical eye's ratio at the monitor's instant from
    its partner bit and at its RDAC threshold (aux_gain x tap at icode, plus the monitor's residual
    offset), averaged over the (pi_code, phase error) pairs of a loop run at ppm. Counts are binomial
    over 2^sweep_words x 8 comparisons with a fixed seed and saturate at 65,535. The reported eye is
    drawn where count / comparisons <= ratio (default 2^-16, eight disagreements) and is compared with
    the statistical eye at that ratio.
    """
    pulse = pulses.pulse_response(tables) if pulse is None else pulse
    noise_mv = tables.noise_mv if noise_mv is None else noise_mv
    eye = eyes.statistical_eye(pulse, noise_mv, rj_ps) if eye is None else eye
    icode = calibrated_icode(tables)[0] if icode is None else icode
    comparisons = COMPARISONS << sweep_words
    ratio = 2.0 ** -16 if ratio is None else ratio
    if loop is None:
        loop = cdr.run_loop(tables, pulse, ppm=ppm, rj_ps=rj_ps, seed=seed, centre_s=eye.centre_s)
    rng = np.random.default_rng(seed)

    hcodes = np.arange(hlast + 1)
    vcodes = np.arange(0, VCODES, 1 << vstep)
    thresholds = (tables.aux_gain * tables.rdac_threshold_mv(vcodes, icode) + monitor_offset_mv) * 1e-3
    step = eye.phase_s[1] - eye.phase_s[0]
    phases = np.arange(-1.5 * UI, (hlast + 1) * STEP + 1.5 * UI, step)
    weights = monitor_phase_weights(loop, tables, phases, hcodes)
    bit = UI * (1 - ppm * 1e-6)
    ber = [eye.ber_at(phases[:, None] - k * bit, thresholds[None, :]) for k in range(3)]

    # partner at the middle vcode
    middle = np.flatnonzero(vcodes == 64)[0] if 64 in vcodes else len(vcodes) // 2
    trial = np.array([rng.binomial(comparisons, np.clip(weights @ ber[k][:, middle], 0, 1)) for k in range(3)]).T
    partner = choose_partners(trial, comparisons)

    probability = np.clip(np.array([weights[h] @ ber[partner[h]] for h in hcodes]), 0, 1)
    counts = np.minimum(rng.binomial(comparisons, probability), COUNT_LIMIT)

    opened = counts <= ratio * comparisons
    return SweepResult(
        counts=counts, partner=partner, ratio=ratio, icode=icode,
        reported_height_mv=reported_extent(opened, 1 << vstep),
        reported_width_ui=reported_extent(opened.T, STEP / UI),
        statistical_height_mv=eye.eye_height_at(ratio) * 1e3,
        statistical_width_ui=eye.eye_width_at(ratio),
    )
