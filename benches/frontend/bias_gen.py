"""bias_gen operating point at a corner and its start-up from a supply ramp."""
import sys

import numpy as np

from frontend_common import FOLDER, corner_header, spice

PRINTED = ["nbias", "nref", "vmid", "iref", "xbias.ngate", "xbias.pgate", "xbias.kick"]


def deck(corner):
    return f"""bias_gen operating point and start-up
{corner_header(corner)}
{spice.leaf_netlist(["bias_gen"])}
Vdd vdd 0 dc {{vdd}} pwl(0 0 2n {{vdd}})
Vss vss 0 0
Iref vdd iref dc 20u pwl(0 0 2n 20u)
Vnb nbias nbias_pin 0
Xbias iref nbias_pin nref vmid vdd vss bias_gen
* a CTLE tail on the nbias line, 100 fins at 0.2 V
Ntail tdrain nbias 0 0 nmos_rvt l=20n nfin=4 m=25
Vtail tdrain 0 0.2
Cl_nbias nbias 0 {{200f*cscale}}
Cl_vmid vmid 0 {{10f*cscale}}
Iprobe 0 vmid dc 0 ac 1
.control
set filetype=binary
op
print {" ".join(f"v({n})" for n in PRINTED)} v(vdd) i(vdd) i(vnb) i(vtail)
ac lin 1 1e6 1e6
print mag(v(vmid))
tran 5p 20n
write bias_{corner}.raw v(nbias) v(vmid) v(nref) v(xbias.kick) v(vdd)
.endc
"""


def report(corner):
    log = spice.run(deck(corner), FOLDER / corner, f"bias_{corner}", stop_time=20e-9)
    values = {}
    for line in log.splitlines():
        if " = " in line and line.strip().startswith(("v(", "i(", "mag(")):
            key, value = line.split("=")
            values[key.strip()] = float(value.split()[0])
    print(f"corner {corner}")
    for name in PRINTED:
        print(f"  v({name:12s}) {values[f'v({name})']:.4f} V")
    supply = -values["i(vdd)"]
    tail = -values["i(vtail)"]
    print(f"  vmid source impedance at 1 MHz {values['mag(v(vmid))'] / 1e3:.2f} kohm")
    print(f"  bias_gen supply current {supply * 1e6:.1f} uA (IREF included), {supply * 1e3 * values['v(vdd)']:.3f} mW")
    print(f"  tail of 100 fins at Vds 0.2 V carries {tail * 1e6:.1f} uA, {tail * 1e4:.2f} uA per fin")
    data = spice.read_raw(FOLDER / corner / f"bias_{corner}.raw")
    t, nbias = data["time"], data["v(nbias)"]
    final = nbias[-1]
    settled = t[np.nonzero(np.abs(nbias - final) > 0.01)[0][-1]] if np.any(np.abs(nbias - final) > 0.01) else 0.0
    print(f"  start-up: nbias {final:.4f} V at 20 ns (op {values['v(nbias)']:.4f} V), within 10 mV after {settled * 1e9:.2f} ns")
    return values


if __name__ == "__main__":
    for corner in sys.argv[1:] or ["typical"]:
        report(corner)
