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
swing does not move it and the weights stay binary. A base load of 36 fins on each node sets the
step. Because a unit adds to the load it trims, the step is largest near code 32 and shrinks
toward the ends of the range. The step also grows with the input pair's overdrive, so it is
largest at the fast corner, where the CTLE output common mode is highest, and the range is
smallest at slow_cold. The base load is chosen for those two ends.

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
     - CTLE output, common mode 0.56 to 0.65 V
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

All figures are from transistors (schematic with estimated wire loads), with the cell at commit
7634a6f and the benches in ``benches/slicers`` at commit 22b645f, wire_scale 1 unless a row says
otherwise. Each bench first runs an operating point of the lane's own front end at the corner
(pads at the transmitter's 0.45 V common mode, slicers in precharge) and drives the slicer at
that CTLE output common mode, through CTLE2's differential half-circuit output resistance with
the route of 10 fF times ``wire_scale`` on each input. The clock comes from a 15 ps CMOS edge
through 100 ohm, and each output carries 1.5 fF. The decision bench drives a 2 ps step from
50 ohm instead.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Bench
   * - CTLE output common mode of the lane (V)
     - 0.611
     - 0.562
     - 0.595
     - 0.652
     - every bench
   * - CTLE2 output resistance, half circuit (ohm)
     - 90.3
     - 107.9
     - 108.8
     - 72.3
     - every bench
   * - Clock to comparator at half rail, 5 mV (ps)
     - 17.8
     - 22.9
     - 20.9
     - 14.6
     - ``regeneration.py``
   * - Clock to latch output, 5 mV (ps)
     - 25.2
     - 33.4
     - 30.3
     - 19.9
     - ``regeneration.py``
   * - Clock to latch output, 1 mV (ps)
     - 28.3
     - 37.3
     - 34.5
     - 22.3
     - ``regeneration.py``
   * - Decision instant after the clock pin's 50% crossing (ps)
     - 4.37
     - 5.72
     - 5.44
     - 3.32
     - ``decision.py``
   * - Trim step, smallest to largest (mV)
     - 0.85 to 1.15
     - 0.76 to 1.00
     - 0.76 to 0.95
     - 1.00 to 1.37
     - ``trim.py --codes carries``
   * - Trim range, smaller side against code 32 (mV)
     - 31.0
     - 27.0
     - 26.2
     - 36.6
     - ``trim.py --codes carries``
   * - Untrimmed offset sigma, 32 seeds (mV)
     - 5.21
     - 5.30
     - 5.23
     - 5.11
     - ``offset_sigma.py``
   * - Largest untrimmed offset of the 32 seeds (mV)
     - 10.8
     - 11.0
     - 10.7
     - 10.8
     - ``offset_sigma.py``
   * - Trim range over offset sigma
     - 5.94
     - 5.08
     - 5.00
     - 7.17
     - both above
   * - Threshold change between one and three cycles after a code jump (mV)
     -
     - 1.25
     - 0.49
     -
     - ``trim.py --settle``
   * - Energy per decision (fJ)
     - 5.89
     - 4.95
     - 4.74
     - 7.30
     - ``regeneration.py``
   * - Input capacitance, precharge / evaluate (fF)
     - 0.39 / 1.30
     - 0.37 / 1.07
     - 0.37 / 1.12
     - 0.42 / 1.64
     - ``regeneration.py``
   * - Clock pin capacitance, charge per rising edge over vdd (fF)
     - 2.48
     - 2.20
     - 2.13
     - 2.92
     - ``regeneration.py``
   * - Differential kickback of one slicer at its own input (mV)
     - 1.42
     - 1.03
     - 1.35
     - 1.79
     - ``regeneration.py``
   * - Common-mode kickback of one slicer at its own input (mV)
     - 4.86
     - 3.59
     - 4.47
     - 5.90
     - ``regeneration.py``

The offset spread uses the lane's own mismatch draw of ``xsa_de`` for seeds 1 to 32 on every
device of the cell, trim units and latch included, with 15 mV sigma for one fin. With
wire_scale 2 the trim figures move by at most 0.03 mV (the same runs with ``--wire-scale 2``), and
the offset sigma at slow_cold is 5.22 mV, so the smallest trim range over sigma stays at 5.0.
The power at 6 GHz is 35 uW at typical, plus the clock driver's charge on the clock pin.

Kickback on the CTLE net
------------------------

``kickback.py`` runs the lane's own front end, the four slicers, ``mon_mux`` at select 0 with
``strongarm_mon`` behind it, the RDAC and the route, taken from ``rx_lane`` as they are. Three
``cml2cmos`` buffers clock the slicers at the lane's phases from CML sources behind the
interpolator's 1.35 kohm loads. The monitor's clock slips one interpolator step a cycle and
passes I from 8 steps before to 8 steps after, since its kick lands at a time that moves with
``hcode``. The pads carry either the alternating pattern as a 6 GHz sine (39 to 56 mV peak at the
CTLE output over the corners), or PRBS7 from the bench transmitter through the channel. A second
run holds every slicer clock low, and the kickback is the difference of the two CTLE
differentials. The table gives its peak over 17 cycles, and in brackets its largest value 4 ps
after a data or edge slicer's clock edge, near that slicer's decision.

.. list-table::
   :header-rows: 1

   * - Kickback (mV)
     - typical
     - slow
     - slow_cold
     - fast
   * - wire_scale 1, alternating pattern
     - 1.76 (1.20)
     - 1.47 (1.33)
     - 1.88 (1.68)
     - 1.67 (0.93)
   * - wire_scale 1, PRBS7 through the channel
     - 1.78 (1.56)
     - 1.51 (1.17)
     - 1.77 (1.31)
     - 1.84 (1.64)
   * - wire_scale 2, alternating pattern
     - 1.48 (1.08)
     - 1.25 (1.19)
     - 1.57 (1.50)
     - 1.50 (0.87)
   * - wire_scale 2, PRBS7 through the channel
     - 1.56 (1.35)
     - 1.34 (0.98)
     - 1.63 (1.04)
     - 1.67 (1.50)

The largest figure, 1.88 mV at slow_cold, is below the 3 mV that the architecture allows at a
data slicer's input. The monitor alone puts 0.40 to 0.59 mV on the net through the mux (the
monitor input mux note, Results). A run costs 140 to 290 CPU seconds for the clocked and held
runs together.

Notes
-----

- The threshold keeps a memory of the previous bit of about 0.33 mV (typical). The trim bench
  precedes each counted decision with decisions of 0 and the decision bench does the same in its
  fine sweep, so their figures hold for a previous 0.
- A constant input understates the kickback. Every clock edge starts one slicer's evaluation and
  the opposite phase's precharge, and when both slicers decided alike their kicks cancel in part
  (0.46 mV at typical with the 20-fin base load), while on the alternating pattern they add.
- The carry codes (the 21 codes either side of every bit change) are the routine check of the
  trim. The full 64-code sweep was last run with the 20-fin base load at 0.54 V and has not been
  repeated with the 36-fin base load.
