"""Current DAC table over its 64 codes and output compliance."""

import argparse
import json

import numpy as np

from rdac_common import bench_references, FOLDER, bit_sources, corner_header, spice


def deck(corner, output_voltage):
    return f"""idac code table and compliance
{corner_header(corner)}
{spice.leaf_netlist(["idac"])}

* BENCH
* Without the shunt the sweep's operating point failed at the slow corner with the output
* held at 0.4896 V. It moves no current by more than a picoampere per node.
.options rshunt=1e10
{bench_references()}
Vcode icode 0 0
{bit_sources("i", "icode", 6)}
Vout iout 0 {output_voltage}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac

.control
set filetype=binary
dc vcode 0 63 1
write idac_table_{corner}.raw v(icode) i(vout)
alter vcode dc = 63
dc vout 0 0.6 0.005
write idac_compliance63_{corner}.raw v(iout) i(vout)
alter vcode dc = 0
dc vout 0 0.6 0.005
write idac_compliance0_{corner}.raw v(iout) i(vout)
.endc
"""


def compliance(raw_path, output_voltage):
    """Lowest output voltage at which the current is within 1 % of its value at output_voltage."""
    data = spice.read_raw(raw_path)
    volts = data["v(iout)"]
    current = -data["i(vout)"]
    reference = np.interp(output_voltage, volts, current)
    inside = np.abs(current / reference - 1) <= 0.01
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if first >= len(inside):
        raise ValueError(f"{raw_path}: current never within 1 % of its reference")
    return float(volts[first])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vout", type=float, default=0.5)
    args = parser.parse_args()
    folder = FOLDER / "idac"

    # The operating point did not converge with the output at 0.5 V at ff, 0.665 V, 105 C with
    # rscale 1.2, so a failed run is retried 2 mV away, as in the RDAC bench's own table.
    for shift in (0.0, 2e-3, -2e-3):
        output_voltage = args.vout + shift
        try:
            spice.run(deck(args.corner, output_voltage), folder, f"idac_{args.corner}", minutes=5)
            break
        except spice.SimulationError:
            continue
    else:
        raise spice.SimulationError(f"idac deck at {args.corner} failed at {args.vout} V and 2 mV either side")
    table = spice.read_raw(folder / f"idac_table_{args.corner}.raw")
    current = -table["i(vout)"]
    if len(current) != 64:
        raise ValueError("the code table does not hold 64 codes")
    steps = np.diff(current)
    lsb = (current[63] - current[0]) / 63
    result = {
        "corner": args.corner,
        "output_v": output_voltage,
        "current_code0_ua": current[0] * 1e6,
        "current_code25_ua": current[25] * 1e6,
        "current_code63_ua": current[63] * 1e6,
        "ratio_63_to_0": current[63] / current[0],
        "dnl_lsb_worst": float(np.max(np.abs(steps / lsb - 1))),
        "compliance_code63_v": compliance(folder / f"idac_compliance63_{args.corner}.raw", output_voltage),
        "compliance_code0_v": compliance(folder / f"idac_compliance0_{args.corner}.raw", output_voltage),
        "table_ua": [round(value * 1e6, 4) for value in current],
    }
    (folder / f"idac_{args.corner}.json").write_text(json.dumps(result, indent=1))
    for key, value in result.items():
        if key != "table_ua":
            print(f"{key:24s} {value}")


if __name__ == "__main__":
    main()
