"""Threshold seen at the monitor slicer's clock edge while the slicer runs at 6 GHz."""

import argparse
import json
import os

import numpy as np

from rdac_common import LSB, FOLDER, VMID, bench_references, capacitor_tag, corner_header, output_capacitors, spice

PERIOD = 166.7e-12
START = 1e-9
CYCLES = 24
EDGE = 20e-12
INPUT_STEP = 10e-3

# decision instant after the clock pin's 50% crossing, from the slicer datasheet
DECISION = {"typical": 4.07e-12, "slow": 5.02e-12, "slow_cold": 5.14e-12, "fast": 3.32e-12}


def input_sources(vcode, vmid):
    """Main inputs at the threshold plus and minus 10 mV, alternating every cycle."""
    threshold = (vcode - 63.5) * LSB
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        level = [vmid + sign * (threshold / 2 + INPUT_STEP / 2 * (1 if cycle % 2 == 0 else -1))
                 for cycle in range(CYCLES + 1)]
        points = [f"0 {level[0]:.6f}"]
        for cycle in range(1, CYCLES + 1):
            change = START + cycle * PERIOD - 60e-12
            points += [f"{change:.5e} {level[cycle - 1]:.6f}", f"{change + 25e-12:.5e} {level[cycle]:.6f}"]
        lines.append(f"V{name} {name}source 0 pwl({' '.join(points)})")
        lines.append(f"R{name} {name}source {name} 600")
    return "\n".join(lines)


def deck(corner, icode, vcode, vmid, stop, hold=None, differential=None):
    codes = "\n".join(f"Vv{bit} v{bit} 0 {'{vdd}' if (vcode >> bit) & 1 else 0}" for bit in range(7))
    currents = "\n".join(f"Vi{bit} i{bit} 0 {'{vdd}' if (icode >> bit) & 1 else 0}" for bit in range(6))
    return f"""rdac kickback from the monitor slicer
{corner_header(corner)}
{output_capacitors(spice.leaf_netlist(["idac", "rdac", "strongarm_mon"]), hold, differential)}

* BENCH
.options rshunt=1e10
{bench_references(vmid)}
{codes}
{currents}
Vclock clocksource 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclock clocksource clk 50
{input_sources(vcode, vmid)}
Vt5 t5 0 {{vdd}}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
X2 v6 v5 v4 v3 v2 v1 v0 iout vmid refp refn vdd 0 rdac
Croutep refp 0 {{5f*wire_scale*cscale}}
Crouten refn 0 {{5f*wire_scale*cscale}}
X3 inp inn refp refn clk t5 t4 t3 t2 t1 t0 outp outn vdd 0 strongarm_mon
.control
set filetype=binary
tran 1p {stop} 0 2p
write kickback.raw v(refp) v(refn) v(vmid) v(clk) v(outp)
.endc
"""


def at_edges(time, signal, offset):
    """signal at each rising clock edge plus offset, over the last half of the run."""
    edges = START + np.arange(CYCLES // 2, CYCLES) * PERIOD + EDGE / 2 + offset
    return np.interp(edges, time, signal)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--icode", type=int, default=25)
    parser.add_argument("--vcode", type=int, default=127)
    parser.add_argument("--vmid", type=float, default=VMID)
    parser.add_argument("--hold", help="hold capacitors on refp and refn in place of 6f, for studies")
    parser.add_argument("--differential", help="a capacitor between refp and refn, for studies")
    args = parser.parse_args()
    stop = START + CYCLES * PERIOD
    wire = os.environ.get("SIGNOFF_WIRE_SCALE", "1")
    tag = capacitor_tag(args.hold, args.differential)
    folder = FOLDER / f"kickback_{args.corner}_i{args.icode}_v{args.vcode}_wire{wire}{tag}"
    spice.run(deck(args.corner, args.icode, args.vcode, args.vmid, stop, args.hold, args.differential), folder,
              "kickback", minutes=20, stop_time=stop)
    data = spice.read_raw(folder / "kickback.raw")
    time = data["time"]
    threshold = data["v(refp)"] - data["v(refn)"]
    common = (data["v(refp)"] + data["v(refn)"]) / 2 - data["v(vmid)"]
    quiet = float(np.interp(START - 50e-12, time, threshold))
    result = {"corner": args.corner, "icode": args.icode, "vcode": args.vcode, "quiet_threshold_mv": quiet * 1e3}
    for offset in (0.0, DECISION[args.corner], 10e-12):
        key = f"edge_plus_{offset * 1e12:.0f}ps"
        result[key] = {
            "threshold_shift_mv": [round(float(value - quiet) * 1e3, 4) for value in at_edges(time, threshold, offset)],
            "common_mode_mv": [round(float(value) * 1e3, 3) for value in at_edges(time, common, offset)],
        }
    settled = time > START + CYCLES // 2 * PERIOD
    result["ripple_mv"] = [float(np.min(threshold[settled]) - quiet) * 1e3, float(np.max(threshold[settled]) - quiet) * 1e3]
    result["common_mode_ripple_mv"] = [float(np.min(common[settled])) * 1e3, float(np.max(common[settled])) * 1e3]
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    decision = result[f"edge_plus_{DECISION[args.corner] * 1e12:.0f}ps"]
    prefix = f"kickback.{args.corner}.vcode{args.vcode}"
    print(f"{prefix}.quiet_threshold_mv = {quiet * 1e3:.3f}")
    for key in result:
        if key.startswith("edge_plus_"):
            shift = result[key]["threshold_shift_mv"]
            print(f"{prefix}.shift_{key}_worst_mv = {shift[int(np.argmax(np.abs(shift)))]:.3f}")
    print(f"{prefix}.shift_at_decision_worst_mv = {decision['threshold_shift_mv'][int(np.argmax(np.abs(decision['threshold_shift_mv'])))]:.3f}")
    print(f"{prefix}.common_mode_at_decision_mv = {np.mean(decision['common_mode_mv']):.2f}")
    print(f"{prefix}.ripple_differential_mv = {result['ripple_mv'][0]:.2f} {result['ripple_mv'][1]:.2f}")
    print(f"{prefix}.ripple_common_mode_mv = {result['common_mode_ripple_mv'][0]:.1f} {result['common_mode_ripple_mv'][1]:.1f}")


if __name__ == "__main__":
    main()
