"""Threshold transfer of the RDAC with its current DAC, from DC operating points."""

import argparse
import json

import numpy as np

from rdac_common import bench_references, VMID, CODES, FOLDER, LSB, OUTPUT_LOADS, bit_sources, corner_header, spice
from idac_dc import deck as idac_deck

TARGET_SPAN = 127 * LSB
IREF = 20e-6


def deck(corner, rscale, points, vmid=VMID):
    """Operating points at (name, icode, vcode) for one rscale, each written to name.raw."""
    control = ["set filetype=binary"]
    for name, icode, vcode in points:
        control += [f"alter vicode dc = {icode}", f"alter vvcode dc = {vcode}", "op", f"write {name}.raw all"]
    control_text = "\n".join(control)
    return f"""rdac dc transfer
{corner_header(corner, rscale=rscale)}
{spice.leaf_netlist(["idac", "rdac"])}

* BENCH
* The kit's devices leave the off stacks and decoder nodes nearly floating, and the
* operating point then fails at the cold corners. A 10 Gohm shunt on every node settles it
* and moves no tap by more than a microvolt.
.options rshunt=1e10
{bench_references(vmid)}
Vvcode vcode 0 127
Vicode icode 0 25
{bit_sources("v", "vcode", 7)}
{bit_sources("i", "icode", 6)}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
Vsense iout iin 0
X2 v6 v5 v4 v3 v2 v1 v0 iin vmid refp refn vdd 0 rdac
{OUTPUT_LOADS}
.control
{control_text}
.endc
"""


def node(data, name):
    for key in (f"v({name})", name):
        if key in data:
            return float(data[key][0])
    raise KeyError(f"node {name} is missing from the operating point")


def taps(data):
    """The 128 tap voltages of the string, tap k = 8 * group + position."""
    return np.array([node(data, f"x2.xgroup{k // 8}.tap{k % 8}") for k in range(CODES)])


def linearity(data):
    """Span, INL and DNL in LSB against the line (k - 63.5) mV, and the common-mode error."""
    voltage = taps(data)
    codes = np.arange(CODES)
    threshold = voltage - voltage[::-1]
    inl = (threshold - (codes - 63.5) * LSB) / LSB
    dnl = np.diff(threshold) / LSB - 1
    common = (voltage + voltage[::-1]) / 2 - node(data, "vmid")
    supply = -float(data["i(vdd)"][0]) - IREF
    return {
        "span_mv": (threshold[-1] - threshold[0]) * 1e3,
        "span_error_pct": ((threshold[-1] - threshold[0]) / TARGET_SPAN - 1) * 100,
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "common_mode_error_mv": float(np.max(np.abs(common))) * 1e3,
        "common_mode_codes_0_64_127_mv": [round(float(common[k]) * 1e3, 4) for k in (0, 64, 127)],
        "string_current_ua": -float(data["i(vsense)"][0]) * 1e6,
        "supply_current_ua": supply * 1e6,
        "threshold_mv": [round(float(value) * 1e3, 5) for value in threshold],
    }


def selector_error(data, vcode):
    """Difference between refp, refn and the taps that the selectors should reach, in volts."""
    voltage = taps(data)
    return max(abs(node(data, "refp") - voltage[vcode]), abs(node(data, "refn") - voltage[CODES - 1 - vcode]))


