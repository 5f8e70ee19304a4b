"""vmid and the RDAC output common mode against the CTLE output common mode, with mismatch seeds."""

import argparse
import json
import re
import sys

import numpy as np

from rdac_common import ROOT, bit_sources, corner_header, spice

sys.path.insert(0, str(ROOT))
from riceye import mismatch  # noqa: E402

FOLDER = ROOT / "build" / "vmid" / "rdac_vmid"
SEEDS = range(1, 33)
CODES = (0, 64, 127)
MISMATCHED = (("xlane.xctle1", "ctle_stage", "xctle1"), ("xlane.xctle2", "ctle_stage", "xctle2"),
              ("xlane.xrdac", "rdac", "xrdac"))
LANE_LINES = ("Xterm", "Xctle1", "Xctle2", "Xbias", "Croute_p", "Croute_n", "Rsense_p", "Rsense_n", "Csense",
              "Xidac", "Xrdac", "Croute_refp", "Croute_refn")
CALIBRATED_ICODE = {"typical": 25, "slow": 7, "slow_cold": 8, "fast": 51}
TAPS = {"tap0": "xrdac.xgroup0.tap0", "tap63": "xrdac.xgroup7.tap7", "tap64": "xrdac.xgroup8.tap0",
        "tap127": "xrdac.xgroup15.tap7"}
PRINTED = ["vmid", "ctlep", "ctlen", "refp", "refn"] + list(TAPS.values())


def lane_lines():
    """The front end, the vmid network and the monitor threshold, as rx_lane writes them."""
    text = (ROOT / "cells" / "rx_lane.sp").read_text()
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in LANE_LINES:
            found[words[0]] = " ".join(words)
    missing = [name for name in LANE_LINES if name not in found]
    if missing:
        raise ValueError(f"rx_lane holds no {', '.join(missing)}")
    nets = {word for line in found.values() for word in line.split()[1:] if "=" not in word and "{" not in word}
    wires = [line.split(";")[0].strip() for line in text.splitlines()
             if line.startswith("Cw_") and line.split()[1] in nets]
    return "\n".join(found[name] for name in LANE_LINES) + "\n" + "\n".join(wires) + "\n"


def deck(corner, icode, common_mode, control, **overrides):
    return f"""vmid and RDAC common mode against the CTLE output
{corner_header(corner, **overrides)}
{spice.leaf_netlist(["rx_term", "ctle_stage", "bias_gen", "idac", "rdac"])}

* BENCH
.options rshunt=1e10
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref 20u
Vcal cal 0 0
Vtxp txp 0 {common_mode}
Vtxn txn 0 {common_mode}
Rsp txp inp 50
Rsn txn inn 50
Vvcode vcode 0 127
Vicode icode 0 {icode}
{bit_sources("vc", "vcode", 7)}
{bit_sources("ic", "icode", 6)}

* SLICER AND MONITOR LOADS
Cslp ctlep vss {{7.5f*cscale}}
Csln ctlen vss {{7.5f*cscale}}
Cauxp refp vss {{2f*cscale}}
Cauxn refn vss {{2f*cscale}}

* LANE
{lane_lines()}
.control
{control}
.endc
"""


def probe(tag):
    return [f"echo point {tag}", "op", "print " + " ".join(f"v({name})" for name in PRINTED)]


def read_points(log):
    """{tag: {node: volts}} from the echo and print lines of the log."""
    points, current = {}, None
    for line in log.splitlines():
        if line.startswith("point "):
            current = points.setdefault(line.split()[1], {})
            continue
        found = re.match(r"^v\(([\w.]+)\) = (\S+)", line.strip())
        if found and current is not None:
            current[found.group(1)] = float(found.group(2))
    for tag, values in points.items():
        missing = [name for name in PRINTED if name not in values]
        if missing:
            raise spice.SimulationError(f"point {tag} printed no {', '.join(missing)}")
    return points


