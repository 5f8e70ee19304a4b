import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "clocks"))
import clocks  # noqa: E402
from clocks import spice  # noqa: E402

START = 2.0e-9  # the clock benches start from zero and settle for 2 ns


def receiver_figures(time, positive, negative, start=START):
    """Single-ended peak-to-peak swing, differential peak and common mode of a clk_rx output pair."""
    time = np.asarray(time)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples after {start * 1e9:.1f} ns")
    positive = np.asarray(positive)[inside]
    negative = np.asarray(negative)[inside]
    return {"swing_pp_v": float(np.ptp(positive)),
            "differential_peak_v": clocks.differential_peak(positive, negative),
            "common_mode_v": float(np.mean((positive + negative) / 2))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--run", default="phase_quadrant0", help="raw file of a pi_phase.py run at the corner")
    parser.add_argument("--folder", default=str(clocks.BUILD), help="the clock benches' build folder")
    arguments = parser.parse_args()
    path = Path(arguments.folder) / arguments.corner / f"{arguments.run}.raw"
    if not path.exists():
        raise SystemExit(f"{path} is missing; run pi_phase.py --corner {arguments.corner} first")
    data = spice.read_raw(path)
    if "v(ci_p)" not in data or "v(ci_n)" not in data:
        raise SystemExit(f"{path} holds no clk_rx I output")
    for name, value in receiver_figures(data["time"], data["v(ci_p)"], data["v(ci_n)"]).items():
        print(f"clk_rx_i_{name} = {value:.4f}")


if __name__ == "__main__":
    main()
