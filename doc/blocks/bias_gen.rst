Lane bias
=========

Design
------

The core is a beta multiplier of two ``nmos_slvt`` devices in a 1:8 ratio with a resistor in the
source of the larger one and a ``pmos_lvt`` mirror on top. Near weak inversion its current is
``n*Vt*ln(8)/Rcore``, so the gm of an ``slvt`` device at the same current density follows
``1/Rcore``. The CTLE input pairs are ``slvt`` at a similar density, and their gain ``gm*rl`` holds
against the resistor spread. A PMOS branch at four times the core current (40 uA) feeds the
``nmos_rvt`` nfin=4 diode that makes ``nbias``, so an ``nmos_rvt`` tail carries 10 uA per fin at
typical with its drain at the diode voltage, and 8.9 uA per fin at 0.2 V of Vds.

The core can rest at zero current. The bench IREF, mirrored at one eighth by ``Nsu``, pulls the
node ``kick`` low, and ``Npk`` injects current into the core until the core's own mirror lifts
``kick`` to within 20 mV of ``vdd`` and turns ``Npk`` off.

``nref`` is the gate of an ``nmos_rvt`` nfin=8 diode that carries exactly IREF. A 10 kohm resistor
closes the diode between ``iref`` and ``nref`` and carries no DC current.

``vmid`` is a one-twenty-fifth replica of a CTLE2 half circuit: the 2.3 kohm load, a 9-fin
``slvt`` device whose gate follows its drain (CTLE2's input sits at CTLE1's output common mode) and
a 4-fin ``rvt`` tail on ``nbias``. Its source impedance is about 2.2 kohm, so the consumer must
draw no current from it. The replica sizes follow the CTLE2 instance sizes, and must be changed
with them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``iref``
     - in
     - bench reference current, 20 uA into the pin
   * - ``nbias``
     - out
     - gate line of every CML tail, 10 uA per ``nmos_rvt`` fin at typical
   * - ``nref``
     - out
     - gate of the IREF diode (``nmos_rvt`` nfin=8) for the current DAC
   * - ``vmid``
     - out
     - replica of the CTLE output common mode, high impedance
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

From ``bias_gen.py`` (transistors). The supply current counts IREF. The tail figure is a
100-fin ``nmos_rvt`` device on ``nbias`` at 0.2 V of Vds. Start-up ramps ``vdd`` and IREF
together from zero in 2 ns. The ``vmid`` error is against the CTLE output common mode of the
front-end bench (``ctle_ac.py``) at 0.45 V input common mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - ``nbias`` (V)
     - 0.465
     - 0.492
     - 0.457
     - 0.453
   * - Tail current at 0.2 V Vds (uA per fin)
     - 8.88
     - 8.55
     - 5.96
     - 10.25
   * - ``nref`` (V)
     - 0.365
     - 0.365
     - 0.393
     - 0.360
   * - ``vmid`` (V)
     - 0.611
     - 0.563
     - 0.595
     - 0.652
   * - ``vmid`` less CTLE output common mode (mV)
     - 0.1
     - 0.2
     - 0.0
     - 0.2
   * - ``vmid`` source impedance (kohm)
     - 2.2
     - 2.6
     - 2.7
     - 1.8
   * - Supply current (uA)
     - 123
     - 122
     - 89
     - 139
   * - ``nbias`` within 10 mV after the ramp starts (ns)
     - 4.0
     - 4.6
     - 5.6
     - 3.3

The tail current falls by a third at the cold corners, because the core current follows absolute
temperature. Other CML blocks that take a swing from ``nbias`` see that too. At an input common
mode of 0.40 V the ``vmid`` error grows to 0.7 mV at the slow corner, because CTLE1's output common
mode then moves away from CTLE2's.

Rerun
-----

From ``benches/frontend``::

   python bias_gen.py typical slow slow_cold fast

Not done
--------

- Mismatch of the replica. Its 4-fin tail gives about 3 mV sigma on ``vmid`` (estimated, not run).
- Supply rejection and noise of ``nbias``.
