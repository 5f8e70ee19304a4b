Doubled wire loads
==================

Nothing analog is drawn on this kit, so the layout step of the lane is a study of its wire
loads. The CTLE-to-slicer route (10 fF a side) and the RDAC outputs (5 fF a side) carry
``wire_scale``, and every row that the specification names for doubled wires runs with
``wire_scale`` 2 at all four corners. All figures below are from transistors.

Slicers
-------

The worst residual offset after the logic's trim over 32 seeds, in mV, and the kickback on the
CTLE net with all five slicers clocking. Wire 1x at every corner and wire 2x at typical are from
the whole CI run at commit 28ff728 (``slicer`` bench). Wire 2x at slow and fast is from
``signoff sim signoff/lane.toml slicer`` at commit 2c598b4, and at slow_cold from the same command
at commit ccc721a, both on the same cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data 1x / 2x
     - Edge 1x / 2x
     - Monitor 1x / 2x
     - Kickback 1x / 2x (mV)
   * - typical
     - 0.64 / 0.60
     - 0.59 / 0.58
     - 0.71 / 0.71
     - 0.36 / 0.32
   * - slow
     - 0.49 / 0.49
     - 0.54 / 0.44
     - 0.59 / 0.62
     - 0.26 / 0.24
   * - slow_cold
     - 0.50 / 0.54
     - 0.55 / 0.55
     - 0.59 / 0.59
     - 0.26 / 0.23
   * - fast
     - 0.70 / 0.68
     - 0.72 / 0.70
     - 1.04 / 0.96
     - 0.48 / 0.44

Doubling the route moves no residual by more than 0.1 mV, against a 12 mV limit, and the
added capacitance damps the kickback by 8 to 12%.

RDAC
----

Span error (magnitude), INL and DNL after calibration, worst of 32 seeds, from the RDAC bench
(``python -m riceye.rdac_bench`` at commit b34c1f2, one run a point) on the monitor cell of
commit 16bd5d2, before its latch grew to 20 ``slvt`` fins. Sign-off does not run this bench yet,
because its regeneration read does not resolve every point on the newer latch (RDAC bench notes),
so the plot's RDAC panels stay empty.

.. list-table::
   :header-rows: 1

   * - Point
     - Span error 1x / 2x (%)
     - INL 1x / 2x (LSB)
     - DNL 1x / 2x (LSB)
   * - typical, rscale 0.8
     - 0.44 / 0.53
     - 0.45 / 0.39
     - 0.022 / 0.025
   * - typical, rscale 1.2
     - 0.63 / 0.68
     - 0.42 / 0.46
     - 0.012 / 0.012
   * - slow, rscale 0.8
     - 0.57 / 0.54
     - 0.43 / 0.43
     - 0.012 / 0.011
   * - slow, rscale 1.2
     - 0.82 / 0.73
     - 0.60 / 0.55
     - 0.015 / 0.014
   * - slow_cold, rscale 0.8
     - 0.80 / 0.75
     - 0.55 / 0.52
     - 0.019 / 0.020
   * - slow_cold, rscale 1.2
     - 0.76 / 0.97
     - 0.58 / 0.74
     - 0.023 / 0.023
   * - fast, rscale 0.8
     - 0.42 / 0.42
     - 0.56 / 0.59
     - 0.036 / 0.037
   * - fast, rscale 1.2
     - 0.69 / 0.79
     - 0.69 / 0.83
     - 0.033 / 0.029

Every point meets the rows with both wire loads (2%, 1 LSB, 0.5 LSB). The doubled route moves
span error by at most 0.21% and INL by at most 0.16 LSB, in either direction, and DNL by no more
than 0.004 LSB. The larger moves sit at slow_cold and fast with rscale 1.2, where the string
current is smallest and the calibrated code lies near the low end of its range.

Eye
---

The lane's eye at the CDR's decision instants changed little with doubled wires in the whole CI
run at commit f478805, before the slicers' base load was raised: 80.4 / 81.7 (typical),
78.4 / 79.6 (slow), 89.7 / 87.5 (slow_cold) and 66.3 / 67.1 (fast) mVppd for 1x / 2x.

Not yet done
------------

The plot of these figures is drawn by ``make wire-study`` from the table of the last whole
sign-off run, and it will be committed once a whole run holds every row at both wire loads,
including the RDAC's.
