import numpy as np

from riceye import channel as channel_model
from model.tables import UI

STEP = UI / 128           # a quarter of an interpolator step
SPAN = 6e-9
SWING = 0.5               # V differential into a matched load
EDGE = 25e-12
REFERENCE = 100.0         # ohm, differential


def mixed_mode(network):
    """Differential 2 x 2 S matrix (tx, rx) at 100 ohm of a 4-port with ports tx_p, tx_n, rx_p, rx_n."""
    s = network.s
    sdd = np.empty((len(network.f), 2, 2), dtype=complex)
    for i, (p, n) in enumerate(((0, 1), (2, 3))):
        for j, (q, m) in enumerate(((0, 1), (2, 3))):
            sdd[:, i, j] = 0.5 * (s[:, p, q] - s[:, p, m] - s[:, n, q] + s[:, n, m])
    return sdd


def interpolate(frequency, values, grid):
    """Magnitude and unwrapped phase interpolated, zero above the last sample.

    Measured tables are log spaced, about 2.4 GHz apart near 20 GHz at 20 points a decade, where the
    real and imaginary parts of a delayed response turn too fast for linear interpolation.
    """
    magnitude = np.interp(grid, frequency, np.abs(values))
    phase = np.interp(grid, frequency, np.unwrap(np.angle(values)))
    return np.where(grid <= frequency[-1], magnitude * np.exp(1j * phase), 0)


def loaded_transfer(network, zin):
    """Pad voltage over the voltage the same source gives on a matched load.

    With a matched source, V2 / Vmatched = S21 (1 + G) / (1 - S22 G), G = (Zin - 100) / (Zin + 100).
    """
    sdd = mixed_mode(network)
    gamma = (zin - REFERENCE) / (zin + REFERENCE)
    return sdd[:, 1, 0] * (1 + gamma) / (1 - sdd[:, 1, 1] * gamma)


def pulse_response(tables, channel=None, step=STEP, span=SPAN):
    """Differential response at the CTLE output to one bit of the bench transmitter.

    The bit is 500 mV (a one against a zero) into a matched load with 25 ps edges, rising from t = 0.
    channel defaults to the TX pad and line of the lane's channel netlist, since the RX pad sits in the
    measured input impedance. The waveform of a bit stream b_k is sum (b_k - 1/2) p(t - k UI).
    Returns (time_step_s, volts).
    """
    network = channel_model.export_network() if channel is None else channel
    f = network.f
    transfer = loaded_transfer(network, interpolate(tables.frequency, tables.zin, f))
    transfer = transfer * interpolate(tables.frequency, tables.ctle, f)
    _, volts = channel_model.transfer_pulse(transfer, f, UI, step, span, EDGE, channel_model.line_delay())
    return step, SWING * volts


def cursors(pulse, instant):
    """Pulse samples one UI apart through `instant`, and the index of the one at `instant`."""
    step, volts = pulse
    per_ui = UI / step
    first = instant / step - per_ui * np.floor(instant / UI)
    positions = np.arange(first, len(volts) - 1, per_ui)
    main = int(round((instant / step - first) / per_ui))
    return np.interp(positions, np.arange(len(volts)), volts), main


def best_instant(pulse):
    """Instant after launch with the widest worst-case eye, p0 - sum |p_k|."""
    step, volts = pulse
    per_ui = int(round(UI / step))
    rows = len(volts) // per_ui
    folded = np.abs(volts[:rows * per_ui]).reshape(rows, per_ui).sum(axis=0)
    eye = 2 * volts[:rows * per_ui] - np.tile(folded, rows)
    return float(np.argmax(eye) * step)