def idac_table(corner, output_voltage, folder):
    """The current DAC's 64 codes with its output held at output_voltage.

    The code sweep diverged at a few output voltages (fast corner, 0.4924 V), so a failed
    table is retried 2 mV away, which moves the current by about 0.01 %.
    """
    for shift in (0.0, 2e-3, -2e-3):
        try:
            spice.run(idac_deck(corner, output_voltage + shift), folder, "idac", minutes=5)
        except spice.SimulationError:
            continue
        current = -spice.read_raw(folder / f"idac_table_{corner}.raw")["i(vout)"]
        if len(current) == 64 and np.all(np.diff(current) > 0) and np.all(current < 1e-3):
            return current
    raise ValueError("the current DAC table is not 64 rising codes")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rscale", type=float, nargs="+", default=[0.8, 1.0, 1.2])
    parser.add_argument("--vmid", type=float, default=VMID)
    parser.add_argument("--quick", action="store_true", help="skip the fixed current codes 0 and 63")
    args = parser.parse_args()
    result = {"corner": args.corner, "vmid": args.vmid, "rscale": {}}
    tag = args.corner if args.vmid == VMID else f"{args.corner}_vmid{args.vmid}"
    print(f"corner {args.corner}, vmid source {args.vmid} V")
    for rscale in args.rscale:
        folder = FOLDER / f"dc_{tag}" / f"r{rscale}"
        entry = result["rscale"].setdefault(rscale, {})

        # PREDICTION FROM ICODE 25
        spice.run(deck(args.corner, rscale, [("icode25", 25, 127)], args.vmid), folder, "icode25", minutes=10)
        nominal = spice.read_raw(folder / "icode25.raw")
        entry["icode_25"] = linearity(nominal)
        current = idac_table(args.corner, node(nominal, "iin"), folder)
        span = entry["icode_25"]["span_mv"] * 1e-3 * current / current[25]
        best = int(np.argmin(np.abs(span - TARGET_SPAN)))
        entry["best_icode"] = best
        entry["ideal_icode"] = float(np.interp(TARGET_SPAN, span, np.arange(64))) \
            if span[0] <= TARGET_SPAN <= span[-1] else None

        # CALIBRATED CODE AND SELECTOR CHECK
        points = [("best_top", best, 127), ("best_bottom", best, 0), ("best_above", best, 64), ("best_below", best, 63)]
        if not args.quick:
            points += [("icode0", 0, 127), ("icode63", 63, 127)]
        spice.run(deck(args.corner, rscale, points, args.vmid), folder, "calibrated", minutes=20)
        top = spice.read_raw(folder / "best_top.raw")
        bottom = spice.read_raw(folder / "best_bottom.raw")
        entry["calibrated"] = linearity(top)
        entry["calibrated"]["icode"] = best
        above = spice.read_raw(folder / "best_above.raw")
        below = spice.read_raw(folder / "best_below.raw")
        entry["calibrated"]["selector_error_uv"] = max(selector_error(top, 127), selector_error(bottom, 0),
                                                       selector_error(above, 64), selector_error(below, 63)) * 1e6
        entry["calibrated"]["threshold_code0_mv"] = (node(bottom, "refp") - node(bottom, "refn")) * 1e3
        entry["calibrated"]["threshold_code127_mv"] = (node(top, "refp") - node(top, "refn")) * 1e3
        if not args.quick:
            entry["icode_0"] = linearity(spice.read_raw(folder / "icode0.raw"))
            entry["icode_63"] = linearity(spice.read_raw(folder / "icode63.raw"))

        calibrated = entry["calibrated"]
        ideal = f"{entry['ideal_icode']:.2f}" if entry["ideal_icode"] is not None else "out of range"
        print(f"rscale {rscale}: icode {best} (ideal {ideal}), span {calibrated['span_mv']:.3f} mV "
              f"({calibrated['span_error_pct']:+.3f} %), INL {calibrated['inl_lsb']:.4f} LSB, "
              f"DNL {calibrated['dnl_lsb']:.4f} LSB, CM error {calibrated['common_mode_error_mv']:.3f} mV, "
              f"selector error {calibrated['selector_error_uv']:.2f} uV, "
              f"string {calibrated['string_current_ua']:.2f} uA, supply {calibrated['supply_current_ua']:.2f} uA")
        for code in ([0, 25, 63] if not args.quick else [25]):
            fixed = entry[f"icode_{code}"]
            print(f"  icode {code:2d}: span {fixed['span_mv']:.3f} mV, INL {fixed['inl_lsb']:.3f} LSB, "
                  f"DNL {fixed['dnl_lsb']:.4f} LSB, CM at codes 0/64/127 {fixed['common_mode_codes_0_64_127_mv']} mV")
    out = FOLDER / f"dc_{tag}" / "result.json"
    out.write_text(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
