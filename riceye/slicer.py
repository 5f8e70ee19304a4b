"""Slicer figures that the lane bench needs at its own corner."""

import sys

from riceye import spice

BENCHES = spice.ROOT / "benches" / "slicers"


def decision_offset(corner):
    """Decision instant of strongarm after its clock pin's rising crossing, in seconds."""
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    import decision

    _, offset = decision.measure(corner)
    if not -10e-12 < offset < 40e-12:
        raise spice.SimulationError(f"decision instant {offset * 1e12:.1f} ps after the clock pin is implausible")
    return offset
