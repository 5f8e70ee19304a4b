"""Measurements on simulated lane waveforms."""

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
