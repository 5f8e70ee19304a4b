Doubled wire loads
==================

Nothing analog is drawn on this kit, so the layout step of the lane is a study of its wire
loads. The CTLE-to-slicer route (10 fF a side) and the RDAC outputs (5 fF a side) carry
``wire_scale``, and every row that the specification names for doubled wires runs with
``wire_scale`` 2 at all four corners in sign-off. All figures below are from transistors, from the
whole CI run at commit 1ead7af.

Slicers
-------

The worst residual offset after the logic's trim over 32 seeds, in mV, and the kickback on the
CTLE net with all five slicers clocking, from the ``slicer`` bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data 1x / 2x
     - Edge 1x / 2x
     - Monitor 1x / 2x
     - Kickback 1x / 2x (mV)
   * - typical
     - 0.61 / 0.62
     - 0.62 / 0.54
     - 0.59 / 0.51
     - 0.35 / 0.32
   * - slow
     - 0.48 / 0.48
     - 0.57 / 0.58
     - 0.49 / 0.42
     - 0.26 / 0.24
   * - slow_cold
     - 0.48 / 0.57
     - 0.48 / 0.50
     - 0.47 / 0.45
     - 0.26 / 0.24
   * - fast
     - 0.73 / 0.70
     - 0.82 / 0.75
     - 1.13 / 1.13
     - 0.47 / 0.43

Doubling the route moves no residual by more than 0.09 mV, against a 12 mV limit, and the added
capacitance damps the kickback by 8 to 10%. The monitor at fast reads 1.13 mV with either load
because some seeds' thresholds come out of order against trim code at the bench's 2 ps step
ceiling (slicer bench notes), which is a question of the read, not of the wire. The trim range
over sigma is 5.01 / 5.01, 4.16 / 4.15, 4.19 / 4.17 and 6.09 / 6.08 at the four corners.

RDAC
----

Span error (magnitude), INL and DNL after calibration, worst of 32 seeds, from the ``rdac``
bench.

.. list-table::
   :header-rows: 1

   * - Point
     - Span error 1x / 2x (%)
     - INL 1x / 2x (LSB)
     - DNL 1x / 2x (LSB)
   * - typical, rscale 0.8
     - 0.59 / 0.51
     - 0.39 / 0.36
     - 0.007 / 0.006
   * - typical, rscale 1.2
     - 0.68 / 0.66
     - 0.47 / 0.49
     - 0.009 / 0.010
   * - slow, rscale 0.8
     - 0.58 / 0.62
     - 0.45 / 0.50
     - 0.012 / 0.012
   * - slow, rscale 1.2
     - 0.64 / 0.65
     - 0.57 / 0.62
     - 0.012 / 0.015
   * - slow_cold, rscale 0.8
     - 0.71 / 0.58
     - 0.48 / 0.44
     - 0.009 / 0.008
   * - slow_cold, rscale 1.2
     - 1.00 / 0.80
     - 0.70 / 0.63
     - 0.012 / 0.014
   * - fast, rscale 0.8
     - 0.39 / 0.53
     - 0.26 / 0.35
     - 0.007 / 0.008
   * - fast, rscale 1.2
     - 0.87 / 0.74
     - 0.56 / 0.49
     - 0.013 / 0.011

Every point meets the rows with both wire loads (2%, 1 LSB, 0.5 LSB). The doubled route moves
span error by at most 0.20% and INL by at most 0.09 LSB, and DNL by no more than 0.003 LSB. The
largest rise is at fast with rscale 0.8 (span 0.39 to 0.53%), and the largest fall at slow_cold
with rscale 1.2 (1.00 to 0.80%). The 5 fF added to each RDAC output damps the monitor's
kick as the bench reads it, from 0.66 to 0.56 mV at fast with rscale 1.2 and from 0.26 to
0.17 mV at slow_cold with rscale 0.8.

Eye
---

The lane's eye at the CDR's decision instants, for 1x / 2x: 81.6 / 80.7 (typical), 80.0 / 78.0
(slow), 88.7 / 89.3 (slow_cold) and 66.4 / 67.2 (fast) mVppd, with 0 data errors in 128 bits and
0 edge errors in 64 at all eight points. Doubled wires move the eye by at most 2.05 mVppd (slow),
down at typical and slow and up at slow_cold and fast. The trained ``pi_code`` differs between the
two loads at slow_cold (56 and 57) and fast (1 and 2), so part of those differences is the
sampling phase. Why the eye rises at two corners was not studied.

Plot
----

``doc/wire_study.png`` is drawn by ``make wire-study`` (``riceye/wire_study.py``) from the table
of figures of the same CI run.
