"""Output phase, swing and common mode of the I and Q cores against pi_code, in the lane's clock path."""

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
START = 2.0e-9
SAVED = ["v(ci_p)", "v(ci_n)", "v(pii_p)", "v(pii_n)", "v(piq_p)", "v(piq_n)", "v(pim_p)", "v(pim_n)",
         "v(clki)", "v(clkq)", "i(vsupply_i)", "i(vsupply_q)", "i(vsupply_m)"]


def deck(corner, codes, name, hcode=0):
    window = CYCLES * PERIOD
    schedule = [(START - CHANGE_LEAD + index * window, code) for index, code in enumerate(codes)]
    stop = START + len(codes) * window
    sources = (clocks.code_pwl("p", schedule) + clocks.code_pwl("q", [(t, c + 16) for t, c in schedule])
               + clocks.code_sources("h", hcode))
    return clocks.lane_deck("interpolator phase against code", corner, sources, stop, name, SAVED), stop


def measure(data, codes, vdd):
    time = data["time"]
    reference = clocks.crossings(time, data["v(ci_p)"] - data["v(ci_n)"])
    difference = data["v(pii_p)"] - data["v(pii_n)"]
    rows = []
    for index, code in enumerate(codes):
        change = START - CHANGE_LEAD + index * CYCLES * PERIOD
        begin, end = change + PERIOD + SETTLE, change + CYCLES * PERIOD + REGISTER_LATENCY
        inside = (time >= begin) & (time < end)
        rising = clocks.crossings(time[inside], difference[inside])
        falling = clocks.crossings(time[inside], difference[inside], rising=False)
        if not 1 <= rising.size <= 3 or not 1 <= falling.size <= 3:
            raise ValueError(f"code {code}: {rising.size} rising and {falling.size} falling crossings in the window")
        cmos = clocks.crossings(time[inside], data["v(clki)"][inside] - vdd / 2)
        edge = clocks.crossings(time[inside], data["v(piq_p)"][inside] - data["v(piq_n)"][inside])
        if cmos.size == 0 or edge.size == 0:
            raise ValueError(f"code {code}: no clki or Q core crossing in the window")
        positive = data["v(pii_p)"][inside]
        negative = data["v(pii_n)"][inside]
        rows.append({
            "code": code,
            "delay": float(clocks.phase_after(reference, rising)),
            "delay_fall": float((clocks.phase_after(reference, falling) - PERIOD / 2) % PERIOD),
            "delay_cmos": float(clocks.phase_after(reference, cmos)),
            "q_after_i": float(clocks.phase_after(rising, edge)),
            "swing": clocks.differential_peak(positive, negative),
            "swing_q": clocks.differential_peak(data["v(piq_p)"][inside], data["v(piq_n)"][inside]),
            "swing_m": clocks.differential_peak(data["v(pim_p)"][inside], data["v(pim_n)"][inside]),
            "common_mode": float(0.5 * (positive.mean() + negative.mean())),
            "supply": float(-data["i(vsupply_i)"][inside].mean()),
            "supply_three": float(-(data["i(vsupply_i)"] + data["i(vsupply_q)"] + data["i(vsupply_m)"])[inside].mean()),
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
    folder = clocks.BUILD / corner
    text, stop = deck(corner, codes, name)
    if simulate:
        spice.run(text, folder, name, 120, stop)
    data = spice.read_raw(folder / f"{name}.raw")
    return measure(data, codes, spice.corners()[corner]["vdd"])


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
        (clocks.BUILD / args.corner / "phase_quadrant0.json").write_text(json.dumps(rows, indent=1))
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
              f"{max(row['common_mode'] for row in rows):.3f} V, core {np.mean([r['supply'] for r in rows]) * 1e3:.3f} mA")
        return
    parts = [list(range(0, 32)), list(range(32, 64))]
    with ThreadPoolExecutor(max_workers=min(2, args.jobs)) as pool:
        results = list(pool.map(lambda item: run_part(args.corner, item[1], item[0], not args.measure_only),
                                enumerate(parts)))
    rows = [row for part in results for row in part]
    inl, dnl = linearity([row["delay"] for row in rows])
    inl_fall, dnl_fall = linearity([row["delay_fall"] for row in rows])
    inl_cmos, dnl_cmos = linearity([row["delay_cmos"] for row in rows])
    for row, a, b in zip(rows, inl, dnl):
        row["inl"], row["dnl"] = float(a), float(b)
    q_after_i = np.array([row["q_after_i"] for row in rows])
    summary = {
        "corner": args.corner,
        "delay_code0_ps": rows[0]["delay"] * 1e12,
        "inl_max_steps": float(np.abs(inl).max()),
        "dnl_min_steps": float(dnl.min()),
        "dnl_max_steps": float(dnl.max()),
        "inl_fall_max_steps": float(np.abs(inl_fall).max()),
        "dnl_fall_min_steps": float(dnl_fall.min()),
        "inl_cmos_max_steps": float(np.abs(inl_cmos).max()),
        "q_after_i_min_ps": float(q_after_i.min() * 1e12),
        "q_after_i_max_ps": float(q_after_i.max() * 1e12),
        "swing_min_v": min(row["swing"] for row in rows),
        "swing_max_v": max(row["swing"] for row in rows),
        "swing_q_min_v": min(row["swing_q"] for row in rows),
        "swing_m_min_v": min(row["swing_m"] for row in rows),
        "common_mode_min_v": min(row["common_mode"] for row in rows),
        "common_mode_max_v": max(row["common_mode"] for row in rows),
        "core_supply_ma": float(np.mean([row["supply"] for row in rows]) * 1e3),
        "three_cores_supply_ma": float(np.mean([row["supply_three"] for row in rows]) * 1e3),
    }
    (clocks.BUILD / args.corner / "phase.json").write_text(json.dumps({"summary": summary, "codes": rows}, indent=1))
    for row in rows:
        print(f"code {row['code']:2d} delay {row['delay'] * 1e12:7.2f} ps inl {row['inl']:+.2f} "
              f"dnl {row['dnl']:+.2f} swing {row['swing']:.3f} V cm {row['common_mode']:.3f} V")
    for key, value in summary.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
