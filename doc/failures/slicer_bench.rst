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

- Fix: the draw was stepped in after the operating point, as in the lane bench.
- Since every deck starts from node voltages of nominal copies (see Cost per point), the
  operating point with the draw in place takes about 7 Newton iterations, so the draw is altered
  in before it again. The stepping restarted the time step twice, which cost 8 of the 113 time
  points of a deck.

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

Where the time goes
~~~~~~~~~~~~~~~~~~~

In a deck of four copies the 2 ps ceiling, not the truncation error, sets every time step after
the first 5 ps, and Newton takes about 3.6 iterations a point. Loading the BSIM-CMG devices
takes 93 % of the transient (9.2 of 9.9 s in ``found_1_12`` at typical). The CPU time of a copy
therefore follows the span it runs. A copy that reads all five slicers runs about 190 ps, since
de, ee, do and eo take their first decisions a quarter period apart and each is read for up to
35 ps.

Every threshold comes from two decisions, so each of the 160 slicers of a point needs at least
four, two at code 32 and two at its found code, and one copy carries one decision of each kind.
The first round and the first local round hold 64 full copies each. The far and end
refinements, the nominal copies and the later local rounds for codes that the search moved to
add about 55 more, most of them at fast, where the monitor codes of 13 seeds move after the
first local round and 7 after the second. A full copy costs about 2.1 CPU s, and the front end, guess, kickback run, four trim
searches and Python take about 45 CPU s. The four decisions alone therefore come to about
310 CPU s a point. A point at 180 CPU s needs a threshold read from fewer decisions, or a copy
that costs less at the same step, and none of the trials below or above held the figures.

Changes at commit d303e92
~~~~~~~~~~~~~~~~~~~~~~~~~

- The draw is altered in before the operating point (see Operating point with the draw
  applied), which saves 8 time points and one pass of alter lines a deck. With the nodesets in
  place this gives twice the saving of the earlier trial in the table above, and moves
  thresholds by at most 0.07 mV.
- The clocks start at 4 ps instead of 12 ps. After the start-up steps the time points lie at
  4.56 ps plus multiples of 2 ps, so each clock crossing keeps its place within its step to
  0.06 ps of the previous bench, and a deck takes 4 fewer points.
- The trim search's testbench takes its noise draws inline in slicer order instead of through
  an automatic function, which gives the same codes in 6.0 instead of 7.4 s a search.

Over all decks at typical these cut the time points from 5318 to 4770 and the Newton iterations
from 18871 to 17708, about 6 %. The same deck took 7 to 12 CPU s in different runs at a load
average of 3 to 7 on the eight cores, so the CPU time of a single point scatters by about 10 %.

Every trial, each on transistors with the bench's own cells and one ngspice thread:

+----------------------------------------+---------------------------------------------+----------------------------+
| change                                 | figure                                      | run                        |
+========================================+=============================================+============================+
| draw altered in before the operating   | 4966 instead of 5318 time points, 18102     | whole point, typical       |
| point                                  | instead of 18871 iterations; residuals      |                            |
|                                        | within 0.035 mV                             |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| the same, one deck                     | 105 instead of 113 points, 390 instead of   | ``untrimmed_3``, typical   |
|                                        | 405 iterations; thresholds within 0.07 mV   |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| clocks from 4 ps, with the above       | 4770 points, 17708 iterations; residuals    | whole point, typical       |
|                                        | within 0.002 mV of the above                |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| no operating point, transient from the | 115 points and 422 iterations instead of    | ``found_1_12``, typical    |
| nominal node voltages (``uic``)        | 113 and 402                                 |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| decks of 2, 8 or 16 copies instead of  | 37.7, 37.4 and 64.7 CPU s instead of        | first round of seeds 1 to  |
| 4                                      | 32.3 s for the same 16 copies; 16 copies    | 8, typical                 |
|                                        | took 497 iterations instead of 384 and      |                            |
|                                        | moved thresholds by up to 0.26 mV           |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| shorter read window                    | the faster decision of a pair reached 0.2   | every deck of the whole CI |
|                                        | vdd up to 29 ps after its crossing at slow, | run at commit edcf9a7      |
|                                        | 21 ps at typical and 17 ps at fast; a       |                            |
|                                        | window fitted to each corner would save     |                            |
|                                        | about 5 % at fast and fail the point on a   |                            |
|                                        | slower pair, so 35 ps stays                 |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| far thresholds from the first pair     | up to 1.65 and 2.62 mV from the refined     | 20 far thresholds,         |
| read at 0.1 or 0.05 vdd, without the   | thresholds (2.41 mV at 0.2 vdd)             | typical                    |
| far refinement                         |                                             |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| reltol 5e-3, or vntol 1e-4 and abstol  | 387 and 372 iterations instead of 402       | ``found_1_12``, typical    |
| 1e-9                                   |                                             |                            |
+----------------------------------------+---------------------------------------------+----------------------------+
| 1 ps ceiling, for comparison           | 207 points instead of 113, twice the CPU    | ``untrimmed_3``, typical   |
|                                        | time; thresholds up to 0.88 mV from the     |                            |
|                                        | 2 ps run                                    |                            |
+----------------------------------------+---------------------------------------------+----------------------------+

