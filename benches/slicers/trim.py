"""Offset against trim code of strongarm or strongarm_mon, with its step and range.

python benches/slicers/trim.py --corner typical [--cell strongarm_mon] [--codes carries] [--common-mode 0.54]
python benches/slicers/trim.py --corner slow --settle

The offset is the input differential at which outp flips. A code above 32 raises it.
"""
import csv
import os
import sys
import time
from pathlib import Path

import numpy as np

import slicer_deck as bench

SPAN = 0.05
ITERATIONS = 12
CARRY_CODES = [0, 1, 7, 8, 15, 16, 23, 24, 30, 31, 32, 33, 34, 39, 40, 47, 48, 55, 56, 62, 63]
SETTLE_CODES = [0, 63, 0, 63, 32, 0, 32, 63]


def option(argv, name, default):
    return argv[argv.index(name) + 1] if name in argv else default


def settling(corner, cell):
    """Largest threshold change between a decision one cycle after a code change and one three cycles after.

    Every code in SETTLE_CODES follows a jump across half or all of the range.
    """
    references = [0.0] * len(SETTLE_CODES) if cell == "strongarm_mon" else None
    early, late = (bench.switching_points(corner, cell, SETTLE_CODES, span=SPAN, iterations=ITERATIONS,
                                          references=references, hold=hold, name=f"settle{hold}_{cell}_{corner}")
                   for hold in (2, 4))
    return np.max(np.abs(early - late))


def main(argv):
    corner = bench.corner_argument(argv)
    bench.lane_drive(corner, argv)
    cell = option(argv, "--cell", "strongarm")
    if "--settle" in argv:
        started = time.process_time()
        print(f"trim_settling_error_mv = {settling(corner, cell) * 1e3:.3f}")
        print(f"cpu_seconds = {time.process_time() - started + bench.child_seconds():.0f}")
        return
    codes = list(range(64)) if option(argv, "--codes", "all") == "all" else CARRY_CODES
    started = time.process_time()
    references = [0.0] * len(codes) if cell == "strongarm_mon" else None
    offsets = bench.switching_points(corner, cell, codes, span=SPAN, iterations=ITERATIONS,
                                     references=references, name=f"trim_{cell}_{corner}")
    resolution = 2 * SPAN / 2 ** ITERATIONS

    folder = Path(os.environ.get("SIGNOFF_DIR", bench.RUN_FOLDER))
    with open(folder / f"trim_{cell}_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "offset_mv"])
        for code, offset in zip(codes, offsets):
            writer.writerow([code, f"{offset * 1e3:.3f}"])

    steps = [(offsets[index + 1] - offsets[index]) / (codes[index + 1] - codes[index])
             for index in range(len(codes) - 1) if codes[index + 1] - codes[index] == 1]
    print(f"trim_offset_code32_mv = {offsets[codes.index(32)] * 1e3:.3f}")
    print(f"trim_range_low_mv = {offsets[codes.index(0)] * 1e3:.2f}")
    print(f"trim_range_high_mv = {offsets[codes.index(63)] * 1e3:.2f}")
    middle = offsets[codes.index(32)]
    print(f"trim_range_mv = {min(middle - offsets[codes.index(0)], offsets[codes.index(63)] - middle) * 1e3:.2f}")
    print(f"trim_step_max_mv = {max(steps) * 1e3:.3f}")
    print(f"trim_step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"trim_monotonic = {int(min(steps) > 0)}")
    print(f"trim_resolution_mv = {resolution * 1e3:.3f}")
    print(f"cpu_seconds = {time.process_time() - started + bench.child_seconds():.0f}")


if __name__ == "__main__":
    main(sys.argv)
