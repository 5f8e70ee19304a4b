"""Settling of the RDAC outputs after a vcode step and back, in transient."""

import argparse
import json
import os

import numpy as np

from rdac_common import bench_references, VMID, FOLDER, LSB, OUTPUT_LOADS, capacitor_tag, corner_header, output_capacitors, spice

WORD = 1.333e-9
EDGE = 25e-12
STEP_UP = 1e-9
STEP_DOWN = 4e-9
STOP = 7e-9


def code_sources(icode, first=0, second=127):
    """vcode bits stepping first -> second -> first through 500 ohm, icode bits held."""
    lines = []
    for bit in range(7):
        low = "{vdd}" if (first >> bit) & 1 else "0"
        high = "{vdd}" if (second >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} vsrc{bit} 0 pwl(0 {low} {STEP_UP} {low} {STEP_UP + EDGE} {high} "
                     f"{STEP_DOWN} {high} {STEP_DOWN + EDGE} {low})")
        lines.append(f"Rcode{bit} vsrc{bit} v{bit} 500")
    for bit in range(6):
        level = "{vdd}" if (icode >> bit) & 1 else "0"
        lines.append(f"Vicode{bit} i{bit} 0 {level}")
    return "\n".join(lines)


def deck(corner, rscale, icode, vmid=VMID, first=0, second=127, hold=None, differential=None):
    return f"""rdac settling
{corner_header(corner, rscale=rscale)}
{output_capacitors(spice.leaf_netlist(["idac", "rdac"]), hold, differential)}

* BENCH
.options rshunt=1e10
{bench_references(vmid)}
{code_sources(icode, first, second)}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
X2 v6 v5 v4 v3 v2 v1 v0 iout vmid refp refn vdd 0 rdac
{OUTPUT_LOADS}
.control
set filetype=binary
tran 1p {STOP} 0 5p
write settle.raw v(refp) v(refn) v(vmid) v(v6) v(x2.centre) v(x2.gate) i(vdd)
.endc
"""


def settling_time(time, signal, start, end, tolerance):
    """Time after start at which signal last leaves final +- tolerance, final being its mean over the last 100 ps."""
    window = (time >= start) & (time <= end)
    t, x = time[window], signal[window]
    final = np.mean(x[t >= end - 100e-12])
    outside = np.nonzero(np.abs(x - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last >= len(t) - 1:
        raise ValueError("the signal has not settled inside its window")
    return float(t[last + 1] - start), float(final)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rscale", type=float, default=None)
    parser.add_argument("--icode", type=int, default=25)
    parser.add_argument("--vmid", type=float, default=VMID)
    parser.add_argument("--codes", type=int, nargs=2, default=[0, 127], help="vcode before and after the step")
    parser.add_argument("--hold", help="hold capacitors on refp and refn in place of 6f, for studies")
    parser.add_argument("--differential", help="a capacitor between refp and refn, for studies")
    args = parser.parse_args()
    first, second = args.codes
    rscale = args.rscale if args.rscale is not None else spice.corners()[args.corner]["params"]["rscale"]
    wire = os.environ.get("SIGNOFF_WIRE_SCALE", "1")
    steps = "" if (first, second) == (0, 127) else f"_c{first}to{second}"
    steps += capacitor_tag(args.hold, args.differential)
    folder = FOLDER / f"settle_{args.corner}_r{rscale}_i{args.icode}_vmid{args.vmid}_wire{wire}{steps}"
    spice.run(deck(args.corner, rscale, args.icode, args.vmid, first, second, args.hold, args.differential), folder,
              "settle", minutes=20, stop_time=STOP)
    data = spice.read_raw(folder / "settle.raw")
    time = data["time"]
    threshold = data["v(refp)"] - data["v(refn)"]
    common = (data["v(refp)"] + data["v(refn)"]) / 2 - data["v(vmid)"]
    start_up = STEP_UP + EDGE / 2
    start_down = STEP_DOWN + EDGE / 2
    result = {"corner": args.corner, "rscale": rscale, "icode": args.icode, "vmid": args.vmid, "wire_scale": wire,
              "codes": [first, second]}
    for label, start, end in (("rise", start_up, STEP_DOWN), ("fall", start_down, STOP)):
        half, final = settling_time(time, threshold, start, end, 0.5 * LSB)
        quarter, _ = settling_time(time, threshold, start, end, 0.25 * LSB)
        window = (time >= start) & (time <= end)
        result[label] = {
            "final_threshold_mv": final * 1e3,
            "settle_half_lsb_ps": half * 1e12,
            "settle_quarter_lsb_ps": quarter * 1e12,
            "threshold_at_one_word_mv": float(np.interp(start + WORD, time, threshold)) * 1e3,
            "common_mode_excursion_mv": float(np.max(np.abs(common[window]))) * 1e3,
            "centre_excursion_mv": float(np.max(np.abs(data["v(x2.centre)"][window] - data["v(vmid)"][window]))) * 1e3,
        }
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
