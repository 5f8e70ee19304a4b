"""Channel model: chip-on-film tail and glass routing as a coupled RLGC ladder, and its ngspice export."""

import functools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

from riceye import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"
LOSS_PLOT = ROOT / "doc" / "channel_loss.png"

REFERENCE = 50.0
PAD_CAPACITANCE = 150e-15
NYQUIST = 6e9
TARGET_LOSS = 16.0
SKIN_FREQUENCY = 1e9
TANGENT_FREQUENCY = 6e9
DEBYE_CORNERS = (1e3, 1e12)
FREQUENCY = skrf.Frequency(0, 50, 5001, unit="GHz")
UI = 1 / 12e9
EDGE = 25e-12


@dataclass(frozen=True)
class Line:
    """Per-metre values of one symmetric coupled pair."""

    name: str
    odd_inductance: float
    even_inductance: float
    odd_impedance: float
    even_impedance: float
    dc_resistance: float
    skin_resistance: float
    loss_tangent: float
    sections: int

    @property
    def inductance(self):
        return _pair_matrix(self.odd_inductance, self.even_inductance)

    @property
    def capacitance(self):
        return _pair_matrix(self.odd_inductance / self.odd_impedance**2,
                            self.even_inductance / self.even_impedance**2)

    def odd_delay(self):
        return self.odd_inductance / self.odd_impedance


def _pair_matrix(odd, even):
    return np.array([[(even + odd) / 2, (even - odd) / 2], [(even - odd) / 2, (even + odd) / 2]])


# LINE SECTIONS
# Copper 25 um x 8 um on 38 um polyimide, one sided ground.
FILM = Line("chip-on-film tail", odd_inductance=280e-9, even_inductance=330e-9, odd_impedance=50.0,
            even_impedance=58.0, dc_resistance=85.0, skin_resistance=250.0, loss_tangent=0.008, sections=400)
FILM_LENGTH = 40e-3

# Thin-film copper 40 um x 2.5 um on alkali-free glass over the common electrode.
GLASS = Line("glass routing", odd_inductance=342e-9, even_inductance=400e-9, odd_impedance=50.0,
             even_impedance=58.0, dc_resistance=200.0, skin_resistance=300.0, loss_tangent=0.008, sections=2000)


# FREQUENCY-DEPENDENT TERMS
def dielectric(frequency, loss_tangent):
    """Relative permittivity of a wideband Debye dielectric, 1 at TANGENT_FREQUENCY.

    The wideband Debye form keeps the loss tangent nearly flat, so G rises in proportion to f, and it
    stays causal, which a constant G/f does not.
    """
    low, high = DEBYE_CORNERS

    def shape(f):
        return np.log((high + 1j * f) / (low + 1j * f))

    at_tangent = shape(TANGENT_FREQUENCY)
    strength = -loss_tangent / np.imag(at_tangent)
    infinite = 1 - strength * np.real(at_tangent)
    return infinite + strength * shape(np.asarray(frequency, dtype=float))


def series_impedance(line, frequency):
    """Per-metre series impedance; the skin term carries its internal inductance as (1+j) sqrt(f)."""
    f = np.asarray(frequency, dtype=float)[:, None, None]
    skin = (1 + 1j) * np.sqrt(f / SKIN_FREQUENCY) * line.skin_resistance * np.eye(2)
    return line.dc_resistance * np.eye(2) + skin + 2j * np.pi * f * line.inductance


def shunt_admittance(line, frequency):
    f = np.asarray(frequency, dtype=float)
    permittivity = dielectric(f, line.loss_tangent)[:, None, None]
    return 2j * np.pi * f[:, None, None] * line.capacitance * permittivity


# CHAIN MATRICES
def ladder_chain(line, length, frequency):
    """Chain matrix of `sections` symmetric T sections of the coupled line."""
    step = length / line.sections
    half = series_impedance(line, frequency) * step / 2
    shunt = shunt_admittance(line, frequency) * step
    identity = np.eye(2)
    chain = np.empty((len(frequency), 4, 4), dtype=complex)
    chain[:, :2, :2] = identity + half @ shunt
    chain[:, :2, 2:] = 2 * half + half @ shunt @ half
    chain[:, 2:, :2] = shunt
    chain[:, 2:, 2:] = identity + shunt @ half
    return np.linalg.matrix_power(chain, line.sections)


