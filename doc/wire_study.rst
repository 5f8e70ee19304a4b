Doubled wire loads
==================

Nothing analog is drawn on this kit, so the layout step of the lane is a study of its wire
loads. The CTLE-to-slicer route (10 fF a side) and the RDAC outputs (5 fF a side) carry
``wire_scale``, and every row that the specification names for doubled wires runs with
``wire_scale`` 2 at all four corners in sign-off, except the RDAC rows, whose bench runs outside
it for now. All figures below are from transistors.

Slicers
-------

The worst residual offset after the logic's trim over 32 seeds, in mV, and the kickback on the
CTLE net with all five slicers clocking, from the ``slicer`` bench in the whole CI run at commit
edcf9a7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data 1x / 2x
     - Edge 1x / 2x
     - Monitor 1x / 2x
     - Kickback 1x / 2x (mV)
   * - typical
     - 0.60 / 0.61
     - 0.59 / 0.59
     - 0.57 / 0.50
     - 0.34 / 0.31
   * - slow
     - 0.47 / 0.48
     - 0.53 / 0.48
     - 0.46 / 0.48
     - 0.26 / 0.24
   * - slow_cold
     - 0.56 / 0.58
     - 0.55 / 0.55
     - 0.57 / 0.52
     - 0.26 / 0.24
   * - fast
     - 0.69 / 0.68
     - 0.72 / 0.77
     - 2.41 / 3.00
     - 0.46 / 0.42

Doubling the route moves no data or edge residual by more than 0.06 mV, against a 12 mV limit,
and the added capacitance damps the kickback by about 9%. The monitor at fast reads 2.41 and
3.00 mV because one seed's thresholds came out of order against trim code (slicer bench notes),
which is a question of the read, not of the wire. The trim range over sigma is 5.01 / 5.00,
4.17 / 4.16, 4.20 / 4.20 and 6.09 / 6.09 at the four corners.

RDAC
----

Span error (magnitude), INL and DNL after calibration, worst of 32 seeds, from the RDAC bench
(``python -m riceye.rdac_bench`` at commit 4312e72, one run a point, on the cells of the CI run
above). Sign-off does not run this bench yet (RDAC bench notes), so the plot's RDAC panels stay
empty.

.. list-table::
   :header-rows: 1

   * - Point
     - Span error 1x / 2x (%)
     - INL 1x / 2x (LSB)
     - DNL 1x / 2x (LSB)
   * - typical, rscale 0.8
     - 0.56 / 0.61
     - 0.38 / 0.43
     - 0.006 / 0.007
   * - typical, rscale 1.2
     - 0.67 / 0.64
     - 0.46 / 0.48
     - 0.010 / 0.010
   * - slow, rscale 0.8
     - 0.58 / 0.62
     - 0.45 / 0.50
     - 0.012 / 0.012
   * - slow, rscale 1.2
     - 0.93 / 0.74
     - 0.76 / 0.68
     - 0.015 / 0.015
   * - slow_cold, rscale 0.8
     - 0.72 / 0.62
     - 0.49 / 0.46
     - 0.008 / 0.009
   * - slow_cold, rscale 1.2
     - 1.00 / 0.79
     - 0.70 / 0.62
     - 0.012 / 0.014
   * - fast, rscale 0.8
     - 0.42 / 0.38
     - 0.27 / 0.25
     - 0.009 / 0.009
   * - fast, rscale 1.2
     - 0.83 / 0.71
     - 0.56 / 0.50
     - 0.013 / 0.012

Every point meets the rows with both wire loads (2%, 1 LSB, 0.5 LSB). The doubled route moves
span error by at most 0.21% and INL by at most 0.08 LSB, and DNL by no more than 0.002 LSB.
Span error or INL grows by at most 0.05 at typical and at slow with rscale 0.8, and both fall at
the other points. The 5 fF added to each RDAC output damps the monitor's kick (0.60 to 0.55 mV at
fast with rscale 0.8, 0.26 to 0.16 mV at slow_cold).

Eye
---

The lane's eye at the CDR's decision instants in the same run, for 1x / 2x: 81.3 / 80.4
(typical), 79.7 / 80.8 (slow), 91.2 / 88.9 (slow_cold) and 66.4 / 67.2 (fast) mVppd, with 0 data
errors in 128 bits and 0 edge errors in 64 at all eight points. Doubled wires move the eye by
at most 2.3 mVppd (slow_cold), down at typical and slow_cold and up at slow and fast. Why it
rises at two corners was not studied.

Plot
----

``doc/wire_study.png`` is drawn by ``make wire-study`` (``riceye/wire_study.py``) from the table
of figures of the whole CI run at commit edcf9a7. Its RDAC panels are empty because sign-off does
not run the RDAC bench yet, and the table above holds those figures.
