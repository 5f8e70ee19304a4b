"""CTLE output offset under calibration against normal operation, with threshold mismatch on both stages."""
import re
import sys

import numpy as np

from frontend_common import CTLE1, CTLE2, FOLDER, corner_header, front_end, spice, supply

SIGMA_ONE_FIN = 0.015
SEEDS = range(1, 9)


def sizes(text):
    return {key: value for key, value in re.findall(r"(\w+)=(\S+)", text)}


def mismatched_stage(name, params, rng, enabled=True):
    """A copy of ctle_stage with a drawn delvtrand on each transistor."""
    source = spice.leaf_netlist(["ctle_stage"])
    lines = []
    for line in source.splitlines():
        if line.startswith(".subckt ctle_stage"):
            line = line.replace("ctle_stage", name, 1)
        elif line.startswith("N"):
            device = line.split(";")[0]
            fins = int(re.search(r"nfin=(\d+)", device).group(1))
            multiplier = re.search(r"m=\{(\w+)\}", device)
            count = fins * (int(params[multiplier.group(1)]) if multiplier else 1)
            shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(count)) * enabled
            line = f"{device.rstrip()} delvtrand={shift:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def operating_differential(corner, seed, cal, first_mismatch=True):
    rng = np.random.default_rng(seed)
    first = mismatched_stage("ctle_first", sizes(CTLE1), rng, first_mismatch)
    second = mismatched_stage("ctle_second", sizes(CTLE2), rng)
    level = "vdd" if cal else "vss"
    circuit = front_end(cal=level)
    circuit = circuit.replace(f"ctle_stage {CTLE1}", f"ctle_first {CTLE1}").replace(f"ctle_stage {CTLE2}", f"ctle_second {CTLE2}")
    deck = f"""ctle offset with mismatch
{corner_header(corner)}
{spice.leaf_netlist(["rx_term", "bias_gen"])}
{first}
{second}
{supply()}
{circuit}
Vtxp txp 0 0.45
Vtxn txn 0 0.45
Rsp txp inp 50
Rsn txn inn 50
.control
op
print v(ctlep)-v(ctlen) v(mid1p)-v(mid1n)
.endc
"""
    log = spice.run(deck, FOLDER / corner, f"mismatch_{corner}")
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("v(ctlep)-v(ctlen)")]
    if len(values) != 1:
        raise spice.SimulationError("the output differential was not printed")
    return values[0]


def report(corner):
    print(f"corner {corner}, sigma {SIGMA_ONE_FIN * 1e3:.0f} mV for one fin, seeds {SEEDS.start}-{SEEDS.stop - 1}")
    print("  seed  operation  calibration  CTLE2 alone  cal - CTLE2 alone  (mV at the CTLE output)")
    rows = []
    for seed in SEEDS:
        normal = operating_differential(corner, seed, False)
        cal = operating_differential(corner, seed, True)
        alone = operating_differential(corner, seed, False, first_mismatch=False)
        rows.append((normal, cal, alone))
        print(f"  {seed:4d} {normal * 1e3:10.2f} {cal * 1e3:12.2f} {alone * 1e3:12.2f} {(cal - alone) * 1e3:14.2f}")
    rows = np.array(rows) * 1e3
    print(f"  rms  {np.sqrt(np.mean(rows[:, 0] ** 2)):10.2f} {np.sqrt(np.mean(rows[:, 1] ** 2)):12.2f}"
          f" {np.sqrt(np.mean(rows[:, 2] ** 2)):12.2f} {np.sqrt(np.mean((rows[:, 1] - rows[:, 2]) ** 2)):14.2f}")


if __name__ == "__main__":
    report(sys.argv[1] if len(sys.argv) > 1 else "typical")
