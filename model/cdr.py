from dataclasses import dataclass

import numpy as np

from riceye.measure import prbs7
from model import eye as eyes
from model import pulse as pulses
from model.tables import CODES, UI

KP = 128                  # 1/8 step
KI = 1
FRACTION = 10             # fractional bits of P and I
INTEGRAL_LIMIT = 2047
WORD_BITS = 16
CYCLES = 8                # 6 GHz cycles a word
LATENCY_WORDS = 4         # the RTL's, from a word's first sample to pi_gray


# CROSSINGS

def prbs_bits():
    return prbs7(127)


def crossing_offsets(pulse, centre_s, bits):
    """Zero crossing of the periodic noise-free waveform between bits m and m+1.

    Returned in seconds from centre_s + (m + 1/2) UI, NaN where the two bits are equal.
    """
    step, volts = pulse
    per_ui = int(round(UI / step))
    period = len(bits) * per_ui
    train = np.zeros(period)
    train[::per_ui] = np.asarray(bits) - 0.5
    folded = np.zeros(period)
    for start in range(0, len(volts), period):
        piece = volts[start:start + period]
        folded[:len(piece)] += piece
    wave = np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(folded), period)

    offsets = np.full(len(bits), np.nan)
    for m in range(len(bits)):
        if bits[m] == bits[(m + 1) % len(bits)]:
            continue
        middle = centre_s / step + (m + 0.5) * per_ui
        window = np.arange(int(middle - per_ui), int(middle + per_ui) + 1)
        values = wave[window % period] * (1 if bits[m] else -1)
        changes = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if not len(changes):
            raise ValueError(f"no crossing between bits {m} and {m + 1}: the eye is shut")
        nearest = changes[np.argmin(np.abs(window[changes] - middle))]
        fraction = values[nearest] / (values[nearest] - values[nearest + 1])
        offsets[m] = (window[nearest] + fraction - middle) * step
    return offsets


# LOOP

@dataclass
class LoopRun:
    pi_code: np.ndarray       # code in force for each word
    integral: np.ndarray      # I after each word's update
    direction: np.ndarray
    phase_error_s: np.ndarray # data samples from their bit's eye centre, after settling, without rj
    sample_code: np.ndarray   # code in force for each of those samples; even samples come from I


def data_phase(t, start_s, period, sj_amplitude_s, sj_hz):
    """Unit phase of the data at receiver time t: bit n is centred at u = n."""
    return (t - start_s - sj_amplitude_s * np.sin(2 * np.pi * sj_hz * t)) / period


def decide(u, bits, offsets):
    """Bit seen at unit phase u: the later bit once u passes its crossing."""
    m = np.floor(u).astype(int)
    later = u - m > 0.5 + np.nan_to_num(offsets[m % len(bits)]) / UI
    return np.where(later, bits[(m + 1) % len(bits)], bits[m % len(bits)])


def votes(data, edge, next_data):
    """Alexander phase detector over one word: +1 clock early, -1 late, 0 tie."""
    following = np.append(data[1:], next_data)
    transition = data != following
    early = np.count_nonzero(transition & (edge == data))
    late = np.count_nonzero(transition & (edge == following))
    return int(np.sign(early - late))


def update(phase, integral, direction):
    """One word of the filter: I += KI dir, saturating; P += KP dir + I.

    P is kept unwrapped here; the register holds it modulo 2^16 and pi_code is P[15:10].
    """
    integral = int(np.clip(integral + KI * direction, -INTEGRAL_LIMIT, INTEGRAL_LIMIT))
    return phase + KP * direction + integral, integral


def register_code(phase):
    """pi_code of an unwrapped P: bits 15 to 10 of the 16-bit register."""
    return (phase % (1 << 16)) >> FRACTION


