import numpy as np

from riceye import measure
from model import pulse as pulses
from model.tables import UI


def follows_prbs7(bits):
    """True when every bit is b[n-7] xor b[n-6], the recurrence of riceye.measure.prbs7."""
    bits = np.asarray(bits, dtype=int)
    return len(bits) > 7 and bool(np.all(bits[7:] == bits[:-7] ^ bits[1:-6]))


def extended(bits, before, after, run_prbs=True):
    """The bit stream with `before` bits ahead of it and `after` behind.

    A PRBS7 stream is run backwards and forwards by its recurrence when run_prbs is set. Otherwise the
    end bits are held, as the bench transmitter holds its first bit before it starts.
    """
    bits = [int(bit) for bit in bits]
    if not (run_prbs and follows_prbs7(bits)):
        return np.array([bits[0]] * before + bits + [bits[-1]] * after)
    history, future = list(bits), list(bits)
    for _ in range(before):
        history.insert(0, history[6] ^ history[0])
    for _ in range(after):
        future.append(future[-7] ^ future[-6])
    return np.array(history[:before] + bits + future[len(bits):])


def samples(pulse, sequence, positions, delays):
    """CTLE output at each decision: sum over k of (s[n - k] - 1/2) p(delay + k UI), n the decided bit."""
    step, volts = pulse
    reach = int(np.ceil(len(volts) * step / UI))
    k = np.arange(-reach, reach + 1)
    sequence = np.asarray(sequence, dtype=float)
    index = np.clip(np.asarray(positions)[:, None] - k[None, :], 0, len(sequence) - 1)
    position = (np.asarray(delays, dtype=float)[:, None] + k[None, :] * UI) / step
    response = np.interp(position, np.arange(len(volts)), volts, left=0.0, right=0.0)
    return np.sum((sequence[index] - 0.5) * response, axis=1)


def height_on_bits(tables, bits, instants, indices=None, start_s=0.0, pulse=None):
    """Inner eye (V) of the model on the lane's bits at the lane's decision instants.

    Without indices, bits[j] is the bit decided at instants[j], the bits follow one another and each
    instant is counted from the launch of its own bit, as the lane bench passes them. With indices,
    bits is the whole stream sent from start_s one UI apart and bits[indices[j]] is decided at the
    absolute time instants[j]. The height is the lowest sampled one less the highest sampled zero.
    """
    pulse = pulses.pulse_response(tables) if pulse is None else pulse
    bits = np.asarray(bits, dtype=int)
    instants = np.asarray(instants, dtype=float)
    reach = int(np.ceil(len(pulse[1]) * pulse[0] / UI)) + 1
    lane_form = indices is None
    if lane_form:
        if len(instants) != len(bits):
            raise measure.MeasurementError("one instant is needed for each decided bit")
        indices = np.arange(len(bits))
        delays = instants
    else:
        indices = np.asarray(indices)
        if len(indices) != len(instants) or indices.min() < 0 or indices.max() >= len(bits):
            raise measure.MeasurementError("every instant needs the index of a sent bit")
        delays = instants - start_s - indices * UI
    sequence = extended(bits, reach, reach, run_prbs=lane_form)
    values = samples(pulse, sequence, indices + reach, delays)
    return measure.eye_height(values, bits[indices])


def height_error_pct(model_height, transistor_height):
    """Model height against the transistor lane's, in percent of the transistor figure."""
    if transistor_height <= 0:
        raise measure.MeasurementError("the transistor eye is shut, so no agreement can be taken")
    return 100.0 * (model_height - transistor_height) / transistor_height
