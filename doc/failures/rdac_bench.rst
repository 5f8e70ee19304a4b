RDAC and monitor-slicer bench
=============================

The RDAC bench (``riceye/rdac_bench.py``, ``make rdac-bench``) runs one point over seeds 1 to 32
with the lane's own draw on the current DAC's reference and mirror, the CTLE stages that set
``vmid``, the RDAC and the monitor with its mux. The taps come from one operating point per seed
and current code. The monitor runs clocked at 6 GHz from ``cml2cmos`` with the real RDAC and
current DAC on ``refp``/``refn``, and the logic's own ``offset_trim`` and ``rdac_cal`` run in
Icarus on what it measures. Two things are measured clocked on every seed: the monitor's offset at
select 3, and, on the draw-free lane, its aux-to-main transfer, which is then scaled to each seed by
that seed's DC taps. A per-seed clocked transfer at every test code would cost about ten CPU
minutes a point.

Operating points fell back on gmin stepping
-------------------------------------------

At slow_cold a point cost 1061 CPU s (1157 s with doubled wires), because every operating point
fell back on 300 to 600 iterations of gmin stepping.

- Cause: Newton's method fails whenever a current-DAC branch switches between codes.
- Fix: every copy gets a ``.nodeset`` from draw-free templates, and decks hold at most three
  copies, since the cost of ``.nodeset`` grows with the named nodes times all the deck's nodes.
  A point now costs 350 to 390 CPU s.

Threshold moved with the step ceiling
-------------------------------------

With a 3 ps step ceiling the thresholds moved by 0.5 mV against a 2 ps run, also with
logarithmic interpolation of the regeneration. The bench runs at 2 ps.

Threshold depends on the previous decision
------------------------------------------

The monitor's threshold after a 0 and after a 1 differs by 0.9 to 1.6 mV. ``refp`` minus
``refn`` settles from the DC tap (66.75 mV at code 127, typical) to about 65.1 mV before each
edge, the aux pair pulls it about 4 mV further during evaluation, and that kick does not clear
within a cycle. The bench takes the threshold after a 0 and after a 1 and averages them, and the
calibration's Icarus run answers with the measured split. The kick itself is open
(``rdac-monitor-kickback`` on the pending list).

Results
-------

Transistors, schematic level, 32 seeds, from ``python -m riceye.rdac_bench`` at each point
(the first two typical points also through ``signoff sim``, with identical figures):

.. list-table::
   :header-rows: 1

   * - Point
     - Span error (%)
     - INL (LSB)
     - DNL (LSB)
     - Code error (codes)
     - Inside the 3 to 57 window (low / high)
     - Kick at code 127 (mV)
     - CPU (s)
   * - typical, rscale 0.8
     - 1.12
     - 0.77
     - 0.012
     - 1.50
     - 51 / -1
     - 1.90
     - 390
   * - typical, rscale 0.8, wire 2
     - 1.80
     - 1.17
     - 0.025
     - 2.44
     - 49 / 1
     - 0.38
     - 354
   * - slow_cold, rscale 1.2
     - 0.54
     - 0.45
     - 0.015
     - 0.56
     - 6 / 45
     - 2.24
     - 368
   * - slow_cold, rscale 1.2, wire 2
     - 0.68
     - 0.46
     - 0.011
     - 0.53
     - 5 / 47
     - 0.85
     - 1157, before the ``.nodeset`` fix

No seed raised the calibration failure flag. The aux common mode sits -21 mV from the main pair's
at the worst seed in DC (6.8 mV sigma) and 10 to 17 mV above it once the monitor runs, and the
aux-to-main gain ratio is 0.968 to 0.994.

Open
----

- Calibration lands 1.5 to 2.4 codes from the best code at typical with rscale 0.8, against 0.6,
  because the monitor's threshold through the reference path and through the CTLE path differ by
  0.3 to 0.4 mV at code 127. With doubled wires INL misses at 1.17 LSB.
- The calibrated code reaches 58 at typical with rscale 0.8, outside the 3 to 57 window.
- The bench's point cost of 5.9 to 6.5 CPU minutes is twice the 3 planned, so its 16 points are a
  make target and not yet part of sign-off. The other 12 points have not been run.