def errors(values):
    """vmid and the aux common mode at codes 0, 64 and 127 less the CTLE output common mode, in mV.

    refp and refn carry the code that was run. The other codes are read from their taps, since
    the selectors carry no current and the taps do not move with the code.
    """
    output = (values["ctlep"] + values["ctlen"]) / 2
    tap = {name: values[node] for name, node in TAPS.items()}
    return {
        "ctle_cm_v": output,
        "vmid_mv": (values["vmid"] - output) * 1e3,
        "run_code_mv": ((values["refp"] + values["refn"]) / 2 - output) * 1e3,
        "code0_mv": ((tap["tap0"] + tap["tap127"]) / 2 - output) * 1e3,
        "code64_mv": ((tap["tap64"] + tap["tap63"]) / 2 - output) * 1e3,
        "code127_mv": ((tap["tap127"] + tap["tap0"]) / 2 - output) * 1e3,
    }


def spread(rows, key):
    values = np.array([row[key] for row in rows])
    return float(np.mean(values)), float(np.std(values)), float(values[np.argmax(np.abs(values))])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["typical"])
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--paths", nargs="+", default=[path for path, _, _ in MISMATCHED],
                        help="lane paths that take the mismatch draw")
    args = parser.parse_args()
    unknown = set(args.paths) - {path for path, _, _ in MISMATCHED}
    if unknown:
        parser.error(f"no mismatch path {', '.join(sorted(unknown))}")
    netlist = spice.leaf_netlist()
    for corner in args.corners:
        icode = CALIBRATED_ICODE[corner]
        drawn = "_".join(path.split(".")[-1] for path in args.paths)
        folder = FOLDER / (corner if len(args.paths) == len(MISMATCHED) else f"{corner}_{drawn}")
        control = ["alter vvcode dc = 127"] + probe("nominal127") + ["alter vvcode dc = 64"] + probe("nominal64")
        control += ["alter vvcode dc = 0"] + probe("nominal0") + ["alter vvcode dc = 127"]
        for seed in list(SEEDS)[:args.seeds]:
            for lane_path, cell, bench_path in MISMATCHED:
                if lane_path not in args.paths:
                    continue
                control += mismatch.alter_lines(netlist, cell, lane_path, bench_path, seed)
            control += probe(f"seed{seed}")
        log = spice.run(deck(corner, icode, 0.45, "\n".join(control)), folder, "vmid", minutes=40)
        points = read_points(log)
        low = read_points(spice.run(deck(corner, icode, 0.40, "\n".join(probe("cm040"))), folder, "vmid_cm040"))
        if len(points) != 3 + args.seeds:
            raise spice.SimulationError(f"{corner}: {len(points)} operating points, {3 + args.seeds} expected")

        tag = f"rdac_vmid.{corner}"
        result = {"icode": icode, "nominal": {}, "seeds": []}
        for code in CODES:
            row = errors(points[f"nominal{code}"])
            result["nominal"][code] = row
            print(f"{tag}.nominal.code{code}.aux_cm_error_mv = {row['run_code_mv']:.3f}")
        row = errors(points["nominal127"])
        print(f"{tag}.nominal.ctle_cm_v = {row['ctle_cm_v']:.4f}")
        print(f"{tag}.nominal.vmid_error_mv = {row['vmid_mv']:.4f}")
        row = errors(low["cm040"])
        result["cm040"] = row
        print(f"{tag}.cm040.vmid_error_mv = {row['vmid_mv']:.4f}")
        print(f"{tag}.cm040.aux_cm_error_code127_mv = {row['run_code_mv']:.3f}")
        rows = [errors(points[f"seed{seed}"]) for seed in list(SEEDS)[:args.seeds]]
        result["seeds"] = rows
        for key, label in (("vmid_mv", "vmid_error"), ("code0_mv", "aux_cm_error_code0"),
                           ("code64_mv", "aux_cm_error_code64"), ("code127_mv", "aux_cm_error_code127")):
            mean, sigma, worst = spread(rows, key)
            print(f"{tag}.mismatch.{label}_mean_mv = {mean:.3f}")
            print(f"{tag}.mismatch.{label}_sigma_mv = {sigma:.3f}")
            print(f"{tag}.mismatch.{label}_worst_mv = {worst:.3f}")
        cm = np.array([row["ctle_cm_v"] for row in rows]) * 1e3
        print(f"{tag}.mismatch.ctle_cm_sigma_mv = {np.std(cm):.3f}")
        print(f"{tag}.mismatch.selector_check_mv = "
              f"{max(abs(row['run_code_mv'] - row['code127_mv']) for row in rows):.4f}")
        (folder / "result.json").write_text(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
