Monitor slicer
==============

Design
------

``strongarm_mon`` is the StrongARM slicer of ``strongarm`` with a second input pair, the aux
pair, on the same integrating nodes. The aux pair takes the RDAC threshold, with ``refn`` on the
``dp`` side and ``refp`` on the ``dn`` side, so ``outp`` is 1 when ``inp - inn`` is above
``refp - refn``. Both pairs are ``nmos_lvt`` of 32 fins a side, each on its own 40-fin clocked
tail, so at equal common mode the aux pair's gain matches the main pair's. The pairs are larger
than the data slicer's because the mismatch of both enters the offset.

Each input channel takes charge from its gate at every rising clock edge, and more from the
higher gate, which on the RDAC outputs would move the threshold with the code. Dummy channels on
every gate of both pairs hand that charge back: 16 fins on ``clk``, which empty as the tails turn
on, and 9 fins on each of two inverters of ``dp`` and ``dn`` (6 and 12 fins), which empty as the
pairs go into triode. A 0.35 fF capacitor from each gate to the opposite integrating node cancels
the drain overlap. Both pairs carry the same set, so their gains stay matched whatever drives
them.

The latch NMOS are 20 ``slvt`` fins. The aux pair carries half the current on ``dp`` and ``dn``
but none of the signal, so the differential on those nodes is small when the latch takes over,
and the latch NMOS mismatch reaches the input almost one to one with 12 ``lvt`` fins. The
``slvt`` devices conduct earlier in the integration, while the input pairs still have gain.

The trim, the precharge and the SR latch are those of ``strongarm``. The base load on ``dp`` and
``dn`` is 38 fins, which holds the trim step at fast to 1.5 mV at the lane's common mode.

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

All figures are from transistors (schematic with estimated wire loads) at the lane's CTLE output
common mode of each corner (0.562 V at slow, 0.595 V at slow_cold, 0.611 V at typical and
0.652 V at fast), with the inputs driven through CTLE2's output resistance and the route,
``wire_scale`` 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Bench
   * - Aux-to-main gain ratio, refp - refn at -64 and +64 mV
     -
     -
     - 1.0088
     - 1.0066
     - ``monitor.py --common-mode --main-ohms``
   * - Threshold at refp - refn = 0, code 32 (mV)
     -
     -
     - -0.30
     - -0.38
     - ``monitor.py --common-mode --main-ohms``
   * - Switching shift on the RDAC at ``vcode`` 127 (mV)
     - -0.08
     - +0.07
     - -0.14
     - +0.04
     - ``rdac_kickback.py --switching``
   * - Clock to latch output, 5 mV (ps)
     -
     - 25.6
     - 23.5
     -
     - ``regeneration.py --cell strongarm_mon``
   * - Trim step, smallest to largest (mV)
     -
     -
     - 0.85 to 1.03
     - 1.15 to 1.47
     - ``trim.py --cell strongarm_mon --codes carries``
   * - Trim range, smaller side (mV)
     -
     -
     - 29.25
     - 40.82
     - ``trim.py --cell strongarm_mon --codes carries``
   * - Energy per decision (fJ)
     -
     - 10.52
     - 9.97
     -
     - ``regeneration.py --cell strongarm_mon``
   * - Input capacitance at ``inp``, precharge / evaluate (fF)
     -
     - 2.78 / 2.80
     - 2.87 / 2.89
     -
     - ``regeneration.py --cell strongarm_mon``
   * - Clock pin capacitance (fF)
     -
     - 7.23
     - 7.18
     -
     - ``regeneration.py --cell strongarm_mon``

Empty cells were not rerun with this cell. The switching shift uses the calibrated ``icode`` and
``bias_gen``'s ``vmid`` of each corner (the RDAC datasheet, Rerun). In the slicer sign-off bench
at slow_cold, with the cell clocked through ``cml2cmos`` and the mismatch of ``mon_mux``
included, the untrimmed offset sigma is 6.40 mV over the lane's 32 seeds, the worst draw
18.1 mV, and the smaller trim side 27.1 mV. Those 32 seeds understate the monitor's spread,
and over more draws the monitor's trim covers less than 4 sigma at slow_cold. The
specification asks a trim of +-4 sigma of the data and edge slicers, and the monitor's residual
after the logic's trim search is 0.57 mV against its 12 mV limit. The same bench gives 6.37 mV
at slow and 6.64 mV at fast over the 32 seeds.

Notes
-----

- The gain ratio depends on the source resistances of the two pairs. The evaluating input pair
  pulls its gates' common mode down through the source resistance, which lowers that pair's gm.
  The RDAC's tap resistance and decoupling must therefore stay near the mux path's, and the tap
  resistance should not change much with code.
- The latch NMOS mismatch reaches the input more strongly with a sharp clock edge than with a
  slow one (0.77 against 1.04 of the latch NMOS delvtrand at slow_cold), while the input pairs
  stay near one. The offset spread therefore depends on the clock buffer's edge, and the slicer
  sign-off bench, which clocks the cell through ``cml2cmos``, gives the figure that counts.
- The threshold at code 32 with no mismatch is a fraction of a millivolt below zero at every
  corner. It lies inside the latch's memory band and the trim removes it.
