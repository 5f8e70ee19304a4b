Monitor slicer
==============

Design
------

``strongarm_mon`` is the StrongARM slicer of ``strongarm`` with a second input pair, the aux
pair, on the same integrating nodes. The aux pair takes the RDAC threshold, with ``refn`` on the
``dp`` side and ``refp`` on the ``dn`` side, so ``outp`` is 1 when ``inp - inn`` is above
``refp - refn``. Both pairs are ``nmos_lvt`` of 32 fins a side, each on its own 40-fin clocked
tail, so at equal common mode the aux pair's gain matches the main pair's. The pairs are larger
than the data slicer's because the mismatch of both enters the offset. The latch NMOS have 12
fins for the larger load on ``dp``/``dn``.

The trim, the precharge and the SR latch are those of ``strongarm``. The base load on
``dp``/``dn`` is 44 fins, since two pairs feed those nodes and the trim step would otherwise be
larger.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - from ``mon_mux``
   * - ``refp``, ``refn``
     - in
     - RDAC threshold, at the CTLE output common mode
   * - ``clk``
     - in
     - CMOS clock, rising edge evaluates
   * - ``t5`` ... ``t0``
     - in
     - offset trim, offset binary, 32 is zero, a higher code raises the threshold
   * - ``outp``, ``outn``
     - out
     - held bit and its complement, about 1.5 fF load each
   * - ``vdd``, ``vss``
     - supply
     -

Results
-------

All figures are from transistors (schematic with estimated wire loads), at a common mode of
0.54 V on both pairs. In the threshold and trim benches the main pair is driven as in the lane,
from 600 ohm with 10 fF of route through ``mon_mux`` at select 0, and the aux pair from 1 kohm
with 5 fF of route, our estimate of an RDAC tap.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Bench
   * - Aux-to-main gain ratio, refp - refn at -64 and +64 mV
     - 0.9950
     - 1.0019
     - 0.9883
     - 0.9886
     - ``monitor.py``
   * - Threshold at refp - refn = 0, code 32 (mV)
     - -0.32
     - -0.77
     - -0.17
     - -0.17
     - ``monitor.py``
   * - Clock to latch output, 5 mV (ps)
     - 20.7
     - 27.5
     - 25.7
     - 16.0
     - ``regeneration.py --cell strongarm_mon``
   * - Trim step, smallest to largest (mV)
     - 0.98 to 1.27
     - 1.07 to 1.27
     - 0.88 to 1.17
     - 1.17 to 1.47
     - ``trim.py --cell strongarm_mon --codes carries``
   * - Trim range, smaller side (mV)
     - 36.2
     - 34.2
     - 31.1
     - 40.5
     - ``trim.py --cell strongarm_mon --codes carries``
   * - Energy per decision (fJ)
     - 8.25
     - 7.08
     - 6.60
     - 10.07
     - ``regeneration.py --cell strongarm_mon``
   * - Input capacitance at ``inp``, precharge / evaluate (fF)
     - 0.62 / 2.02
     - 0.59 / 1.69
     - 0.59 / 1.76
     - 0.66 / 2.51
     - ``regeneration.py --cell strongarm_mon``
   * - Clock pin capacitance (fF)
     - 5.65
     - 5.01
     - 4.85
     - 6.66
     - ``regeneration.py --cell strongarm_mon``

The untrimmed offset sigma is 7.64 mV over 24 mismatch seeds (seed 1, typical,
``offset_sigma.py --cell strongarm_mon``), inside the plan's 8 mV, with the worst draw at
15.1 mV. The trim range is 4.7 sigma at typical and 4.07 sigma at slow_cold, which leaves
little margin. The full 64-code sweep at typical is monotonic with steps of 0.98 to 1.37 mV.

Notes
-----

- The gain ratio depends on the source resistances of the two pairs. The evaluating input pair
  pulls its gates' common mode down through the source resistance, which lowers that pair's gm.
  With the main pair driven straight from 600 ohm, without the mux and its 10 fF of route, it is
  1.016, and from 1 kohm 1.084 (typical, ``monitor.py --no-mux --main-ohms``). The RDAC's tap
  resistance and decoupling must therefore stay near the mux path's, and the tap resistance
  should not change much with code.
- The threshold at code 32 with no mismatch is a fraction of a millivolt below zero at every
  corner. It lies inside the latch's memory band and the trim removes it.
