"""Every vcode in turn, one code step a 1.2 ns word, checked against the string's own taps."""

import argparse
import json

import numpy as np

from rdac_common import bench_references, FOLDER, OUTPUT_LOADS, corner_header, spice

STEP = 1.2e-9
EDGE = 25e-12
SAMPLE = 10e-12
CODES = 128


def code_sources(icode):
    lines = []
    for bit in range(7):
        points = []
        for code in range(CODES):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            points += [f"{code * STEP + (EDGE if code else 0):.5e} {level}", f"{(code + 1) * STEP:.5e} {level}"]
        lines.append(f"Vcode{bit} vsrc{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rcode{bit} vsrc{bit} v{bit} 500")
    for bit in range(6):
        lines.append(f"Vicode{bit} i{bit} 0 {'{vdd}' if (icode >> bit) & 1 else '0'}")
    return "\n".join(lines)


def tap(code):
    return f"v(x2.xgroup{code // 8}.tap{code % 8})"


def deck(corner, icode):
    taps = " ".join(tap(code) for code in range(CODES))
    return f"""rdac code walk
{corner_header(corner)}
{spice.leaf_netlist(["idac", "rdac"])}

* BENCH
.options rshunt=1e10
{bench_references()}
{code_sources(icode)}
X1 i5 i4 i3 i2 i1 i0 nref iout vdd 0 idac
X2 v6 v5 v4 v3 v2 v1 v0 iout vmid refp refn vdd 0 rdac
{OUTPUT_LOADS}
.control
set filetype=binary
tran 1p {CODES * STEP} 0 5p
write codes.raw v(refp) v(refn) {taps}
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--icode", type=int, default=25)
    args = parser.parse_args()
    folder = FOLDER / f"codes_{args.corner}_i{args.icode}"
    spice.run(deck(args.corner, args.icode), folder, "codes", minutes=20, stop_time=CODES * STEP)
    data = spice.read_raw(folder / "codes.raw")
    time = data["time"]
    errors = []
    for code in range(CODES):
        at = (code + 1) * STEP - SAMPLE
        error_p = np.interp(at, time, data["v(refp)"]) - np.interp(at, time, data[tap(code)])
        error_n = np.interp(at, time, data["v(refn)"]) - np.interp(at, time, data[tap(CODES - 1 - code)])
        errors.append(max(abs(error_p), abs(error_n)))
    worst = int(np.argmax(errors))
    result = {"corner": args.corner, "icode": args.icode, "worst_error_mv": errors[worst] * 1e3, "worst_code": worst,
              "error_mv": [round(value * 1e3, 4) for value in errors]}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    print(f"{args.corner}: worst output error against its tap {errors[worst] * 1e3:.4f} mV at code {worst}, "
          f"{SAMPLE * 1e12:.0f} ps before the next code")


if __name__ == "__main__":
    main()
