"""Output phase, swing and common mode of the I core against code, fed by clk_rx."""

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
START = 0.5e-9
CORE_INPUT = 1.5e-15
NEXT_STAGE = 1.5e-15


def deck(corner, codes, name):
    window = CYCLES * PERIOD
    schedule = [(START - CHANGE_LEAD + index * window, code) for index, code in enumerate(codes)]
    stop = START + len(codes) * window
    return f"""interpolator phase against code
{spice.header(corner)}
{spice.leaf_netlist(["clk_rx", "pi_core"])}
{clocks.supplies(corner)}
{clocks.code_pwl("g", schedule)}
Vsupply_rx vdd_rx 0 {{vdd}}
Xrx ckip ckin ckqp ckqn ip in qp qn nbias vdd_rx vss clk_rx
Xcore ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss pi_core

* LOADS
* The Q core on the receiver outputs, and the monitor core and a cml2cmos on the core outputs.
Cqcore_ip ip vss {CORE_INPUT}
Cqcore_in in vss {CORE_INPUT}
Cqcore_qp qp vss {CORE_INPUT}
Cqcore_qn qn vss {CORE_INPUT}
Cnext_p outp vss {CORE_INPUT + NEXT_STAGE}
Cnext_n outn vss {CORE_INPUT + NEXT_STAGE}

.option rshunt=1e10
.tran 1p {stop:.6e} 0 1p
.control
set filetype=binary
run
write {name}.raw v(ip) v(in) v(outp) v(outn) i(vsupply) i(vsupply_rx)
.endc
""", stop


def measure(data, codes):
    time = data["time"]
    reference = clocks.crossings(time, data["v(ip)"] - data["v(in)"])
    difference = data["v(outp)"] - data["v(outn)"]
    rows = []
    for index, code in enumerate(codes):
        change = START - CHANGE_LEAD + index * CYCLES * PERIOD
        begin, end = change + PERIOD + SETTLE, change + CYCLES * PERIOD + REGISTER_LATENCY
        inside = (time >= begin) & (time < end)
        rising = clocks.crossings(time[inside], difference[inside])
        falling = clocks.crossings(time[inside], difference[inside], rising=False)
        if not 1 <= rising.size <= 3 or not 1 <= falling.size <= 3:
            raise ValueError(f"code {code}: {rising.size} rising and {falling.size} falling crossings in the window")
        delay_rise = clocks.phase_after(reference, rising)
        delay_fall = (clocks.phase_after(reference, falling) - PERIOD / 2) % PERIOD
        positive = data["v(outp)"][inside]
        negative = data["v(outn)"][inside]
        rows.append({
            "code": code,
            "delay": float(delay_rise),
            "delay_fall": float(delay_fall),
            "swing": float(0.5 * (np.ptp(positive) + np.ptp(negative))),
            "common_mode": float(0.5 * (positive.mean() + negative.mean())),
            "supply": float(-data["i(vsupply)"][inside].mean()),
            "supply_rx": float(-data["i(vsupply_rx)"][inside].mean()),
        })
    return rows


def linearity(delays):
    """INL (mean removed) and DNL in steps, for delays of codes 0..63 in seconds."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != 64:
        raise ValueError("linearity needs the delays of all 64 codes")
    unwrapped = delays[0] + np.mod(delays - delays[0] - np.arange(64) * STEP + PERIOD / 2, PERIOD) \
        - PERIOD / 2 + np.arange(64) * STEP
    error = (unwrapped - unwrapped[0]) / STEP - np.arange(64)
    inl = error - error.mean()
    steps = np.diff(np.append(unwrapped, unwrapped[0] + PERIOD)) / STEP
    return inl, steps - 1


def run_part(corner, codes, part, simulate=True):
    name = f"phase_{part}"
    text, stop = deck(corner, codes, name)
    if simulate:
        spice.run(text, clocks.BUILD / corner, name, 120, stop)
    data = spice.read_raw(clocks.BUILD / corner / f"phase_{part}.raw")
    return measure(data, codes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of the last run")
    parser.add_argument("--first-quadrant", action="store_true",
                        help="codes 0 to 16 in one run, for a quick look at another corner")
    args = parser.parse_args()
    if args.first_quadrant:
        rows = run_part(args.corner, list(range(17)), "quadrant0", not args.measure_only)
        delays = np.array([row["delay"] for row in rows])
        steps = np.diff(delays) / STEP
        error = (delays - delays[0]) / STEP - np.arange(17) * (delays[-1] - delays[0]) / (16 * STEP)
        for row, step in zip(rows, np.append(steps, np.nan)):
            print(f"code {row['code']:2d} delay {row['delay'] * 1e12:7.2f} ps step {step:5.2f} "
                  f"swing {row['swing']:.3f} V cm {row['common_mode']:.3f} V")
        print(f"{args.corner} quadrant 0: span {(delays[-1] - delays[0]) / STEP:.2f} steps, "
              f"steps {steps.min():.2f} to {steps.max():.2f}, endpoint INL {error.min():+.2f} to {error.max():+.2f} steps, "
              f"swing {min(row['swing'] for row in rows):.3f} to {max(row['swing'] for row in rows):.3f} V, "
              f"common mode {min(row['common_mode'] for row in rows):.3f} to "
              f"{max(row['common_mode'] for row in rows):.3f} V, core {rows[0]['supply'] * 1e3:.3f} mA, "
              f"clk_rx {rows[0]['supply_rx'] * 1e3:.3f} mA")
        return
    parts = [list(range(0, 32)), list(range(32, 64))]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda item: run_part(args.corner, item[1], item[0], not args.measure_only), enumerate(parts)))
    rows = [row for part in results for row in part]
    inl, dnl = linearity([row["delay"] for row in rows])
    inl_fall, dnl_fall = linearity([row["delay_fall"] for row in rows])
    for row, a, b in zip(rows, inl, dnl):
        row["inl"], row["dnl"] = float(a), float(b)
    summary = {
        "corner": args.corner,
        "delay_code0_ps": rows[0]["delay"] * 1e12,
        "inl_max_steps": float(np.abs(inl).max()),
        "dnl_min_steps": float(dnl.min()),
        "dnl_max_steps": float(dnl.max()),
        "inl_fall_max_steps": float(np.abs(inl_fall).max()),
        "dnl_fall_min_steps": float(dnl_fall.min()),
        "swing_min_v": min(row["swing"] for row in rows),
        "swing_max_v": max(row["swing"] for row in rows),
        "common_mode_min_v": min(row["common_mode"] for row in rows),
        "common_mode_max_v": max(row["common_mode"] for row in rows),
        "core_supply_ma": float(np.mean([row["supply"] for row in rows]) * 1e3),
        "clk_rx_supply_ma": float(np.mean([row["supply_rx"] for row in rows]) * 1e3),
    }
    (clocks.BUILD / args.corner / "phase.json").write_text(json.dumps({"summary": summary, "codes": rows}, indent=1))
    for row in rows:
        print(f"code {row['code']:2d} delay {row['delay'] * 1e12:7.2f} ps inl {row['inl']:+.2f} "
              f"dnl {row['dnl']:+.2f} swing {row['swing']:.3f} V cm {row['common_mode']:.3f} V")
    for key, value in summary.items():
        print(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}")


if __name__ == "__main__":
    main()
