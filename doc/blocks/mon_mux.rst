Monitor input mux
=================

Design
------

``mon_mux`` chooses what the monitor slicer sees. Six identical transmission gates connect
``outp``/``outn`` to the CTLE net, to the reference straight, or to the reference crossed. The
straight pair closes on ``s0`` and the crossed pair on ``s1``, so select 3 closes both and ties
both outputs to both reference pins, which puts zero differential at the reference common mode
on the monitor for its offset trim. The CTLE pair closes only at select 0, from a static NOR
decode.

Each gate is a ``pmos_slvt`` of 16 fins with an ``nmos_lvt`` of 8 fins. At the CTLE common mode
the NMOS has little overdrive at 0.665 V, so the PMOS carries most of the signal. The gates are
this large to keep the monitor's source resistance near the RDAC's, because the monitor's
aux-to-main gain depends on the two (see the monitor slicer note). The reference gates match the
CTLE gates so that range calibration sees the monitor input through the same resistance as
normal operation.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ctlep``, ``ctlen``
     - in
     - CTLE output net
   * - ``vrefp``, ``vrefn``
     - in
     - bench reference, decoupled on chip
   * - ``s1``, ``s0``
     - in
     - select: 0 CTLE, 1 reference straight, 2 reference crossed, 3 reference common mode
   * - ``outp``, ``outn``
     - out
     - to ``strongarm_mon`` ``inp``/``inn``
   * - ``vdd``, ``vss``
     - supply
     -

Results
-------

All figures are from transistors (schematic with estimated wire loads), with ``strongarm_mon``
as the load and the reference from 1 kohm with 200 fF. The CTLE net sits at the lane's CTLE
output common mode of the corner, from an operating point of the lane's own front end, behind
CTLE2's differential half-circuit output resistance with 10 fF times ``wire_scale`` of route on
each pin. The bench is ``benches/slicers/mux.py`` at commit 22b645f, and the cell's devices are
those it was first committed with.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - CTLE output common mode (V)
     - 0.611
     - 0.562
     - 0.595
     - 0.652
   * - Series resistance at that common mode (ohm)
     - 437
     - 667
     - 502
     - 318
   * - Loss from the CTLE net to the monitor pins at 6 GHz, monitor precharged (dB)
     - 0.005
     - 0.013
     - 0.005
     - 0.003
   * - Capacitance on each CTLE pin with the monitor behind it (fF)
     - 1.26
     - 1.12
     - 1.13
     - 1.44
   * - Monitor's own differential kickback on the CTLE net, wire_scale 1 (mV)
     - 0.51
     - 0.40
     - 0.55
     - 0.59
   * - Monitor's own differential kickback on the CTLE net, wire_scale 2 (mV)
     - 0.47
     - 0.37
     - 0.49
     - 0.54
   * - Largest routing error over the four selects (mV)
     - 0.02
     - 0.06
     - 0.03
     - 0.01

The routing error compares each output with the pin it should follow, and for select 3 with the
mean of the two reference pins. The outputs' difference at select 3 is below 6 uV. The other
figures do not depend on ``wire_scale``.

In the lane the monitor's kick adds to the four data and edge slicers' kicks on the same net.
Their sum, with the mux at select 0 and the monitor's clock swept across the data clock, is at
most 1.88 mV at a data slicer's input at every corner with wire_scale 1 and 2 (the StrongARM
slicer note, Kickback on the CTLE net), so the mux needs no change for the 3 mV of the
architecture.