def pad_chain(frequency, capacitance=PAD_CAPACITANCE):
    chain = np.tile(np.eye(4, dtype=complex), (len(frequency), 1, 1))
    chain[:, 2:, :2] = 2j * np.pi * np.asarray(frequency)[:, None, None] * capacitance * np.eye(2)
    return chain


def chain_to_network(chain, frequency, name):
    """4-port Network (ports tx_p, tx_n, rx_p, rx_n) of a 2+2 chain matrix, through its Y matrix."""
    a, b, c, d = chain[:, :2, :2], chain[:, :2, 2:], chain[:, 2:, :2], chain[:, 2:, 2:]
    if np.any(np.abs(np.linalg.det(b)) == 0):
        # A bare shunt section has no series impedance; go straight to S.
        s = _shunt_s(chain)
    else:
        b_inverse = np.linalg.inv(b)
        y = np.empty_like(chain)
        y[:, :2, :2] = d @ b_inverse
        y[:, :2, 2:] = c - d @ b_inverse @ a
        y[:, 2:, :2] = -b_inverse
        y[:, 2:, 2:] = b_inverse @ a
        identity = np.eye(4)
        s = (identity - REFERENCE * y) @ np.linalg.inv(identity + REFERENCE * y)
    return skrf.Network(frequency=frequency, s=s, z0=REFERENCE, name=name)


def _shunt_s(chain):
    admittance = chain[:, 2:, :2] * REFERENCE
    identity = np.eye(2)
    inverse = np.linalg.inv(2 * identity + admittance)
    s = np.empty_like(chain)
    s[:, :2, :2] = -admittance @ inverse
    s[:, 2:, 2:] = -admittance @ inverse
    s[:, :2, 2:] = 2 * inverse
    s[:, 2:, :2] = 2 * inverse
    return s


# NETWORKS
def line_network(glass_length=None, frequency=FREQUENCY):
    glass_length = solved_glass_length() if glass_length is None else glass_length
    f = frequency.f
    film = chain_to_network(ladder_chain(FILM, FILM_LENGTH, f), frequency, "film")
    glass = chain_to_network(ladder_chain(GLASS, glass_length, f), frequency, "glass")
    return film ** glass


def pad_network(frequency=FREQUENCY, capacitance=PAD_CAPACITANCE):
    return chain_to_network(pad_chain(frequency.f, capacitance), frequency, "pad")


def export_network(glass_length=None, frequency=FREQUENCY):
    """TX pad and line: what channel.sp holds, the RX pad being part of the receiver's termination."""
    network = pad_network(frequency) ** line_network(glass_length, frequency)
    network.name = "export"
    return network


def channel_network(glass_length=None, frequency=FREQUENCY, rx_pad=PAD_CAPACITANCE):
    """Whole channel, pad to pad, ports tx_p, tx_n, rx_p, rx_n at 50 ohm.

    `rx_pad` lets a corner follow the RX pad of rx_term, which scales with cscale; the glass length stays
    the one solved at 150 fF.
    """
    network = export_network(glass_length, frequency) ** pad_network(frequency, rx_pad)
    network.name = "channel"
    return network


def sdd21(network):
    s = network.s
    return 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])


def loss_db(network, frequency):
    response = sdd21(network)
    return -20 * np.log10(np.abs(np.interp(frequency, network.f, np.abs(response))))


@functools.cache
def solved_glass_length():
    """Glass length that puts SDD21 of the pad-to-pad channel at TARGET_LOSS dB at NYQUIST."""
    grid = skrf.Frequency(NYQUIST, NYQUIST, 1, unit="Hz")

    def excess(length):
        return loss_db(channel_network(length, grid), NYQUIST) - TARGET_LOSS

    return brentq(excess, 20e-3, 400e-3, xtol=1e-9)


