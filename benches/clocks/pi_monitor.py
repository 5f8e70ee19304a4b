"""Monitor core against hcode, fed from the I and Q cores, at two pi_code values."""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import clocks
from clocks import PERIOD, STEP, spice

CYCLES = 3
CHANGE_LEAD = 0.1e-9
# A code change reaches the output within a cycle plus SETTLE and never before REGISTER_LATENCY.
SETTLE = 0.12e-9
REGISTER_LATENCY = 15e-12
START = 0.6e-9
NEXT_STAGE = 1.5e-15


def deck(corner, pi_code, hcodes, name):
    window = CYCLES * PERIOD
    schedule = [(START - CHANGE_LEAD + index * window, code) for index, code in enumerate(hcodes)]
    stop = START + len(hcodes) * window
    return f"""monitor core against hcode
{spice.header(corner)}
{spice.leaf_netlist(["clk_rx", "pi_core"])}
{clocks.supplies(corner)}
{clocks.code_sources("p", pi_code)}
{clocks.code_sources("q", pi_code + 16)}
{clocks.code_pwl("h", schedule)}
Xrx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss clk_rx
Xi ip in qp qn p5 p4 p3 p2 p1 p0 iclkp iclkn nbias vdd vss pi_core
Xq ip in qp qn q5 q4 q3 q2 q1 q0 qclkp qclkn nbias vdd vss pi_core
Xm iclkp iclkn qclkp qclkn h5 h4 h3 h2 h1 h0 mclkp mclkn nbias vdd vss pi_core

* CML2CMOS INPUTS
Cnext_ip iclkp vss {NEXT_STAGE}
Cnext_in iclkn vss {NEXT_STAGE}
Cnext_qp qclkp vss {NEXT_STAGE}
Cnext_qn qclkn vss {NEXT_STAGE}
Cnext_mp mclkp vss {NEXT_STAGE}
Cnext_mn mclkn vss {NEXT_STAGE}

.option rshunt=1e10
.tran 1p {stop:.6e} 0 1p
.control
set filetype=binary
run
write {name}.raw v(iclkp) v(iclkn) v(qclkp) v(qclkn) v(mclkp) v(mclkn)
.endc
""", stop


def measure(data, hcodes):
    time = data["time"]
    data_clock = clocks.crossings(time, data["v(iclkp)"] - data["v(iclkn)"])
    edge_clock = clocks.crossings(time, data["v(qclkp)"] - data["v(qclkn)"])
    monitor = data["v(mclkp)"] - data["v(mclkn)"]
    rows = []
    for index, code in enumerate(hcodes):
        change = START - CHANGE_LEAD + index * CYCLES * PERIOD
        begin, end = change + PERIOD + SETTLE, change + CYCLES * PERIOD + REGISTER_LATENCY
        inside = (time >= begin) & (time < end)
        rising = clocks.crossings(time[inside], monitor[inside])
        if not 1 <= rising.size <= 3:
            raise ValueError(f"hcode {code}: {rising.size} rising crossings in the window")
        window = (edge_clock >= begin) & (edge_clock < end)
        if not np.any(window):
            raise ValueError(f"hcode {code}: no Q core crossing in two cycles")
        rows.append({"hcode": code, "monitor_after_i": float(clocks.phase_after(data_clock, rising)),
                     "q_after_i": float(clocks.phase_after(data_clock, edge_clock[window]))})
    return rows


def run_one(corner, pi_code, hcodes, simulate=True):
    name = f"monitor_p{pi_code}"
    text, stop = deck(corner, pi_code, hcodes, name)
    if simulate:
        spice.run(text, clocks.BUILD / corner, name, 120, stop)
    return measure(spice.read_raw(clocks.BUILD / corner / f"{name}.raw"), hcodes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--pi-codes", default="0,21")
    parser.add_argument("--stride", type=int, default=4)
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of the last run")
    args = parser.parse_args()
    pi_codes = [int(word) for word in args.pi_codes.split(",")]
    if len(pi_codes) != 2:
        raise SystemExit("give exactly two pi_code values")
    hcodes = list(range(0, 64, args.stride))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda code: run_one(args.corner, code, hcodes, not args.measure_only), pi_codes))
    first = np.array([row["monitor_after_i"] for row in results[0]])
    second = np.array([row["monitor_after_i"] for row in results[1]])
    difference = np.mod(second - first + PERIOD / 2, PERIOD) - PERIOD / 2
    codes = np.array(hcodes)
    ideal = first[0] + codes * STEP
    error = (np.mod(first - ideal + PERIOD / 2, PERIOD) - PERIOD / 2) / STEP
    summary = {
        "corner": args.corner,
        "pi_codes": pi_codes,
        "largest_difference_between_pi_codes_ps": float(np.abs(difference).max() * 1e12),
        "largest_difference_between_pi_codes_steps": float(np.abs(difference).max() / STEP),
        "monitor_inl_max_steps": float(np.abs(error - error.mean()).max()),
        "q_after_i_ps": [float(np.mean([row["q_after_i"] for row in part]) * 1e12) for part in results],
    }
    (clocks.BUILD / args.corner / "monitor.json").write_text(
        json.dumps({"summary": summary, "rows": results}, indent=1))
    for code, a, b, d, e in zip(hcodes, first, second, difference, error - error.mean()):
        print(f"hcode {code:2d} M-I {a * 1e12:7.2f} ps (pi {pi_codes[0]}) {b * 1e12:7.2f} ps (pi {pi_codes[1]}) "
              f"difference {d * 1e12:+.2f} ps  inl {e:+.2f} steps")
    for key, value in summary.items():
        print(key, value)


if __name__ == "__main__":
    main()
