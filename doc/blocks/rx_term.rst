Receiver termination
====================

Design
------

Each pad has 50 ohm to a centre tap ``vcm_ac`` that is decoupled to ``vss`` by 2 pF, and 150 fF
of pad and ESD capacitance. The input is DC-coupled, so the bench transmitter sets the common mode
through the termination, and the centre tap only carries common-mode return current. At 6 GHz the
decoupling is 13 ohm, a quarter of the termination. The resistors and capacitors follow the corner
scales.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - pads, the channel's receive end and CTLE1's input
   * - ``vcm_ac``
     - out
     - centre tap, 0.45 V set by the transmitter
   * - ``vss``
     - supply
     - ground

Results
-------

From ``ctle_ac.py`` at 6 GHz (transistors for CTLE1), per pin under differential drive, with
CTLE1 on the pins:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Pin capacitance, pad and CTLE1 (fF)
     - 153.8
     - 168.5
     - 168.5
     - 139.2
   * - Common mode at the pins (V)
     - 0.450
     - 0.450
     - 0.450
     - 0.450

Rerun
-----

From ``benches/frontend``: ``python ctle_ac.py CORNER``.
