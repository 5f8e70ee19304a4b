"""AC response and operating point of the two CTLE stages behind rx_term."""
import sys

import numpy as np

from frontend_common import CTLE1, CTLE2, FOLDER, ROOT, at, cells, channel_netlist, corner_header, front_end, spice, supply

NYQUIST = 6e9
SENSE = ("Rsense_p", "Rsense_n", "Csense")


def vmid_network():
    """The lane's vmid resistors and capacitor on the CTLE outputs, from rx_lane."""
    found = {}
    for line in (ROOT / "cells" / "rx_lane.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in SENSE:
            found[words[0]] = " ".join(words)
    if sorted(found) != sorted(SENSE):
        raise spice.SimulationError(f"rx_lane holds no {', '.join(sorted(set(SENSE) - set(found)))}")
    return "\n".join(found[name] for name in SENSE) + "\n"


def deck(corner, common_mode=0.45, sense=True):
    return f"""ctle ac response
{corner_header(corner)}
{cells()}
{supply()}
{front_end()}
{vmid_network() if sense else "Rvmid vmid vss 1g"}
* bench transmitter, 50 ohm per pin
Vtxp txp 0 dc {common_mode} ac 0.5
Vtxn txn 0 dc {common_mode} ac -0.5
Rsp txp inp 50
Rsn txn inn 50
.control
set filetype=binary
op
print v(inp) v(inn) v(mid1p) v(mid1n) v(ctlep) v(ctlen) v(nbias) v(vmid) v(nref)
print v(x1.srcp) v(x1.srcn) v(x2.srcp) v(x2.srcn)
print i(vdd)
ac dec 40 1e7 4e10
write ctle_ac_{corner}.raw v(inp) v(inn) v(mid1p) v(mid1n) v(ctlep) v(ctlen) i(vtxp)
.endc
"""


def analyse(corner, log):
    values = {}
    for line in log.splitlines():
        if " = " in line and line.split("=")[0].strip().startswith(("v(", "i(")):
            name, value = line.split("=")
            values[name.strip()] = float(value.split()[0])
    data = spice.read_raw(FOLDER / corner / f"ctle_ac_{corner}.raw")
    f = data["frequency"].real
    vin = data["v(inp)"] - data["v(inn)"]
    mid = data["v(mid1p)"] - data["v(mid1n)"]
    out = data["v(ctlep)"] - data["v(ctlen)"]
    db = lambda h: 20 * np.log10(np.abs(h))
    stages = {"ctle1": mid / vin, "ctle2": out / mid, "pair": out / vin}
    print(f"corner {corner}")
    for name, h in stages.items():
        g = db(h)
        k = np.argmax(g)
        print(f"  {name:6s} dc {g[0]:6.2f} dB  6G {at(f, g, NYQUIST):6.2f} dB  peaking {at(f, g, NYQUIST) - g[0]:5.2f} dB"
              f"  max {g[k]:6.2f} dB at {f[k] / 1e9:5.2f} GHz")
    # input capacitance of the pad pin, termination and CTLE1 together
    current = data["i(vtxp)"]
    vpad = data["v(inp)"]
    y = -current / vpad
    print(f"  pad pin capacitance (term + CTLE1) at 6 GHz {at(f, y.imag, NYQUIST) / (2 * np.pi * NYQUIST) * 1e15:.1f} fF")
    rscale = float(spice.corners()[corner]["params"]["rscale"])
    vdd = float(spice.corners()[corner]["vdd"])
    for name, sizes, p, n in (("CTLE1", CTLE1, "v(mid1p)", "v(mid1n)"), ("CTLE2", CTLE2, "v(ctlep)", "v(ctlen)")):
        load = float(sizes.split("rl=")[1].split()[0]) * rscale
        tail = (2 * vdd - values[p] - values[n]) / load
        print(f"  {name} tail current {tail * 1e3:.3f} mA, {tail * vdd * 1e3:.3f} mW")
    supply_current = -values["i(vdd)"]
    print(f"  vdd current {supply_current * 1e3:.3f} mA")
    for key in ("v(inp)", "v(mid1p)", "v(ctlep)", "v(vmid)", "v(nbias)", "v(nref)", "v(x1.srcp)", "v(x2.srcp)"):
        if key not in values:
            raise spice.SimulationError(f"{key} was not printed")
        print(f"  {key:12s} {values[key]:.4f} V")
    return values


def input_capacitance(corner, stage):
    """Per-pin input capacitance of one CTLE stage under differential drive, loaded by its next stage."""
    if stage == 1:
        drive, common_mode = "inp inn", 0.45
    else:
        drive, common_mode = "mid1p mid1n", None
    text = f"""ctle input capacitance
{corner_header(corner)}
{cells()}
{supply()}
{front_end().replace("Xterm inp inn vcm_ac vss rx_term", "Rcm vcm_ac vss 1meg")}
{vmid_network()}
"""
    if stage == 2:
        # CTLE1 held at its own operating point, CTLE2 inputs driven through 0 V sources with AC
        text = text.replace("X2 mid1p mid1n", "X2 drvp drvn")
        text += "Vdp drvp mid1p dc 0 ac 0.5\nVdn drvn mid1n dc 0 ac -0.5\n"
        text += "Vtxp inp 0 0.45\nVtxn inn 0 0.45\n"
        source = "vdp"
    else:
        text += f"Vtxp inp 0 dc {common_mode} ac 0.5\nVtxn inn 0 dc {common_mode} ac -0.5\n"
        source = "vtxp"
    text += f""".control
set filetype=binary
ac lin 1 {NYQUIST} {NYQUIST}
print imag(i({source}))
.endc
"""
    log = spice.run(text, FOLDER / corner, f"cin{stage}_{corner}")
    for line in log.splitlines():
        if line.strip().startswith("imag("):
            current = float(line.split("=")[1])
            return abs(current) / (2 * np.pi * NYQUIST * 0.5)
    raise spice.SimulationError("no input current in the log")


def channel_loss(corner):
    """Differential insertion loss of the channel between 50 ohm terminations, without the RX pad."""
    path, channel = channel_netlist()
    text = f"""channel insertion loss
{corner_header(corner)}
{channel}
Vtxp srcp 0 dc 0 ac 1
Vtxn srcn 0 dc 0 ac -1
Rsp srcp txp 50
Rsn srcn txn 50
Xch txp txn rxp rxn 0 channel
Rlp rxp 0 50
Rln rxn 0 50
.control
set filetype=binary
ac dec 40 1e7 2e10
write channel_{corner}.raw v(rxp) v(rxn)
.endc
"""
    spice.run(text, FOLDER / corner, f"channel_{corner}")
    data = spice.read_raw(FOLDER / corner / f"channel_{corner}.raw")
    f = data["frequency"].real
    loss = 20 * np.log10(np.abs(data["v(rxp)"] - data["v(rxn)"]))
    print(f"  channel {path.name}: " + ", ".join(f"{at(f, loss, x):.2f} dB at {x / 1e9:g} GHz" for x in (1e7, 1e9, 3e9, 6e9, 12e9)))


if __name__ == "__main__":
    sense = "--without-vmid-network" not in sys.argv
    arguments = [word for word in sys.argv[1:] if not word.startswith("--")]
    corner = arguments[0] if arguments else "typical"
    common_mode = float(arguments[1]) if len(arguments) > 1 else 0.45
    log = spice.run(deck(corner, common_mode, sense), FOLDER / corner, f"ctle_ac_{corner}")
    analyse(corner, log)
    if "--ac-only" in sys.argv:
        sys.exit()
    channel_loss(corner)
    for stage in (1, 2):
        print(f"  CTLE{stage} input capacitance per pin, differential drive at 6 GHz "
              f"{input_capacitance(corner, stage) * 1e15:.2f} fF")
