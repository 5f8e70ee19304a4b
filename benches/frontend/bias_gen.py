"""bias_gen operating point at a corner and its start-up from a supply ramp."""
import re
import sys

import numpy as np

from frontend_common import FOLDER, cells, corner_header, front_end, spice, supply

PRINTED = ["nbias", "nref", "vmid", "iref", "xbias.ngate", "xbias.pgate", "xbias.kick"]
REPLICA = ["Nrep", "Nrept"]
SIGMA_ONE_FIN = 15e-3
SEEDS = range(1, 33)


def deck(corner):
    return f"""bias_gen operating point and start-up
{corner_header(corner)}
{spice.leaf_netlist(["bias_gen", "idac"])}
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
* the current DAC's gate load on nref, at code 25 with its output near the string's bottom end
Vcode i0 0 {{vdd}}
Bhold held 0 v = v(vmid) - 0.032
Vout held iout 0
Xidac 0 vdd vdd 0 0 i0 nref iout vdd 0 idac
Iprobe 0 vmid dc 0 ac 1
.control
set filetype=binary
op
print {" ".join(f"v({n})" for n in PRINTED)} v(vdd) i(vdd) i(vnb) i(vtail) i(vout)
ac lin 1 1e6 1e6
print mag(v(vmid))
tran 5p 40n
write bias_{corner}.raw v(nbias) v(vmid) v(nref) v(xbias.kick) v(vdd) i(vout)
.endc
"""


def report(corner):
    log = spice.run(deck(corner), FOLDER / corner, f"bias_{corner}", stop_time=40e-9)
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


def replica_draws():
    """alter lines for the replica devices, one block per seed, with sigma 15 mV / sqrt(fins)."""
    fins = {}
    for line in spice.leaf_netlist(["bias_gen"]).splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in REPLICA:
            count = 1
            for key in ("nfin", "nf", "m"):
                found = re.search(rf"\b{key}=(\d+)", line.split(";")[0])
                count *= int(found.group(1)) if found else 1
            fins[name] = count
    if sorted(fins) != sorted(REPLICA):
        raise ValueError(f"replica devices {REPLICA} not all found in bias_gen")
    blocks = []
    for seed in SEEDS:
        generator = np.random.default_rng(seed)
        blocks.append([f"alter n.xbias.{name.lower()} delvtrand={generator.normal(0, SIGMA_ONE_FIN / np.sqrt(fins[name])):.6e}"
                       for name in REPLICA])
    return blocks


def tracking_deck(corner, common_mode, seeds=()):
    control = "\n".join(line for block in seeds for line in block + ["op", "print v(vmid) v(ctlep) v(ctlen)"])
    return f"""vmid against the CTLE output common mode
{corner_header(corner)}
{cells()}
{supply()}
{front_end()}
Vtxp txp 0 {common_mode}
Vtxn txn 0 {common_mode}
Rsp txp inp 50
Rsn txn inn 50
.control
op
print v(vmid) v(ctlep) v(ctlen)
{control}
.endc
"""


def tracking(corner):
    """vmid less the CTLE output common mode from one operating point of the front end."""
    for common_mode in (0.45, 0.40):
        log = spice.run(tracking_deck(corner, common_mode), FOLDER / corner, f"vmid_{corner}")
        values = {}
        for line in log.splitlines():
            if " = " in line and line.strip().startswith("v("):
                key, value = line.split("=")
                values[key.strip()] = float(value.split()[0])
        if not all(name in values for name in ("v(vmid)", "v(ctlep)", "v(ctlen)")):
            raise spice.SimulationError(f"{corner}: the tracking operating point printed no vmid or CTLE output")
        output = (values["v(ctlep)"] + values["v(ctlen)"]) / 2
        tag = f"bias_gen.{corner}.cm{common_mode:.2f}"
        print(f"{tag}.vmid_v = {values['v(vmid)']:.4f}")
        print(f"{tag}.ctle_output_common_mode_v = {output:.4f}")
        print(f"{tag}.vmid_error_mv = {(values['v(vmid)'] - output) * 1e3:.2f}")

    # REPLICA MISMATCH
    log = spice.run(tracking_deck(corner, 0.45, replica_draws()), FOLDER / corner, f"vmid_seeds_{corner}")
    rows = re.findall(r"^v\((vmid|ctlep|ctlen)\) = (\S+)", log, re.M)
    values = np.array([float(value) for _, value in rows]).reshape(-1, 3)
    if len(values) != len(SEEDS) + 1:
        raise spice.SimulationError(f"{corner}: {len(values)} operating points printed, {len(SEEDS) + 1} expected")
    error = (values[1:, 0] - (values[1:, 1] + values[1:, 2]) / 2) * 1e3
    tag = f"bias_gen.{corner}.replica_mismatch"
    print(f"{tag}.vmid_error_sigma_mv = {np.std(error):.2f}")
    print(f"{tag}.vmid_error_worst_mv = {error[np.argmax(np.abs(error))]:.2f}")


if __name__ == "__main__":
    for corner in sys.argv[1:] or ["typical"]:
        report(corner)
        tracking(corner)
