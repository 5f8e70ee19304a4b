import numpy as np

from riceye import measure
from model import pulse as pulses
from model.tables import UI


def waveform(pulse, bits, times, start_s=0.0):
    """CTLE output of bits launched from start_s, one UI apart; the transmitter holds bit 0 before it."""
    step, volts = pulse
    bits = np.asarray(bits, dtype=float)
    held = int(np.ceil(len(volts) * step / UI))
    symbols = np.concatenate([np.full(held, bits[0]), bits]) - 0.5
    launches = start_s + (np.arange(len(symbols)) - held) * UI
    position = (np.asarray(times, dtype=float)[:, None] - launches[None, :]) / step
    response = np.interp(position, np.arange(len(volts)), volts, left=0.0, right=0.0)
    return response @ symbols


def height_on_bits(tables, bits, instants, indices, start_s=0.0, pulse=None):
    """Inner eye (V) of the model on the lane's bits at the lane's decision instants.

    bits[indices[j]] is the bit decided at instants[j]; bit k is launched at start_s + k UI. The height
    is the lowest sampled one less the highest sampled zero, as the lane bench measures it.
    """
    pulse = pulses.pulse_response(tables) if pulse is None else pulse
    bits = np.asarray(bits)
    indices = np.asarray(indices)
    if len(indices) != len(instants) or indices.min() < 0 or indices.max() >= len(bits):
        raise measure.MeasurementError("every instant needs the index of a sent bit")
    samples = waveform(pulse, bits, instants, start_s)
    return measure.eye_height(samples, bits[indices])


def height_error_pct(model_height, transistor_height):
    """Model height against the transistor lane's, in percent of the transistor figure."""
    if transistor_height <= 0:
        raise measure.MeasurementError("the transistor eye is shut, so no agreement can be taken")
    return 100.0 * (model_height - transistor_height) / transistor_height
