import numpy as np


class MeasurementError(ValueError):
    pass


# PRBS

def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    if not 0 < state < 128:
        raise MeasurementError("a PRBS7 seed must be a non-zero 7-bit state")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def compare_bits(sent, received, max_offset):
    """Align received bits against sent ones and count errors.

    The first received bit is taken as sent bit `offset`, searched from 0 to
    max_offset; the alignment with the fewest errors wins. A received value
    that is neither 0 nor 1 (an undecided logic level) counts as an error.
    Returns (errors, compared, offset).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1 or not len(received):
        raise MeasurementError("bit streams must be non-empty vectors")
    if not np.isin(sent, (0, 1)).all():
        raise MeasurementError("sent bits must be 0 or 1")
    best = None
    for offset in range(max_offset + 1):
        compared = min(len(received), len(sent) - offset)
        if compared <= 0:
            break
        errors = int(np.count_nonzero(received[:compared] != sent[offset:offset + compared]))
        if best is None or errors < best[0] or (errors == best[0] and compared > best[1]):
            best = (errors, compared, offset)
    if best is None:
        raise MeasurementError("no alignment leaves any bit to compare")
    return best


def decided(stream, name):
    stream = np.asarray(stream)
    if stream.ndim != 1 or not len(stream):
        raise MeasurementError(f"the {name} stream must be a non-empty vector")
    if not np.isin(stream, (-1, 0, 1)).all():
        raise MeasurementError(f"the {name} stream holds values other than 0, 1 and -1 (undecided)")
    return stream


def edge_errors(sent, offset, edges):
    """Edge samples between two equal sent bits that differ from them.

    edges[i] lies between sent[offset + i] and sent[offset + i + 1], the data alignment found
    by compare_bits. An undecided sample counts as an error. Returns (errors, counted).
    """
    sent = np.asarray(sent)
    edges = decided(edges, "edge")
    if not np.isin(sent, (0, 1)).all() or offset < 0:
        raise MeasurementError("sent bits must be 0 or 1 and the offset non-negative")
    length = min(len(edges), len(sent) - offset - 1)
    if length <= 0:
        raise MeasurementError("no edge sample lies between two sent bits")
    before, after = sent[offset:offset + length], sent[offset + 1:offset + length + 1]
    equal = before == after
    errors = int(np.count_nonzero(edges[:length][equal] != before[equal]))
    return errors, int(np.count_nonzero(equal))


def monitor_errors(sent, offset, monitor):
    """Monitor decisions that differ from the even data bits they sit beside.

    monitor[4w + j] belongs to sent[offset + 8w + 2j] (m_j near de_j). An undecided sample
    counts as an error. Returns (errors, compared).
    """
    sent = np.asarray(sent)
    monitor = decided(monitor, "monitor")
    if not np.isin(sent, (0, 1)).all() or offset < 0:
        raise MeasurementError("sent bits must be 0 or 1 and the offset non-negative")
    partners = offset + 2 * np.arange(len(monitor))
    inside = partners < len(sent)
    if not inside.any():
        raise MeasurementError("no monitor decision has a sent bit beside it")
    errors = int(np.count_nonzero(monitor[inside] != sent[partners[inside]]))
    return errors, int(np.count_nonzero(inside))


def bits_at_samples(values, bits, max_first):
    """Index of the sent bit at the first of a run of one-UI-spaced samples.

    values[k] is taken to carry bits[first + k], with first searched from 0 to max_first for the
    largest correlation of the samples with the bits' signs.
    """
    values = np.asarray(values, dtype=float)
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise MeasurementError("samples must be a non-empty vector of numbers")
    scores = [float(np.dot(values, symbols[first:first + len(values)]))
              for first in range(min(max_first, len(symbols) - len(values)) + 1)]
    if not scores:
        raise MeasurementError("more samples than sent bits")
    order = np.argsort(scores)[::-1]
    best = int(order[0])
    # the runner-up is the main cursor's neighbour, well below it in any open eye
    if scores[best] <= 0 or (len(order) > 1 and scores[order[1]] > scores[best] / 1.5):
        raise MeasurementError("the samples follow no one alignment of the sent bits")
    return best


# WAVEFORMS

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal vectors of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not a number")
    above = value > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def sample(time, value, instants):
    """Value at each instant, linearly interpolated; every instant must lie inside the run."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def logic_levels(values, vdd, margin=0.2):
    """0 or 1 for each sampled logic voltage, -1 where it sits within margin*vdd of vdd/2."""
    values = np.asarray(values, dtype=float)
    bits = np.where(values > vdd / 2, 1, 0)
    bits[np.abs(values - vdd / 2) < margin * vdd] = -1
    return bits


# EYE

def eye_height(values, bits):
    """Inner eye opening: the lowest sampled one less the highest sampled zero.

    values are the differential samples at the decision instants and bits the
    bits that were sent there. A closed eye gives a negative height.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape:
        raise MeasurementError("one sample is needed for each bit")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not a number")
    ones, zeros = values[bits == 1], values[bits == 0]
    if not ones.size or not zeros.size:
        raise MeasurementError("an eye needs both ones and zeros")
    if ones.size + zeros.size != bits.size:
        raise MeasurementError("bits must be 0 or 1")
    return float(ones.min() - zeros.max())


# ENERGY

def energy_per_bit(time, supply_current, vdd, start, stop, bit_time):
    """Supply energy over [start, stop] divided by the bits in that window, in joules.

    supply_current is the current drawn from the supply (positive into the
    circuit). ngspice reports a voltage source's branch current as flowing
    into its positive node, so pass the negated branch current of the supply.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal vectors of two or more points")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the energy window must lie inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
    energy = charge * vdd
    if energy <= 0:
        raise MeasurementError("the supply delivered no energy; check the current's sign")
    return energy / ((stop - start) / bit_time)
