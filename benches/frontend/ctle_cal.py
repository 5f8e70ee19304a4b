"""Operating points of the front end in normal operation and under calibration (mute and short)."""
import sys

from frontend_common import FOLDER, cells, corner_header, front_end, spice, supply

NODES = ["inp", "inn", "mid1p", "mid1n", "ctlep", "ctlen", "x1.srcp", "x1.srcn", "x2.srcp", "x2.srcn"]


def deck(corner, cal, differential, imbalance):
    level = "vdd" if cal else "vss"
    return f"""front end calibration operating points
{corner_header(corner)}
{cells()}
{supply()}
{front_end(cal=level)}
* bench transmitter at a static level, 50 ohm per pin
Vtxp txp 0 {0.45 + differential}
Vtxn txn 0 {0.45 - differential}
Rsp txp inp 50
Rsn txn inn 50
* stands for a CTLE1 output offset
Ioff mid1p vss {imbalance}
.control
op
print {" ".join(f"v({n})" for n in NODES)} i(vdd)
.endc
"""


def operating_point(corner, cal, differential, imbalance=0.0):
    name = f"cal_{corner}"
    log = spice.run(deck(corner, cal, differential, imbalance), FOLDER / corner, name)
    values = {}
    for line in log.splitlines():
        if " = " in line and line.strip().startswith(("v(", "i(")):
            key, value = line.split("=")
            values[key.strip() if key.strip().startswith('i(') else key.strip()[2:-1]] = float(value.split()[0])
    return values


def report(corner):
    print(f"corner {corner}")
    # differential is the pad level, +250 mV is a long run of ones from the bench transmitter
    cases = [("normal, 0 mV at pads", False, 0.0, 0.0),
             ("normal, +250 mV at pads", False, 0.25, 0.0),
             ("cal, 0 mV at pads", True, 0.0, 0.0),
             ("cal, +250 mV at pads", True, 0.25, 0.0),
             ("normal, 20 uA into mid1p", False, 0.0, 20e-6),
             ("cal, 20 uA into mid1p", True, 0.0, 20e-6)]
    for label, cal, differential, imbalance in cases:
        v = operating_point(corner, cal, differential, imbalance)
        print(f"  {label:26s} mid1 diff {(v['mid1p'] - v['mid1n']) * 1e3:8.2f} mV cm {(v['mid1p'] + v['mid1n']) / 2:.4f}"
              f"  ctle diff {(v['ctlep'] - v['ctlen']) * 1e3:8.2f} mV cm {(v['ctlep'] + v['ctlen']) / 2:.4f}"
              f"  tails {v['x1.srcp']:.3f} {v['x1.srcn']:.3f} {v['x2.srcp']:.3f}  vdd {-v['i(vdd)'] * 1e3:.3f} mA")


if __name__ == "__main__":
    report(sys.argv[1] if len(sys.argv) > 1 else "typical")
