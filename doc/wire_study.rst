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

Span error, INL and DNL after calibration over 32 seeds, from ``make rdac-bench`` at two points
(the bench is not yet part of sign-off, so the other corners have not run):

.. list-table::
   :header-rows: 1

   * - Point
     - Span error 1x / 2x (%)
     - INL 1x / 2x (LSB)
     - DNL 1x / 2x (LSB)
     - Kick at code 127, 1x / 2x (mV)
   * - typical, rscale 0.8
     - 1.12 / 1.80
     - 0.77 / 1.17
     - 0.012 / 0.025
     - 1.90 / 0.38
   * - slow_cold, rscale 1.2
     - 0.54 / 0.68
     - 0.45 / 0.46
     - 0.015 / 0.011
     - 2.24 / 0.85

The doubled route halves the monitor's kick on ``refp``/``refn`` or better, but at typical with
rscale 0.8 it also moves the calibration further from the best code (2.44 codes against 1.50),
and INL misses 1 LSB. The calibration error comes from the reference path and the CTLE path
giving the monitor thresholds 0.3 to 0.4 mV apart at code 127, and it is open.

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
