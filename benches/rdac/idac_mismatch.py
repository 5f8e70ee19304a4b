"""Current DAC spread over fixed mismatch seeds, and the ideal calibrated code at each seed."""

import argparse
import json
import re

import numpy as np

import rdac_vmid
from rdac_common import FOLDER, corner_header, spice

SIGMA_ONE_FIN = 15e-3
SEEDS = range(1, 33)
BIT_CODES = [0, 1, 2, 4, 8, 16, 32]
CHECK_CODES = [25, 63]
HALF_SPAN = 0.5e-3
WINDOW = (3, 57)


def subckt(text, name):
    found = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends {name}\b", text)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found.group(0)


def fins(line, params):
    """nfin x nf x m of one device line, with {name} values taken from params."""
    count = 1
    for key in ("nfin", "nf", "m"):
        found = re.search(rf"\b{key}=(\{{?\w+\}}?)", line.split(";")[0])
        if found:
            value = found.group(1).strip("{}")
            count *= int(params[value]) if value in params else int(value)
    return count


def mismatched_devices():
    """(ngspice name, fin count) for the reference stack in bias_gen and every current DAC device."""
    devices = []
    bias = subckt(spice.leaf_netlist(["bias_gen"]), "bias_gen")
    for line in bias.splitlines():
        if re.match(r"Nref(sw|\d)\s", line):
            devices.append((f"n.xbias.{line.split()[0].lower()}", fins(line, {})))
    idac_text = spice.leaf_netlist(["idac"])
    branch = subckt(idac_text, "idac_branch")
    branch_devices = [line for line in branch.splitlines() if line.startswith("N")]
    for line in subckt(idac_text, "idac").splitlines():
        if line.startswith("X"):
            params = dict(re.findall(r"(\w+)=(\d+)", line.split(";")[0]))
            for device in branch_devices:
                devices.append((f"n.x1.{line.split()[0].lower()}.{device.split()[0].lower()}", fins(device, params)))
    if len(devices) < 9 + 63:
        raise ValueError(f"only {len(devices)} devices found for the mismatch draw")
    return devices


def draws(devices, seed):
    if seed == 0:
        return np.zeros(len(devices))
    generator = np.random.default_rng(seed)
    return np.array([generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(count)) for _, count in devices])


def unit_resistance():
    found = re.search(r"^R1 tap0 tap1 \{([\d.]+)\*rscale\}", spice.leaf_netlist(["rdac"]), re.M)
    if not found:
        raise ValueError("the RDAC unit resistor was not found")
    return float(found.group(1))


def ctle_common_mode(corner, rscale, folder):
    """CTLE output common mode of the lane's front end at the corner and rscale (V)."""
    log = spice.run(rdac_vmid.deck(corner, 25, 0.45, "\n".join(rdac_vmid.probe("front")), rscale=rscale), folder,
                    "front", minutes=10)
    return rdac_vmid.errors(rdac_vmid.read_points(log)["front"])["ctle_cm_v"]


