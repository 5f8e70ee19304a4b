"""Monitor core against hcode in the lane's clock path, at several pi_code values."""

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
SAVED = ["v(pii_p)", "v(pii_n)", "v(piq_p)", "v(piq_n)", "v(pim_p)", "v(pim_n)", "v(clki)", "v(clkm)"]


def deck(corner, pi_code, hcodes, name):
    window = CYCLES * PERIOD
    schedule = [(START - CHANGE_LEAD + index * window, code) for index, code in enumerate(hcodes)]
    stop = START + len(hcodes) * window
    sources = clocks.code_sources("p", pi_code) + clocks.code_sources("q", pi_code + 16) + clocks.code_pwl("h", schedule)
    return clocks.lane_deck("monitor core against hcode", corner, sources, stop, name, SAVED), stop


def measure(data, hcodes, vdd):
    time = data["time"]
    data_clock = clocks.crossings(time, data["v(pii_p)"] - data["v(pii_n)"])
    edge_clock = clocks.crossings(time, data["v(piq_p)"] - data["v(piq_n)"])
    data_cmos = clocks.crossings(time, data["v(clki)"] - vdd / 2)
    monitor = data["v(pim_p)"] - data["v(pim_n)"]
    rows = []
    for index, code in enumerate(hcodes):
        change = START - CHANGE_LEAD + index * CYCLES * PERIOD
        begin, end = change + PERIOD + SETTLE, change + CYCLES * PERIOD + REGISTER_LATENCY
        inside = (time >= begin) & (time < end)
        rising = clocks.crossings(time[inside], monitor[inside])
        cmos = clocks.crossings(time[inside], data["v(clkm)"][inside] - vdd / 2)
        if not 1 <= rising.size <= 3 or cmos.size == 0:
            raise ValueError(f"hcode {code}: {rising.size} rising crossings in the window")
        window = (edge_clock >= begin) & (edge_clock < end)
        if not np.any(window):
            raise ValueError(f"hcode {code}: no Q core crossing in two cycles")
        rows.append({"hcode": code,
                     "monitor_after_i": float(clocks.phase_after(data_clock, rising)),
                     "monitor_after_i_cmos": float(clocks.phase_after(data_cmos, cmos)),
                     "q_after_i": float(clocks.phase_after(data_clock, edge_clock[window])),
                     "swing_m": clocks.differential_peak(data["v(pim_p)"][inside], data["v(pim_n)"][inside])})
    return rows


def run_one(corner, pi_code, hcodes, simulate=True):
    name = f"monitor_p{pi_code}"
    folder = clocks.BUILD / corner
    text, stop = deck(corner, pi_code, hcodes, name)
    if simulate:
        spice.run(text, folder, name, 120, stop)
    return measure(spice.read_raw(folder / f"{name}.raw"), hcodes, spice.corners()[corner]["vdd"])


def spread(offsets):
    """Peak-to-peak of M - I over pi_code for each hcode, in seconds; rows are pi_codes."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[0] < 2:
        raise ValueError("spread needs M - I at two pi_code values or more")
    centred = np.mod(offsets - offsets[0] + PERIOD / 2, PERIOD) - PERIOD / 2
    return centred.max(axis=0) - centred.min(axis=0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--pi-codes", default="0,11,21,32,42,53")
    parser.add_argument("--stride", type=int, default=4)
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of the last run")
    args = parser.parse_args()
    pi_codes = [int(word) for word in args.pi_codes.split(",")]
    hcodes = list(range(0, 64, args.stride))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda code: run_one(args.corner, code, hcodes, not args.measure_only), pi_codes))
    offsets = np.array([[row["monitor_after_i"] for row in part] for part in results])
    offsets_cmos = np.array([[row["monitor_after_i_cmos"] for row in part] for part in results])
    widths = spread(offsets)
    widths_cmos = spread(offsets_cmos)
    first = offsets[0]
    codes = np.array(hcodes)
    error = (np.mod(first - first[0] - codes * STEP + PERIOD / 2, PERIOD) - PERIOD / 2) / STEP
    summary = {
        "corner": args.corner,
        "pi_codes": pi_codes,
        "stride": args.stride,
        "m_minus_i_spread_max_ps": float(widths.max() * 1e12),
        "m_minus_i_spread_max_steps": float(widths.max() / STEP),
        "m_minus_i_spread_cmos_max_steps": float(widths_cmos.max() / STEP),
        "monitor_inl_max_steps": float(np.abs(error - error.mean()).max()),
        "swing_m_min_v": float(min(row["swing_m"] for part in results for row in part)),
        "q_after_i_ps": [float(np.mean([row["q_after_i"] for row in part]) * 1e12) for part in results],
    }
    (clocks.BUILD / args.corner / "monitor.json").write_text(
        json.dumps({"summary": summary, "rows": results}, indent=1))
    for index, code in enumerate(hcodes):
        values = " ".join(f"{offsets[row, index] * 1e12:7.2f}" for row in range(len(pi_codes)))
        print(f"hcode {code:2d} M-I {values} ps spread {widths[index] / STEP:.2f} steps "
              f"(cmos {widths_cmos[index] / STEP:.2f}) inl {error[index] - error.mean():+.2f}")
    for key, value in summary.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
