StrongARM slicer
================

Design
------

``strongarm`` is a StrongARM comparator followed by an SR latch. It evaluates while ``clk`` is
high and precharges while it is low. The input pair is ``nmos_lvt`` of 20 fins a side on a
24-fin clocked tail, so its pair offset sigma is 4.7 mV. The cross-coupled latch has 8 fins a
device. ``dp``/``dn`` (the input pair's drains) and ``xp``/``xn`` (the comparator outputs) are
precharged to ``vdd`` and shorted together during precharge, so no decision history survives
the reset.

Each SR latch output has its own set PMOS on its comparator node and its own clear NMOS on a
buffered copy of the other node, held by a weak keeper. Both outputs move one gate after the
decision, and the bit holds for the whole 6 GHz cycle. ``outp`` is 1 when ``inp`` is above
``inn``.

The offset trim switches binary-weighted MOS capacitors (1 to 16 fins, 31 in all) onto the
integrating nodes. Above code 32 the units of ``code - 32`` switch on at ``dp``, and below it
those of ``32 - code`` at ``dn``, so the threshold rises monotonically with code and code 32
loads both nodes equally. A unit is switched by driving its channel to ``vss`` (on) or ``vdd``
(off) from a NAND driver sized with the unit, and each line carries 0.8 fF a fin, so the nodes'
swing does not move it and the weights stay binary. A base load of 20 fins on each node sets the
step. Because a unit adds to the load it trims, the step is largest near code 32 and shrinks
toward the ends of the range.

The slicer decides on its input a few picoseconds after the clock pin crosses 50%. That
decision offset is the sampling instant that the model and the lane's codes use.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - CTLE output, common mode 0.50 to 0.61 V
   * - ``clk``
     - in
     - CMOS clock, rising edge evaluates
   * - ``t5`` ... ``t0``
     - in
     - offset trim, offset binary, 32 is zero, a higher code raises the threshold
   * - ``outp``, ``outn``
     - out
     - held bit and its complement, about 1.5 fF load each (``demux14``)
   * - ``vdd``, ``vss``
     - supply
     -

Results
-------

All figures are from transistors (schematic with estimated wire loads), at an input common
mode of 0.54 V, with the clock from a 15 ps CMOS edge through 100 ohm and 1.5 fF on each output.
Inputs are driven through 600 ohm except in the decision bench (50 ohm, 2 ps step).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Bench
   * - Clock to comparator at half rail, 5 mV (ps)
     - 17.0
     - 21.8
     - 20.0
     - 13.9
     - ``regeneration.py``
   * - Clock to latch output, 5 mV (ps)
     - 24.5
     - 32.2
     - 29.5
     - 19.4
     - ``regeneration.py``
   * - Clock to latch output, 1 mV (ps)
     - 27.6
     - 36.1
     - 33.7
     - 21.8
     - ``regeneration.py``
   * - Decision instant after the clock pin's 50% crossing (ps)
     - 4.07
     - 5.02
     - 5.14
     - 3.32
     - ``decision.py``
   * - Trim step, smallest to largest (mV)
     - 0.88 to 1.27
     - 0.88 to 1.27
     - 0.78 to 1.07
     - 0.98 to 1.47
     - ``trim.py --codes carries``
   * - Trim range, smaller side (mV)
     - 33.6
     - 31.8
     - 28.8
     - 37.5
     - ``trim.py --codes carries``
   * - Energy per decision (fJ)
     - 5.02
     - 4.36
     - 4.08
     - 6.03
     - ``regeneration.py``
   * - Input capacitance, precharge / evaluate (fF)
     - 0.39 / 1.26
     - 0.37 / 1.06
     - 0.37 / 1.10
     - 0.42 / 1.57
     - ``regeneration.py``
   * - Clock pin capacitance, charge per rising edge over vdd (fF)
     - 2.46
     - 2.19
     - 2.11
     - 2.88
     - ``regeneration.py``
   * - Differential kickback, 600 ohm only (mV)
     - 10.4
     - 7.0
     - 9.2
     - 14.0
     - ``regeneration.py``
   * - Differential kickback, 600 ohm and 10 fF route (mV)
     - 3.27
     - 2.49
     - 3.13
     - 4.23
     - ``regeneration.py``
   * - Common-mode kickback, 600 ohm and 10 fF route (mV)
     - 18.3
     - 13.2
     - 14.3
     - 25.1
     - ``regeneration.py``

The untrimmed offset sigma is 5.40 mV over 24 mismatch seeds (seed 1, typical,
``offset_sigma.py``), with the worst draw at 9.2 mV. The trim range is then 5.3 sigma at
slow_cold and 6.2 sigma at typical. The power at 6 GHz is 30 uW at typical, plus 7 uW in the
clock driver for the clock pin.

Notes
-----

- The threshold keeps a memory of the previous bit of about 0.33 mV (typical). The trim bench
  precedes each counted decision with decisions of 0 and the decision bench does the same in its
  fine sweep, so their figures hold for a previous 0.
- The trim step grows with the input common mode. At 0.61 V (the CTLE output common mode at
  typical) the step reaches 1.47 mV and the range 38.8 mV (typical, ``trim.py --common-mode
  0.61``). At fast and 0.61 V it is expected to pass 1.5 mV, which was not run.
- The kickback figures are at the slicer's own input. In the lane the CTLE net also carries the
  other slicers and the mux, so the figure with 10 fF of route alone is an upper estimate.
- Clock to output at slow and 0.61 V common mode is 32.0 ps for 5 mV.
- The full 64-code sweep at typical (``trim.py`` without ``--codes``) is monotonic with steps of
  0.88 to 1.27 mV and a range of -34.8 to +33.6 mV. It writes the transfer as a CSV in the run
  folder for the model. It costs about 5 CPU minutes, over the plan's 3 a point, so the carry
  codes (the 21 codes either side of every bit change) are the routine check.