def deck(corner, rscale, devices, seeds, common_mode):
    vdd = spice.corners()[corner]["vdd"]
    control = ["op"]
    for seed in seeds:
        control += [f"alter {name} delvtrand={shift:.6e}" for (name, _), shift in zip(devices, draws(devices, seed))]
        for code in BIT_CODES + CHECK_CODES:
            control += [f"alter vi{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
            control += ["op", "print i(vout) v(nref)"]
    control_text = "\n".join(control)
    return f"""idac mismatch over seeds
{corner_header(corner, rscale=rscale)}
{spice.leaf_netlist(["bias_gen", "idac"])}

* BENCH
* The output is held where the string's bottom end sits after calibration, 32 mV below the
* lane's CTLE output common mode.
.options rshunt=1e10
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Xbias iref nbias nref vmid vdd 0 bias_gen
Vi5 i5 0 0
Vi4 i4 0 0
Vi3 i3 0 0
Vi2 i2 0 0
Vi1 i1 0 0
Vi0 i0 0 0
Vhold held 0 {common_mode - 0.032:.5f}
Vout held iout 0
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac

.control
{control_text}
.endc
"""


def printed(log, name):
    return np.array([float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)", log, re.M)])


def table(bits):
    """Current at each of the 64 codes from the code-0 current and the seven single-bit runs."""
    steps = bits[1:] - bits[0]
    return np.array([bits[0] + sum(steps[bit] for bit in range(6) if (code >> bit) & 1) for code in range(64)])


def ideal_code(current, target):
    """Fractional code whose current gives the target, extrapolated past either end."""
    if target <= current[0]:
        return (target - current[0]) / (current[1] - current[0])
    if target >= current[63]:
        return 63 + (target - current[63]) / (current[63] - current[62])
    code = int(np.searchsorted(current, target)) - 1
    return code + (target - current[code]) / (current[code + 1] - current[code])


def run(corner, rscale, seeds):
    devices = mismatched_devices()
    all_seeds = [0] + list(seeds)
    folder = FOLDER / f"mismatch_{corner}_r{rscale}"
    common_mode = ctle_common_mode(corner, rscale, folder)
    log = spice.run(deck(corner, rscale, devices, all_seeds, common_mode), folder, "mismatch", minutes=30)
    points = len(BIT_CODES) + len(CHECK_CODES)
    current = printed(log, "i(vout)")
    if len(current) != len(all_seeds) * points:
        raise spice.SimulationError(f"{folder}: {len(current)} currents printed, {len(all_seeds) * points} expected")
    current = current.reshape(len(all_seeds), points)
    nref = printed(log, "v(nref)").reshape(len(all_seeds), points)[:, 0]
    tables = np.array([table(row[:len(BIT_CODES)]) for row in current])
    superposition = np.max(np.abs(tables[:, CHECK_CODES] / current[:, len(BIT_CODES):] - 1))
    target = HALF_SPAN / (unit_resistance() * rscale)
    codes = np.array([ideal_code(row, target) for row in tables])
    spread = tables[1:] / tables[0] - 1
    return {
        "corner": corner, "rscale": rscale, "seeds": list(seeds), "devices": len(devices),
        "nref_v": float(nref[0]), "ctle_cm_v": float(common_mode),
        "target_ua": target * 1e6,
        "nominal_ua": {str(code): float(tables[0, code] * 1e6) for code in (0, 25, 63)},
        "sigma_pct": {str(code): float(np.std(spread[:, code]) * 100) for code in (0, 25, 63)},
        "worst_pct": {str(code): float(np.max(np.abs(spread[:, code])) * 100) for code in (0, 25, 63)},
        "superposition_error_pct": float(superposition * 100),
        "ideal_code_nominal": float(codes[0]),
        "ideal_code": [round(float(code), 3) for code in codes[1:]],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rscale", type=float, nargs="+", default=[0.8, 1.0, 1.2])
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    args = parser.parse_args()
    seeds = range(1, args.seeds + 1)
    for rscale in args.rscale:
        result = run(args.corner, rscale, seeds)
        (FOLDER / f"mismatch_{args.corner}_r{rscale}" / "result.json").write_text(json.dumps(result, indent=1))
        codes = np.array(result["ideal_code"])
        prefix = f"idac.{args.corner}.rscale{rscale}"
        print(f"{prefix}.nref_v = {result['nref_v']:.4f}")
        print(f"{prefix}.ctle_cm_v = {result['ctle_cm_v']:.4f}")
        for code in ("0", "25", "63"):
            print(f"{prefix}.code{code}_ua = {result['nominal_ua'][code]:.3f}")
            print(f"{prefix}.code{code}_sigma_pct = {result['sigma_pct'][code]:.3f}")
            print(f"{prefix}.code{code}_worst_pct = {result['worst_pct'][code]:.3f}")
        print(f"{prefix}.superposition_error_pct = {result['superposition_error_pct']:.4f}")
        print(f"{prefix}.target_ua = {result['target_ua']:.3f}")
        print(f"{prefix}.ideal_code_nominal = {result['ideal_code_nominal']:.2f}")
        print(f"{prefix}.ideal_code_min = {codes.min():.2f}")
        print(f"{prefix}.ideal_code_max = {codes.max():.2f}")
        print(f"{prefix}.ideal_code_sigma = {codes.std():.3f}")
        print(f"{prefix}.margin_above_code{WINDOW[0]} = {codes.min() - WINDOW[0]:.2f}")
        print(f"{prefix}.margin_below_code{WINDOW[1]} = {WINDOW[1] - codes.max():.2f}")


if __name__ == "__main__":
    main()