@functools.cache
def line_delay():
    """Odd-mode delay of the line at the upper Debye corner, which is the earliest arrival."""
    total = 0.0
    for line, length in ((FILM, FILM_LENGTH), (GLASS, solved_glass_length())):
        permittivity = np.real(dielectric([DEBYE_CORNERS[1]], line.loss_tangent))[0]
        total += length * line.odd_delay() * np.sqrt(permittivity)
    return total


def group_delay(network, frequency):
    response = sdd21(network)
    phase = np.unwrap(np.angle(response))
    delay = -np.gradient(phase, 2 * np.pi * network.f)
    return float(np.interp(frequency, network.f, delay))


# TIME DOMAIN
def pulse_spectrum(frequency, ui, edge):
    """Trapezoid of 50% width ui with linear edges, rising from t = 0."""
    f = np.asarray(frequency, dtype=float)
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * (ui + edge))


def transfer_pulse(transfer, frequency, ui, step, span, edge, delay):
    """Response of a sampled transfer function to one pulse.

    The transfer is interpolated onto the FFT grid with `delay` taken out, so that its phase is smooth,
    and is taken as zero above the last sample.
    """
    count = int(np.ceil(1 / (step * (frequency[1] - frequency[0]))))
    count += count % 2
    grid = np.arange(count // 2 + 1) / (count * step)
    smooth = transfer * np.exp(2j * np.pi * frequency * delay)
    inside = grid <= frequency[-1]
    values = np.zeros(len(grid), dtype=complex)
    values[inside] = (np.interp(grid[inside], frequency, smooth.real)
                      + 1j * np.interp(grid[inside], frequency, smooth.imag))
    values *= np.exp(-2j * np.pi * grid * delay) * pulse_spectrum(grid, ui, edge)
    wave = np.fft.irfft(values, count) / step
    points = int(round(span / step))
    return np.arange(points) * step, wave[:points]


def pulse_response(ui=UI, step=1e-12, span=4e-9, amplitude=1.0, edge=EDGE, network=None):
    """Differential voltage at the RX pins for one pulse of `amplitude` as measured on a matched 100 ohm load.

    Both ends are 50 ohm per pin, the RX pad included; the pulse starts rising at t = 0 with linear edges.
    """
    network = channel_network() if network is None else network
    time, wave = transfer_pulse(sdd21(network), network.f, ui, step, span, edge, line_delay())
    return time, amplitude * wave


# VECTOR FIT OF THE LINE
ACROSS = np.array([[side != other for other in (0, 0, 1, 1)] for side in (0, 0, 1, 1)])
FIT_ORDERS = {"reflection": (2, 10), "transmission": (2, 8)}


def fit_frequency():
    """Fit samples: log spaced below 1 GHz, where the line turns from RC to LC, then linear to 50 GHz."""
    low = np.geomspace(1e5, 1e9, 300)
    high = np.linspace(1e9, 50e9, 491)
    return skrf.Frequency.from_f(np.unique(np.concatenate([[0.0], low, high])), unit="Hz")


@dataclass
class LineFit:
    """Rational fit of the line: reflections as they are, transmissions with `delay` taken out."""

    delay: float
    reflection: VectorFitting
    transmission: VectorFitting
    scale: float = 1.0

    def response(self, frequency):
        f = np.asarray(frequency, dtype=float)
        s = np.zeros((len(f), 4, 4), dtype=complex)
        for i in range(4):
            for j in range(4):
                if ACROSS[i, j]:
                    s[:, i, j] = (self.transmission.get_model_response(i, j, f)
                                  * np.exp(-2j * np.pi * f * self.delay))
                else:
                    s[:, i, j] = self.reflection.get_model_response(i, j, f)
        return self.scale * s

    def network(self, frequency=FREQUENCY):
        return skrf.Network(frequency=frequency, s=self.response(frequency.f), z0=REFERENCE, name="fit")

    def order(self):
        return {name: VectorFitting.get_model_order(fit.poles)
                for name, fit in (("reflection", self.reflection), ("transmission", self.transmission))}

    def largest_singular_value(self):
        """Largest singular value of the fitted S over a dense grid to 1 THz and at infinite frequency."""
        grid = np.unique(np.concatenate([np.linspace(0, 2e9, 4001), np.linspace(2e9, 1e12, 20000)]))
        values = np.linalg.svd(self.response(grid), compute_uv=False).max()
        constants = np.where(ACROSS, 0, self.reflection.constant_coeff.reshape(4, 4))
        limit = self.scale * np.linalg.svd(constants, compute_uv=False).max()
        return max(values, limit)

    def stable(self):
        return bool(np.all(self.reflection.poles.real < 0) and np.all(self.transmission.poles.real < 0))


def _vector_fit(network, orders, constant):
    fit = VectorFitting(network)
    real, complex_pairs = orders
    fit.vector_fit(n_poles_real=real, n_poles_cmplx=complex_pairs, init_pole_spacing="log",
                   fit_constant=constant, fit_proportional=False, enforce_dc=False)
    return fit


@functools.cache
def line_fit():
    """Fit the line, correct the reflection constants to the exact DC point, then scale to passivity."""
    frequency = fit_frequency()
    line = line_network(frequency=frequency)
    f = line.f
    delay = line_delay()
    reflection = np.where(ACROSS[None], 0, line.s)
    transmission = np.where(ACROSS[None], line.s * np.exp(2j * np.pi * f[:, None, None] * delay), 0)
    fitted = LineFit(
        delay,
        _vector_fit(skrf.Network(frequency=frequency, s=reflection, z0=REFERENCE), FIT_ORDERS["reflection"], True),
        _vector_fit(skrf.Network(frequency=frequency, s=transmission, z0=REFERENCE), FIT_ORDERS["transmission"],
                    False),
    )

    # At DC the line is a bare series resistance and one singular value of S is exactly 1, so the few mV/V
    # that the least-squares fit leaves there break passivity; move the reflection constants onto the DC point.
    error = line.s[0] - fitted.response([0.0])[0]
    constants = fitted.reflection.constant_coeff.reshape(4, 4)
    constants += np.where(ACROSS, 0, error).real
    fitted.reflection.constant_coeff = constants.reshape(-1)

    largest = fitted.largest_singular_value()
    if largest > 1:
        fitted.scale = (1 - 1e-5) / largest
    return fitted


def fit_errors(fitted=None):
    fitted = line_fit() if fitted is None else fitted
    line = line_network()
    error = np.abs(fitted.response(line.f) - line.s)
    full = channel_network()
    through = pad_network() ** fitted.network() ** pad_network()
    differential = np.abs(sdd21(through) - sdd21(full))
    return {
        "reflection_rms": float(np.sqrt(np.mean(error[:, ~ACROSS] ** 2))),
        "reflection_max": float(error[:, ~ACROSS].max()),
        "transmission_rms": float(np.sqrt(np.mean(error[:, ACROSS] ** 2))),
        "transmission_max": float(error[:, ACROSS].max()),
        "sdd21_max": float(differential.max()),
        "sdd21_rms": float(np.sqrt(np.mean(differential ** 2))),
    }


# NGSPICE EXPORT
STATE_CAPACITANCE = 1e-12
PINS = ("txp", "txn", "rxp", "rxn")
CONDUCTORS = ("p", "n")


def _number(value):
    return f"{value:.9g}"


def _state_lines(fitted, kind, port, control):
    """State networks of one input, x' = |p| x so that every state swings like its input; returns (lines, terms)."""
    fit = getattr(fitted, kind)
    lines, terms = [], []
    for index, pole in enumerate(fit.poles):
        size = abs(pole)
        base = f"{kind[0]}{index + 1}_{port}"
        if pole.imag == 0:
            node = f"x{base}"
            lines += [f"C{base} {node} vss {_number(STATE_CAPACITANCE)}",
                      f"R{base} {node} vss {_number(1 / (-pole.real * STATE_CAPACITANCE))}",
                      f"G{base} vss {node} {control} {_number(size * STATE_CAPACITANCE)}"]
            terms.append((index, [(node, 1 / size)]))
        else:
            real, imaginary = f"x{base}r", f"x{base}i"
            coupling = _number(pole.imag * STATE_CAPACITANCE)
            lines += [f"C{base}r {real} vss {_number(STATE_CAPACITANCE)}",
                      f"R{base}r {real} vss {_number(1 / (-pole.real * STATE_CAPACITANCE))}",
                      f"G{base}r vss {real} {control} {_number(2 * size * STATE_CAPACITANCE)}",
                      f"G{base}ri vss {real} {imaginary} vss {coupling}",
                      f"C{base}i {imaginary} vss {_number(STATE_CAPACITANCE)}",
                      f"R{base}i {imaginary} vss {_number(1 / (-pole.real * STATE_CAPACITANCE))}",
                      f"G{base}ir {imaginary} vss {real} vss {coupling}"]
            terms.append((index, [(real, 1 / size), (imaginary, 1j / size)]))
    return lines, terms


def netlist_text(fitted=None):
    """Subcircuit `channel txp txn rxp rxn vss`: TX pad, fitted line and one T line per conductor."""
    fitted = line_fit() if fitted is None else fitted
    errors = fit_errors(fitted)
    order = fitted.order()
    out = [
        "* Channel: chip-on-film tail and glass routing, TX pad and line, for ngspice",
        "* Generated by `python -m riceye.channel`; do not edit by hand.",
        f"* Line {FILM_LENGTH * 1e3:.1f} mm film and {solved_glass_length() * 1e3:.2f} mm glass, "
        f"SDD21 pad to pad {loss_db(channel_network(), NYQUIST):.2f} dB at 6 GHz with the RX pad of rx_term.",
        f"* Vector fit orders {order['reflection']} (reflection) and {order['transmission']} (transmission), "
        f"delay {fitted.delay * 1e12:.2f} ps in T lines, SDD21 fit error {errors['sdd21_max']:.1e} at most.",
        f"* Largest singular value of the fitted S {fitted.largest_singular_value():.6f}, scale {fitted.scale:.6f}.",
        ".subckt channel txp txn rxp rxn vss",
        "",
        "* TX PAD AND ESD",
        f"Cpad_txp txp vss {_number(PAD_CAPACITANCE)}",
        f"Cpad_txn txn vss {_number(PAD_CAPACITANCE)}",
    ]

    # Incident wave u = (V + 50 I) / 2 on a 1 kohm node; the reflected wave enters as a Norton current.
    out += ["", "* PORTS"]
    for pin in PINS:
        out += [f"Vi_{pin} {pin} s_{pin} 0",
                f"R_{pin} s_{pin} vss {_number(REFERENCE)}",
                f"Ru_{pin} u_{pin} vss 1k",
                f"Gu_{pin} vss u_{pin} {pin} vss {_number(0.5e-3)}",
                f"Fu_{pin} vss u_{pin} Vi_{pin} {_number(REFERENCE / 2 * 1e-3)}"]

    # Each T line is matched at both ends, so an end node holds its own launched wave plus the far wave
    # delayed by TD; the delayed wave is taken as the node less the local incident wave.
    out += ["", "* DELAY LINES"]
    for conductor in CONDUCTORS:
        near, far = f"tx{conductor}", f"rx{conductor}"
        out += [f"T_{conductor} d_{near} vss d_{far} vss Z0={_number(REFERENCE)} TD={_number(fitted.delay)} rel=10"]
        for pin in (near, far):
            out += [f"Rd_{pin} d_{pin} vss {_number(REFERENCE)}",
                    f"Gd_{pin} vss d_{pin} u_{pin} vss {_number(2 / REFERENCE)}"]
    delayed = {"txp": "d_rxp u_rxp", "txn": "d_rxn u_rxn", "rxp": "d_txp u_txp", "rxn": "d_txn u_txn"}

    for kind in ("reflection", "transmission"):
        fit = getattr(fitted, kind)
        out += ["", f"* {kind.upper()} STATES"]
        terms = {}
        for j, pin in enumerate(PINS):
            control = f"u_{pin} vss" if kind == "reflection" else delayed[pin]
            lines, terms[j] = _state_lines(fitted, kind, pin, control)
            out += lines
        out += ["", f"* {kind.upper()} OUTPUTS"]
        for i, pin in enumerate(PINS):
            for j, source in enumerate(PINS):
                if ACROSS[i, j] != (kind == "transmission"):
                    continue
                response = i * 4 + j
                constant = fitted.scale * fit.constant_coeff[response]
                if constant != 0:
                    out.append(f"G{kind[0]}d_{pin}_{source} vss s_{pin} u_{source} vss "
                               f"{_number(2 * constant / REFERENCE)}")
                for index, nodes in terms[j]:
                    residue = fitted.scale * fit.residues[response, index]
                    for node, weight in nodes:
                        # a conjugate pair gives Re(r) x_re + Im(r) x_im
                        gain = (residue.real * weight.real if weight.imag == 0
                                else residue.imag * weight.imag)
                        out.append(f"G{kind[0]}_{pin}_{node[1:]} vss s_{pin} {node} vss "
                                   f"{_number(2 * gain / REFERENCE)}")
    out += ["", ".ends channel", ""]
    return "\n".join(out)


def write_netlist(path=NETLIST, fitted=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(fitted))
    return path


# NGSPICE PULSE RESPONSE
class ChannelError(RuntimeError):
    pass


SUBCIRCUIT = re.compile(r"^\.subckt\s+channel\s+txp\s+txn\s+rxp\s+rxn\s+vss\s*$", re.M | re.I)


def spice_pin_response(folder, drive, netlist=NETLIST, ui=UI, step=1e-12, span=4e-9, edge=EDGE, name="channel_pins"):
    """Pin voltages for one pulse from 50 ohm sources whose open-circuit amplitudes are 2 * drive[pin].

    The RX pins carry the RX pad and 50 ohm. Returns the time on a uniform grid of `step`, the voltages of
    txp, txn, rxp and rxn, and ngspice's analysis time.
    """
    if len(drive) != 4:
        raise ValueError("drive needs one amplitude per pin: txp, txn, rxp, rxn")
    text = Path(netlist).read_text()
    if not SUBCIRCUIT.search(text) or not re.search(r"^\.ends\b", text, re.M | re.I):
        raise ChannelError(f"{netlist} holds no complete .subckt channel txp txn rxp rxn vss")
    deck = ["channel pulse response", f".include {Path(netlist).resolve()}"]
    for pin, amplitude in zip(PINS, drive):
        if amplitude == 0:
            deck.append(f"Rterm_{pin} {pin} 0 {REFERENCE:g}")
            continue
        level = f"{2 * amplitude:.6g}"
        deck += [f"Vsrc_{pin} src_{pin} 0 PWL(0 0 {edge:.6g} {level} {ui:.6g} {level} {ui + edge:.6g} 0)",
                 f"Rsrc_{pin} src_{pin} {pin} {REFERENCE:g}"]
    deck += [
        "Xchannel txp txn rxp rxn 0 channel",
        f"Cpad_rxp rxp 0 {PAD_CAPACITANCE:.6g}",
        f"Cpad_rxn rxn 0 {PAD_CAPACITANCE:.6g}",
        f".tran {step:.6g} {span:.6g} 0 {step:.6g}",
        ".control",
        "set filetype=binary",
        "run",
        "rusage everything",
        f"write {name}.raw v(txp) v(txn) v(rxp) v(rxn)",
        ".endc",
        ".end",
    ]
    log = spice.run("\n".join(deck), folder, name, minutes=5, stop_time=span)
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    time = np.arange(int(round(span / step))) * step
    voltages = np.array([np.interp(time, data["time"], data[f"v({pin})"]) for pin in PINS])
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return time, voltages, float(found.group(1)) if found else float("nan")


def spice_pulse_response(folder, netlist=NETLIST, ui=UI, step=1e-12, span=4e-9, amplitude=1.0, edge=EDGE):
    """The pulse of pulse_response sent through the netlist by ngspice; returns time, RX differential, run time."""
    drive = (amplitude / 2, -amplitude / 2, 0.0, 0.0)
    time, voltages, seconds = spice_pin_response(folder, drive, netlist, ui, step, span, edge, name="channel_pulse")
    return time, voltages[2] - voltages[3], seconds


def pin_pulse_response(drive, ui=UI, step=1e-12, span=4e-9, edge=EDGE, network=None):
    """Model counterpart of spice_pin_response: V_k = sum over j of drive_j (delta_kj + S_kj) times the pulse."""
    network = channel_network() if network is None else network
    voltages = []
    for k in range(4):
        transfer = sum(amplitude * (network.s[:, k, j] + (k == j)) for j, amplitude in enumerate(drive))
        delay = line_delay() if any(ACROSS[k, j] and amplitude for j, amplitude in enumerate(drive)) else 0.0
        voltages.append(transfer_pulse(transfer, network.f, ui, step, span, edge, delay)[1])
    return np.arange(int(round(span / step))) * step, np.array(voltages)


def compare_pulses(reference, simulated, step):
    """Peak ratio, peak time shift and the worst and rms residual as fractions of the reference peak."""
    peak = np.argmax(reference)
    height = reference[peak]
    residual = simulated - reference
    return {
        "peak_ratio": float(simulated.max() / height),
        "peak_shift": float((np.argmax(simulated) - peak) * step),
        "residual_max": float(np.abs(residual).max() / height),
        "residual_rms": float(np.sqrt(np.mean(residual ** 2)) / height),
    }


# FIGURES
def plot_loss(path=LOSS_PLOT, fitted=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fitted = line_fit() if fitted is None else fitted
    network = channel_network()
    through = pad_network() ** fitted.network() ** pad_network()
    shown = network.f <= 24e9
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(network.f[shown] / 1e9, 20 * np.log10(np.abs(sdd21(network)[shown])), color="black",
              label="RLGC ladder, pad to pad")
    axes.plot(network.f[shown] / 1e9, 20 * np.log10(np.abs(sdd21(through)[shown])), color="tab:red",
              linestyle="--", label="vector fit of channel.sp with RX pad")
    loss = loss_db(network, NYQUIST)
    axes.plot([NYQUIST / 1e9], [-loss], "o", color="tab:blue")
    axes.annotate(f"{loss:.1f} dB at 6 GHz", (NYQUIST / 1e9, -loss), xytext=(8, 12), textcoords="offset points")
    axes.set_xlim(0, 24)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Channel differential insertion loss (model)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def figures(fitted=None):
    fitted = line_fit() if fitted is None else fitted
    network = channel_network()
    return {
        "film_length_mm": FILM_LENGTH * 1e3,
        "glass_length_mm": solved_glass_length() * 1e3,
        "loss_dc_db": loss_db(network, 0.0),
        "loss_3ghz_db": loss_db(network, 3e9),
        "loss_6ghz_db": loss_db(network, NYQUIST),
        "loss_12ghz_db": loss_db(network, 12e9),
        "group_delay_6ghz_ps": group_delay(network, NYQUIST) * 1e12,
        "t_line_delay_ps": fitted.delay * 1e12,
        "order_reflection": fitted.order()["reflection"],
        "order_transmission": fitted.order()["transmission"],
        "largest_singular_value": fitted.largest_singular_value(),
        "passivity_scale": fitted.scale,
        "stable": fitted.stable(),
        **fit_errors(fitted),
    }


def main():
    fitted = line_fit()
    for name, value in figures(fitted).items():
        print(f"{name:24s} {value:.6g}" if isinstance(value, float) else f"{name:24s} {value}")
    print(f"wrote {write_netlist(fitted=fitted).relative_to(ROOT)}")
    print(f"wrote {plot_loss(fitted=fitted).relative_to(ROOT)}")


if __name__ == "__main__":
    main()
