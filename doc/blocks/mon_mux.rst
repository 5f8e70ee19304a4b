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
as the load, the CTLE net driven from 600 ohm and the reference from 1 kohm with 200 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Series resistance at 0.54 V (ohm)
     - 483
     - 691
     - 546
     - 360
   * - Loss from the CTLE net to the monitor pins at 6 GHz, monitor precharged (dB)
     - 0.005
     - 0.012
     - 0.006
     - 0.003
   * - Capacitance on each CTLE pin with the monitor behind it (fF)
     - 1.24
     - 1.11
     - 1.12
     - 1.41
   * - Monitor's differential kickback on the CTLE net with 10 fF of route (mV)
     - 1.58
     - 1.21
     - 1.47
     - 2.00
   * - Largest routing error over the four selects (mV)
     - 0.03
     - 0.06
     - 0.05
     - 0.02

The routing error compares each output with the pin it should follow, and for select 3 with the
mean of the two reference pins. The outputs' difference at select 3 is below 3 uV. The bench is
``benches/slicers/mux.py``.