def run_loop(tables, pulse=None, words=6000, settle_words=2000, ppm=0.0, sj_ui_pp=0.0, sj_hz=0.0, rj_ps=1.0,
             seed=1, latency_words=LATENCY_WORDS, start_code=0, start_s=0.0, bits=None, offsets=None, centre_s=None):
    """cdr_filter in time, one update a word.

    Positive ppm means the data run faster than the receiver clock (bit period UI (1 - ppm 1e-6)).
    start_s puts bit 0's eye centre in receiver time, where code 0 of cycle 0 decides at t = 0. The
    direction of word w needs the next word's first bit, and the code it sets is in force latency_words
    after word w.
    """
    if latency_words < 1:
        raise ValueError("the loop needs a latency of at least one word")
    rng = np.random.default_rng(seed)
    bits = prbs_bits() if bits is None else np.asarray(bits)
    if offsets is None:
        pulse = pulses.pulse_response(tables) if pulse is None else pulse
        centre = pulses.best_instant(pulse) if centre_s is None else centre_s
        offsets = crossing_offsets(pulse, centre, bits)
    period = UI * (1 - ppm * 1e-6)
    sj_amplitude = sj_ui_pp / 2 * UI
    rj = rj_ps * 1e-12

    phase = start_code << FRACTION
    integral = 0
    codes = np.full(words + latency_words + 1, start_code, dtype=np.int64)
    integrals = np.zeros(words, dtype=np.int64)
    directions = np.zeros(words, dtype=np.int64)
    errors, sample_codes = [], []
    previous = None

    for word in range(words):
        code = int(codes[word])
        cycles = (word * CYCLES + np.arange(CYCLES)) * 2 * UI
        i_time = cycles + tables.i_instant(code)
        q_time = cycles + tables.i_instant(code + 16)
        data_time = np.column_stack([i_time, i_time + UI]).ravel()
        edge_time = np.column_stack([q_time, q_time + UI]).ravel()
        jittered = data_time + rng.normal(0, rj, WORD_BITS)
        data = decide(data_phase(jittered, start_s, period, sj_amplitude, sj_hz), bits, offsets)
        jittered = edge_time + rng.normal(0, rj, WORD_BITS)
        edge = decide(data_phase(jittered, start_s, period, sj_amplitude, sj_hz), bits, offsets)
        if word >= settle_words:
            u = data_phase(data_time, start_s, period, sj_amplitude, sj_hz)
            errors.append((u - np.round(u)) * period)
            sample_codes.append(np.full(WORD_BITS, code))

        # update on the previous word, now that its d(16) is here
        if previous is not None:
            direction = votes(previous[0], previous[1], data[0])
            phase, integral = update(phase, integral, direction)
            codes[word - 1 + latency_words] = phase >> FRACTION
            integrals[word - 1] = integral
            directions[word - 1] = direction
        previous = (data, edge)

    if not errors:
        raise ValueError("the loop ran no word after settling")
    updated = words - 1
    return LoopRun(codes[:words] % CODES, integrals[:updated], directions[:updated], np.concatenate(errors),
                   np.concatenate(sample_codes))


# JITTER TOLERANCE

def estimated_ber(eye, phase_error_s):
    """Mean of the statistical eye's bathtub at threshold 0 over the sampling-phase errors."""
    return float(np.mean(eye.ber_at(phase_error_s, np.zeros(len(phase_error_s)))))


def jitter_tolerance(tables, pulse=None, eye=None, sj_hz=4e6, ppm=300.0, rj_ps=1.0, noise_mv=None, target=1e-9,
                     words=6000, settle_words=2000, seed=1, steps=8, high_ui_pp=2.0, latency_words=LATENCY_WORDS):
    """Largest sinusoidal jitter (UIpp) at sj_hz with ppm offset whose estimated ratio stays at or below target.

    The loop runs in time on PRBS7 with rj_ps random jitter on every sampling instant. The phase errors
    of its data samples from their bits' eye centres, taken without that jitter, are combined with the
    statistical eye's bathtub (same noise and rj_ps): the estimate is the bathtub's mean over them. The
    amplitude is bisected in `steps` fixed steps between 0 and high_ui_pp with one seed, so the answer
    is a passing amplitude within high_ui_pp / 2^steps of the edge. Returns (jtol_ui_pp, ratios) with
    ratios {amplitude: estimate}.
    """
    pulse = pulses.pulse_response(tables) if pulse is None else pulse
    noise_mv = tables.noise_mv if noise_mv is None else noise_mv
    eye = eyes.statistical_eye(pulse, noise_mv, rj_ps) if eye is None else eye
    bits = prbs_bits()
    offsets = crossing_offsets(pulse, eye.centre_s, bits)
    ratios = {}

    def ratio(amplitude):
        run = run_loop(tables, words=words, settle_words=settle_words, ppm=ppm, sj_ui_pp=amplitude, sj_hz=sj_hz,
                       rj_ps=rj_ps, seed=seed, latency_words=latency_words, bits=bits,
                       offsets=offsets)
        ratios[amplitude] = estimated_ber(eye, run.phase_error_s)
        return ratios[amplitude]

    if ratio(0.0) > target:
        return 0.0, ratios
    if ratio(high_ui_pp) <= target:
        return high_ui_pp, ratios
    low, high = 0.0, high_ui_pp
    for _ in range(steps):
        middle = (low + high) / 2
        if ratio(middle) <= target:
            low = middle
        else:
            high = middle
    return low, ratios
