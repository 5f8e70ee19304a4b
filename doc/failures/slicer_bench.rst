Slicer sign-off bench
=====================

The ``slicer`` bench (``riceye/slicer_bench.py``) runs copies of the lane's slicer
neighbourhood (CTLE2, the route, four ``strongarm``, ``mon_mux`` with ``strongarm_mon`` and the
three ``cml2cmos`` buffers) with the lane's own mismatch draw, 32 seeds a point. Each threshold
comes from two decisions, interpolated from the comparator imbalance. The failures below were met
while bringing it up at typical.

Latch outputs at mid-rail in the operating point
------------------------------------------------

The first decision of each late-phase slicer read 1.5 to 3 mV away from a bisection of the same
slicer.

- Cause: the operating point put the SR latch outputs at mid-rail, and they were still resolving
  during the first evaluation.
- Fix: the latch outputs are held at 0 in the operating point.

Gear integration at a 2 ps ceiling
----------------------------------

With gear integration at a 2 ps step ceiling a threshold read 1.4 mV off a 1 ps run.

- Cause: the integration method's error at that step, in the regeneration from which the
  threshold is interpolated.
- Fix: trapezoidal integration at a 2 ps ceiling.

Operating point with the draw applied
-------------------------------------

With the mismatch draw in the netlist from the start, the operating point took 395 gmin-stepping
iterations.

- Fix: the draw is stepped in after the operating point, as in the lane bench.

Found codes paired across codes
-------------------------------

To save a quarter of the CPU time, each found code was measured once and paired with an earlier
decision of the same slicer at another code. The residual read up to 0.9 mV off the paired
measurement at the found code.

- Cause: two decisions at different codes do not share one imbalance line closely enough.
- Fix: each found code is measured beside its neighbour across zero again, as before.

Cost per point
--------------

A point costs 8.3 to 9.7 CPU minutes over its 32 seeds (``signoff sim signoff/lane.toml slicer``
at typical, slow, slow_cold and fast, on a machine with a load average near 7), against the
3 minutes planned. It runs about 168 copies of 1.2 cycles each in decks of four copies. Larger
decks cost more per copy (about 3 s a copy at four, 4.6 s at sixteen, over 10 s at 74), so the
copies are not merged further. The figure stays on the pending list as ``slicer-bench-cpu``.
