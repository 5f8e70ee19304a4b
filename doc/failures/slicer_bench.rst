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

A point cost 8.3 to 9.7 CPU minutes over its 32 seeds (``signoff sim signoff/lane.toml slicer``
at typical, slow, slow_cold and fast, on a machine with a load average near 7), against the
3 minutes planned. It runs about 170 copies of 1.2 cycles each in decks of four copies.

- Cause: about a third of each deck went into its operating point. Newton from a zero start
  failed on every deck, and dynamic gmin stepping took about 240 iterations, against about 410
  for the whole transient.
- Fix: every deck starts its operating point from node voltages of four nominal copies at codes
  0, 31, 32 and 63, found once a point (a trim unit's nodes depend on bit 5 and on its own bit).
  The operating point then takes 4 to 9 iterations and ends at the same solution.

Three smaller changes came with it:

- Each deck stops 3 ps after the read window of the last clock crossing it reads, with the
  crossings taken from the kickback run. Decks of nominal monitor copies stop near 105 ps,
  the others near 198 ps instead of 202 ps at slow_cold.
- The lane's draw of each instance and seed is made once a point.
- The trim search's testbench assigns each word once, which cuts its Icarus run by about a tenth.

With the guess, the CPU time per copy no longer grows with the deck (19.4 s for one deck of
eight copies against 19.1 s for two of four, slow_cold), so decks stay at four copies.

The table compares the previous bench (commit 16bd5d2) with this one (commit 89b3016) at the
same corner, seeds and cells, both run as ``python -m riceye.slicer_bench --corner CORNER
--wire-scale 1`` on transistors with one ngspice thread, at a load average of 4 to 7 on eight
cores. CPU time is in seconds.

+-------------------------+-----------------+-----------------+-----------------+-----------------+
| figure                  | slow_cold, old  | slow_cold, new  | fast, old       | fast, new       |
+=========================+=================+=================+=================+=================+
| cpu_seconds_point       | 645             | 405             | 539             | 375             |
+-------------------------+-----------------+-----------------+-----------------+-----------------+
| data_residual_mv        | 0.556           | 0.556           | 0.686           | 0.685           |
+-------------------------+-----------------+-----------------+-----------------+-----------------+
| edge_residual_mv        | 0.510           | 0.510           | 0.749           | 0.749           |
+-------------------------+-----------------+-----------------+-----------------+-----------------+
| monitor_residual_mv     | 0.472           | 0.472           | 0.733           | 0.733           |
+-------------------------+-----------------+-----------------+-----------------+-----------------+
| trim_range_sigma        | 3.496           | 3.495           | 5.043           | 5.051           |
+-------------------------+-----------------+-----------------+-----------------+-----------------+

The guess and the draws leave every decision as it was. Copies that read only early slicers go
to the last decks of a round, so the other decks hold the same copies as before. The residuals
agree to 0.001 mV and trim_range_sigma to 0.2 %. A far threshold read in a short deck of its own
can still move, because the deck takes other time steps, and one monitor threshold at fast moved
by 0.4 mV (from -27.02 to -26.63 mV), the size of the 2 ps step's own error noted above.
With the trim polarity fault applied, the new bench gives data_residual_mv = 51.2 and
edge_residual_mv = 56.0 at fast, far above 12 mV.

The point still costs about two and a half times the plan, so ``slicer-bench-cpu`` stays on
the pending list. Cheaper readings of a threshold did not hold the previous figures:

+------------------------------------------------------------+------------------------------------+
| trial (slow_cold decks)                                    | effect on thresholds               |
+============================================================+====================================+
| 3 ps step ceiling instead of 2 ps                          | up to 0.65 mV, 28 % fewer points   |
+------------------------------------------------------------+------------------------------------+
| draw in the operating point, no staging                    | up to 0.15 mV, 3.5 % fewer points  |
+------------------------------------------------------------+------------------------------------+
| looser vntol, abstol or reltol                             | no fewer Newton iterations         |
+------------------------------------------------------------+------------------------------------+
| far threshold from one new decision and the nearer         | up to 1.1 mV                       |
| first-round decision                                       |                                    |
+------------------------------------------------------------+------------------------------------+
| found code from one decision, slope from the untrimmed     | up to 1.4 mV (read at 0.2 vdd),    |
| pair at code 32                                            | 2.8 mV (read at 0.05 vdd)          |
+------------------------------------------------------------+------------------------------------+

A pair's threshold depends on where its two decisions sit by up to about 1 mV, so any reading
with fewer decisions is a different measurement, not a faster one. A further step needs fewer
copies per point, for example a cheaper first estimate that removes the far and end refinements,
checked against this bench at every corner.

Monitor thresholds out of order at fast
---------------------------------------

In the whole CI run at commit edcf9a7, the first with the monitor's 20-fin ``slvt`` latch, the
monitor residual at fast was 2.41 mV against 0.46 to 0.57 mV at the other corners. Seed 31's
monitor read -4.15, -2.73, +2.41, +5.04 and +3.83 mV at trim codes 45 to 49. The step from 46 to
47 is three times the nominal step, and the step from 48 to 49 has the wrong sign.

- Cause: the 2 ps step ceiling, which the faster latch outgrew, as in the RDAC bench. The same
  point rerun with a 1 ps ceiling (commit 76bc826 with ``MAX_STEP`` changed, one run, 670 CPU s)
  gave a monitor residual of 0.66 mV. Seed 31 then read -19.02 mV untrimmed, against -15.75 mV at
  2 ps, and -1.07 and +0.35 mV at codes 45 and 46, in order. The data and edge residuals were
  0.77 and 0.79 mV, the trim range 6.11 sigma and the largest step 1.45 mV.
- Not fixed yet. A 1 ps ceiling costs the bench about 40% more at each point, and the whole CI run
  already takes 60 minutes. The row is met at 2 ps (12 mV), but the monitor reads at fast are
  several millivolts off, so the case stays listed as ``slicer-monitor-read-fast``.
