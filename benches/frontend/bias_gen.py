"""bias_gen operating point at a corner and its start-up from a supply ramp."""
import re
import sys

import numpy as np

from ctle_ac import vmid_network
from ctle_tran import UI, pwl
from frontend_common import FOLDER, cells, channel_netlist, corner_header, front_end, spice, supply
from riceye import measure

PRINTED = ["nbias", "nref", "iref", "xbias.ngate", "xbias.pgate", "xbias.kick"]
START = 200e-12
CHANNEL_DELAY = 1.3e-9
STRING_BOTTOM = 0.57


def deck(corner):
    return f"""bias_gen operating point and start-up
{corner_header(corner)}
{spice.leaf_netlist(["bias_gen", "idac"])}
Vdd vdd 0 dc {{vdd}} pwl(0 0 2n {{vdd}})
Vss vss 0 0
Iref vdd iref dc 20u pwl(0 0 2n 20u)
Vnb nbias nbias_pin 0
Xbias iref nbias_pin nref unused vdd vss bias_gen
* a CTLE tail on the nbias line, 100 fins at 0.2 V
Ntail tdrain nbias 0 0 nmos_rvt l=20n nfin=4 m=25
Vtail tdrain 0 0.2
Cl_nbias nbias 0 {{200f*cscale}}
* the current DAC's gate load on nref, at code 25 with its output near the string's bottom end
Vcode i0 0 {{vdd}}
Vhold held 0 {STRING_BOTTOM}
Vout held iout 0
Xidac 0 vdd vdd 0 0 i0 nref iout vdd 0 idac
.control
set filetype=binary
op
print {" ".join(f"v({n})" for n in PRINTED)} v(vdd) i(vdd) i(vnb) i(vtail) i(vout)
tran 5p 40n
write bias_{corner}.raw v(nbias) v(nref) v(xbias.kick) v(vdd) i(vout)
.endc
"""


def report(corner):
    log = spice.run(deck(corner), FOLDER / corner, f"bias_{corner}", stop_time=40e-9)
    values = {}
    for line in log.splitlines():
        if " = " in line and line.strip().startswith(("v(", "i(")):
            key, value = line.split("=")
            values[key.strip()] = float(value.split()[0])
    print(f"corner {corner}")
    for name in PRINTED:
        print(f"  v({name:12s}) {values[f'v({name})']:.4f} V")
    supply = -values["i(vdd)"]
    tail = -values["i(vtail)"]
    print(f"  bias_gen supply current {supply * 1e6:.1f} uA (IREF included), {supply * 1e3 * values['v(vdd)']:.3f} mW")
    print(f"  tail of 100 fins at Vds 0.2 V carries {tail * 1e6:.1f} uA, {tail * 1e4:.2f} uA per fin")
    data = spice.read_raw(FOLDER / corner / f"bias_{corner}.raw")
    t = data["time"]
    for name, tolerance in (("v(nbias)", 0.01), ("v(nref)", 0.001)):
        trace = data[name]
        outside = np.nonzero(np.abs(trace - values[name]) > tolerance)[0]
        settled = t[outside[-1]] if len(outside) else 0.0
        print(f"  start-up: {name} {trace[-1]:.4f} V at 40 ns (op {values[name]:.4f} V), "
              f"within {tolerance * 1e3:.0f} mV after {settled * 1e9:.2f} ns")
    current = data["i(vout)"]
    print(f"  current DAC at code 25: {current[-1] * 1e6:.2f} uA at 40 ns, op {values['i(vout)'] * 1e6:.2f} uA")
    return values


def ripple_deck(corner, bits, stop):
    path, channel = channel_netlist()
    return f"""vmid ripple under PRBS7 through {path.name}
{corner_header(corner)}
{cells()}
{channel}
{supply()}
{front_end()}
{vmid_network()}
Vtxp srcp 0 pwl({pwl(bits, 1)})
Vtxn srcn 0 pwl({pwl(bits, -1)})
Rsp srcp txp 50
Rsn srcn txn 50
Xch txp txn inp inn vss channel
.option method=gear
.control
set filetype=binary
tran 0.5p {stop:.6e} 0 1p
write ripple_{corner}.raw v(ctlep) v(ctlen) v(vmid)
.endc
"""


def ripple(corner, periods=2):
    """vmid against the CTLE output common mode with PRBS7 through the channel.

    The run is far shorter than the 25 ns of the vmid network, so vmid still drifts towards the
    data's mean common mode. The ripple is therefore also given in steady state, from the last
    PRBS7 period of the CTLE output common mode filtered by the network's own response.
    """
    bits = list(measure.prbs7(127 * periods))
    stop = START + CHANNEL_DELAY + len(bits) * UI
    spice.run(ripple_deck(corner, bits, stop), FOLDER / corner, f"ripple_{corner}", stop_time=stop)
    data = spice.read_raw(FOLDER / corner / f"ripple_{corner}.raw")
    t = data["time"]
    common = (data["v(ctlep)"] + data["v(ctlen)"]) / 2
    period = 127 * UI
    grid = stop - period + np.arange(4096) * period / 4096
    window = np.interp(grid, t, common)
    vmid = np.interp(grid, t, data["v(vmid)"])
    trend = np.polyval(np.polyfit(grid, vmid, 1), grid)

    resistance, capacitance = network_values(corner)
    frequency = np.fft.rfftfreq(len(grid), period / len(grid))
    response = 1 / (1 + 2j * np.pi * frequency * resistance / 2 * capacitance)
    filtered = np.fft.irfft(np.fft.rfft(window) * response, len(grid))
    tag = f"bias_gen.{corner}.prbs7"
    print(f"{tag}.ctle_cm_mean_v = {np.mean(window):.4f}")
    print(f"{tag}.ctle_cm_static_v = {common[0]:.4f}")
    print(f"{tag}.ctle_cm_ripple_pp_mv = {np.ptp(window) * 1e3:.2f}")
    print(f"{tag}.vmid_ripple_pp_mv = {np.ptp(vmid - trend) * 1e3:.3f}")
    print(f"{tag}.vmid_drift_mv_per_ns = {(trend[-1] - trend[0]) / period * 1e-9 * 1e3:.3f}")
    print(f"{tag}.vmid_ripple_steady_pp_mv = {np.ptp(filtered) * 1e3:.3f}")


def network_values(corner):
    """The resistance of one vmid resistor and the capacitor at the corner, in ohm and farad."""
    params = spice.corners()[corner]["params"]
    values = {}
    for line in vmid_network().splitlines():
        words = line.split()
        values[words[0]] = spice_value(words[3])
    if values["Rsense_p"] != values["Rsense_n"]:
        raise ValueError("the vmid resistors differ")
    return values["Rsense_p"] * float(params["rscale"]), values["Csense"] * float(params["cscale"])


def spice_value(text):
    """A {value*scale} field of the vmid network, without the scale."""
    found = re.fullmatch(r"\{([\d.]+)([kpf]?)\*\w+\}", text)
    if not found:
        raise ValueError(f"cannot read the vmid network value {text}")
    return float(found.group(1)) * {"": 1, "k": 1e3, "p": 1e-12, "f": 1e-15}[found.group(2)]


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if not word.startswith("--")]
    for corner in arguments or ["typical"]:
        report(corner)
        if "--ripple" in sys.argv:
            ripple(corner)