The looser tolerances and smaller decks change the numerics for a few percent at best, and
larger decks cost more, so decks stay at four copies at the 2 ps ceiling.

Figures at commit d303e92
~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives every point of ``python -m riceye.slicer_bench --corner CORNER --wire-scale N``
at commit d303e92 on transistors, three points at a time at a load average of 5 to 7, with the
whole CI run at commit edcf9a7 in parentheses. The range is trim_range_sigma, the step
trim_step_max_mv, and the iterations are the transient Newton iterations of all decks.

+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| point              | data, mV        | edge, mV        | monitor, mV     | range, sigma    | step, mV        | iterations      | CPU s         |
+====================+=================+=================+=================+=================+=================+=================+===============+
| typical            | 0.608 (0.599)   | 0.624 (0.589)   | 0.592 (0.566)   | 5.009 (5.006)   | 1.126 (1.126)   | 17708 (18871)   | 401 (436)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| slow               | 0.480 (0.473)   | 0.574 (0.532)   | 0.494 (0.459)   | 4.161 (4.167)   | 0.953 (0.953)   | 16980 (18070)   | 376 (431)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| slow_cold          | 0.476 (0.561)   | 0.477 (0.546)   | 0.468 (0.572)   | 4.191 (4.202)   | 0.934 (0.934)   | 17201 (18537)   | 403 (420)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| fast               | 0.733 (0.691)   | 0.819 (0.721)   | 1.134 (2.410)   | 6.085 (6.094)   | 1.457 (1.457)   | 18711 (20048)   | 472 (475)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| typical, wire 2    | 0.617 (0.606)   | 0.544 (0.585)   | 0.509 (0.500)   | 5.005 (5.003)   | 1.125 (1.125)   | 17645 (18991)   | 446 (391)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| slow, wire 2       | 0.477 (0.476)   | 0.575 (0.480)   | 0.419 (0.480)   | 4.147 (4.162)   | 0.953 (0.953)   | 17105 (18015)   | 443 (371)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| slow_cold, wire 2  | 0.565 (0.580)   | 0.495 (0.553)   | 0.454 (0.516)   | 4.173 (4.200)   | 0.934 (0.934)   | 17550 (18565)   | 436 (388)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+
| fast, wire 2       | 0.704 (0.678)   | 0.746 (0.768)   | 1.134 (3.001)   | 6.083 (6.092)   | 1.466 (1.466)   | 18331 (20509)   | 460 (418)     |
+--------------------+-----------------+-----------------+-----------------+-----------------+-----------------+-----------------+---------------+

Every residual lies within 0.11 mV of the previous run and trim_range_sigma within 0.7 %, with
the same largest step. The monitor at fast is the open case below. The Newton iterations fell by
5 to 11 %, which the scatter of the CPU time hides (376 to 472 CPU s a point against 371 to
475 s). Run side by side at typical under the same load, the previous bench (commit 5851432) took
449 CPU s and this one 404 CPU s, 10 % less, each with the figures of its own table row. A point still costs more than twice the 180 CPU s planned, so ``slicer-bench-cpu`` stays
open, and a 1 ps ceiling for the monitor at fast stays out of reach.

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
- At commit d303e92, still at 2 ps, the fast point gives a monitor residual of 1.13 mV, but seed 5
  reads +2.83 and +2.50 mV at codes 28 and 29 and seed 31 steps by 3.4 mV from code 45 to 46. The
  lower residual is the luck of the new time grid, and the case stays open.

Wall time in sign-off
---------------------

Sign-off runs each planted slip on two cores, and the trim-polarity slip's four slicer points,
one after another in pairs, set the length of the whole faults stage (790 s of wall time in the
CI run at commit 4efd7b8, with 397 s for the fast point). The bench therefore runs the decks of a
round side by side, four at a time. The decks and their reads are those of the sequential bench,
so every figure is unchanged, and each run's CPU time is read from its own process.
