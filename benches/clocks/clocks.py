"""Shared pieces of the clock benches: bias, bench clocks, code drive and crossing measurement."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from riceye import spice  # noqa: E402

BUILD = ROOT / "build" / "pi"
PERIOD = 1 / 6e9
STEP = PERIOD / 64
EDGE = 25e-12
QUADRATURE = PERIOD / 4


def gray(code):
    return code ^ (code >> 1)


def nbias_voltage(corner):
    """Gate voltage of a diode-connected nmos_rvt nfin=4 carrying 40 uA at the corner."""
    deck = f"""nbias replica
{spice.header(corner)}
Vsupply vdd 0 {{vdd}}
Ifeed vdd nb 40u
Ndiode nb nb 0 0 nmos_rvt l=20n nfin=4
.control
op
print v(nb)
.endc
"""
    log = spice.run(deck, BUILD / corner, "nbias", 2)
    for line in log.splitlines():
        if line.strip().startswith("v(nb)"):
            return float(line.split("=")[1])
    raise spice.SimulationError("nbias operating point printed no v(nb)")


def supplies(corner):
    """Supply, nbias through 1 kohm, and the four bench clocks through 50 ohm."""
    low, high = 0.35, 0.65
    width = PERIOD / 2 - EDGE
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vnbias nbias_src 0 {nbias_voltage(corner):.5f}",
        "Rnbias nbias_src nbias 1k",
    ]
    for name, delay, start in (("ckip", 0, low), ("ckin", 0, high),
                               ("ckqp", QUADRATURE, low), ("ckqn", QUADRATURE, high)):
        other = high if start == low else low
        lines.append(f"V{name} {name}_src 0 PULSE({start} {other} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{width:.6e} {PERIOD:.6e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


def code_sources(prefix, code, vdd_value=None):
    """Static CMOS levels for the Gray bits of a binary code, bit 5 first."""
    word = gray(code % 64)
    level = "{vdd}" if vdd_value is None else f"{vdd_value}"
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {level if (word >> bit) & 1 else 0}"
                     for bit in range(5, -1, -1)) + "\n"


def crossings(time, difference, rising=True):
    """Times where the difference crosses zero in the chosen direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 2 or time.size != difference.size:
        raise ValueError("crossings needs two equal vectors of at least two points")
    sign = difference > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if rising:
        index = index[~sign[index]]
    else:
        index = index[sign[index]]
    t0, t1 = time[index], time[index + 1]
    d0, d1 = difference[index], difference[index + 1]
    return t0 - d0 * (t1 - t0) / (d1 - d0)


def phase_after(reference, signal):
    """Mean delay of each signal crossing after the latest reference crossing, in seconds, modulo one period."""
    reference = np.asarray(reference)
    signal = np.asarray(signal)
    if reference.size == 0 or signal.size == 0:
        raise ValueError("phase_after needs crossings on both vectors")
    delays = []
    for t in signal:
        before = reference[reference <= t]
        if before.size:
            delays.append((t - before[-1]) % PERIOD)
    if not delays:
        raise ValueError("no signal crossing follows a reference crossing")
    delays = np.asarray(delays)
    centre = np.angle(np.mean(np.exp(2j * np.pi * delays / PERIOD)))
    return (centre % (2 * np.pi)) / (2 * np.pi) * PERIOD


def code_pwl(prefix, schedule, edge=20e-12):
    """PWL CMOS sources for the Gray bits of a schedule of (time, binary code), bit 5 first."""
    lines = []
    for bit in range(5, -1, -1):
        points = []
        level = None
        for time, code in schedule:
            new = (gray(code % 64) >> bit) & 1
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points.append((time, level))
                points.append((time + edge, new))
            level = new
        text = " ".join(f"{t:.6e} {{{value}*vdd}}" for t, value in points)
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 PWL({text})")
    return "\n".join(lines) + "\n"


# LANE CLOCK PATH

SLICER_PIN = "{6f*cscale}"
DEMUX_PIN = "{1.5f*cscale}"
DIVIDER_PIN = "{1.5f*cscale}"
IREF = 20e-6


def lane_nbias(corner):
    """nbias of the lane's bias_gen at the corner, from its own operating point with the bench IREF."""
    deck = f"""lane nbias
{spice.header(corner)}
{spice.leaf_netlist(["bias_gen"])}
Vsupply vdd 0 {{vdd}}
Iref vdd iref {IREF}
Xbias iref nbias nref vmid vdd 0 bias_gen
.control
op
print v(nbias)
.endc
"""
    log = spice.run(deck, BUILD / corner, "lane_nbias", 2)
    for line in log.splitlines():
        if line.strip().startswith("v(nbias)"):
            return float(line.split("=")[1])
    raise spice.SimulationError("bias_gen operating point printed no v(nbias)")


