"""Threshold of strongarm_mon against refp - refn, and its aux-to-main gain.

python benches/slicers/monitor.py --corner typical [--no-mux] [--main-ohms 600] [--reference-ohms 1000]

The main pair is driven as in the lane, from the CTLE output (600 ohm, 10 fF of route) through
mon_mux at select 0, and the aux pair like an RDAC tap (1 kohm with 5 fF of route). Kickback works against the input during integration in
proportion to the source resistance, so the gain ratio depends on the two resistances.
"""
import sys
import time

import numpy as np

import slicer_deck as bench

REFERENCES_MV = [-64, 0, 64]


def main(argv):
    corner = bench.corner_argument(argv)
    if "--common-mode" in argv:
        bench.INPUT_CM = float(argv[argv.index("--common-mode") + 1])
    if "--no-mux" in argv:
        bench.MONITOR_THROUGH_MUX = False
    if "--main-ohms" in argv:
        bench.CTLE_OHMS = float(argv[argv.index("--main-ohms") + 1])
    if "--reference-ohms" in argv:
        bench.REFERENCE_OHMS = float(argv[argv.index("--reference-ohms") + 1])
    started = time.process_time()
    references = [value * 1e-3 for value in REFERENCES_MV]
    thresholds = bench.switching_points(corner, "strongarm_mon", [32] * len(references), span=0.08,
                                        iterations=13, references=references, name=f"monitor_{corner}")
    for reference, threshold in zip(REFERENCES_MV, thresholds):
        print(f"monitor_threshold_ref{reference:+d}mv_mv = {threshold * 1e3:.3f}")
    gain = (thresholds[-1] - thresholds[0]) / (references[-1] - references[0])
    print(f"monitor_gain_ratio = {gain:.4f}")
    print(f"monitor_offset_code32_mv = {thresholds[REFERENCES_MV.index(0)] * 1e3:.3f}")
    print(f"cpu_seconds = {time.process_time() - started + bench.child_seconds():.0f}")


if __name__ == "__main__":
    main(sys.argv)