def lane_sources(corner):
    """Supplies, nbias at the lane bias_gen value through 1 kohm, and the four bench clocks through 50 ohm."""
    low, high = 0.35, 0.65
    width = PERIOD / 2 - EDGE
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vsupply_i vdd_i 0 {vdd}",
        "Vsupply_q vdd_q 0 {vdd}",
        "Vsupply_m vdd_m 0 {vdd}",
        "Vss vss 0 0",
        f"Vnbias nbias_src 0 {lane_nbias(corner):.5f}",
        "Rnbias nbias_src nbias 1k",
    ]
    for name, delay, start in (("ckip", 0, low), ("ckin", 0, high),
                               ("ckqp", QUADRATURE, low), ("ckqn", QUADRATURE, high)):
        other = high if start == low else low
        lines.append(f"V{name} {name}_src 0 PULSE({start} {other} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{width:.6e} {PERIOD:.6e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


def lane_deck(title, corner, codes, stop, name, saved):
    """The lane's clock path: clk_rx, the I, Q and M cores, a cml2cmos on each and the slicer,
    demultiplexer and divider clock pins. codes holds the Gray sources of p, q and h."""
    return f"""{title}
{spice.header(corner)}
{spice.leaf_netlist(["clk_rx", "pi_core", "cml2cmos"])}
{lane_sources(corner)}
{codes}
Xclkrx ckip ckin ckqp ckqn ci_p ci_n cq_p cq_n nbias vdd vss clk_rx
Xpi_i ci_p ci_n cq_p cq_n p5 p4 p3 p2 p1 p0 pii_p pii_n nbias vdd_i vss pi_core
Xpi_q ci_p ci_n cq_p cq_n q5 q4 q3 q2 q1 q0 piq_p piq_n nbias vdd_q vss pi_core
Xpi_m pii_p pii_n piq_p piq_n h5 h4 h3 h2 h1 h0 pim_p pim_n nbias vdd_m vss pi_core
Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos
Xbuf_q piq_p piq_n clkq clkqb vdd vss cml2cmos
Xbuf_m pim_p pim_n clkm clkmb vdd vss cml2cmos

* CLOCK PINS
Csa_i clki vss {SLICER_PIN}
Csa_ib clkib vss {SLICER_PIN}
Csa_q clkq vss {SLICER_PIN}
Csa_qb clkqb vss {SLICER_PIN}
Csa_m clkm vss {SLICER_PIN}
Cdummy_m clkmb vss {SLICER_PIN}
Cdmx_i clki vss {DEMUX_PIN}
Cdmx_ib clkib vss {DEMUX_PIN}
Cdmx_q clkq vss {DEMUX_PIN}
Cdmx_qb clkqb vss {DEMUX_PIN}
Cdmx_m clkm vss {DEMUX_PIN}
Cdiv_i clki vss {DIVIDER_PIN}
Cdiv_ib clkib vss {DIVIDER_PIN}
Cdiv_q clkq vss {DIVIDER_PIN}
Cdiv_qb clkqb vss {DIVIDER_PIN}
Cdiv_m clkm vss {DIVIDER_PIN}

* WIRE LOADS
Cw_nbias nbias vss {{0.15f*cscale}}
Cw_ci_p ci_p vss {{0.15f*cscale}}
Cw_ci_n ci_n vss {{0.15f*cscale}}
Cw_cq_p cq_p vss {{0.15f*cscale}}
Cw_cq_n cq_n vss {{0.15f*cscale}}
Cw_pii_p pii_p vss {{0.15f*cscale}}
Cw_pii_n pii_n vss {{0.15f*cscale}}
Cw_piq_p piq_p vss {{0.15f*cscale}}
Cw_piq_n piq_n vss {{0.15f*cscale}}
Cw_pim_p pim_p vss {{0.15f*cscale}}
Cw_pim_n pim_n vss {{0.15f*cscale}}

* The operating point of three cores and their buffers does not converge, so the run starts from
* zero and the bench leaves START for the bias, the clocks and the cml2cmos self-bias to settle.
.options method=gear rshunt=1e10
.tran 1p {stop:.6e} 0 1p uic
.control
set filetype=binary
run
write {name}.raw {" ".join(saved)}
.endc
"""


def differential_peak(positive, negative):
    """Half the peak-to-peak of outp - outn: the differential amplitude a CML stage receives."""
    difference = np.asarray(positive) - np.asarray(negative)
    if difference.size < 2:
        raise ValueError("differential_peak needs a waveform")
    return 0.5 * float(np.ptp(difference))
