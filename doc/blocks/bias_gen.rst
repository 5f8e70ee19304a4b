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

The core can rest at zero current. The bench IREF, mirrored by the single fin ``Nsu``, pulls the
node ``kick`` low, and ``Npk`` injects current into the core until the core's own mirror lifts
``kick`` to within 20 mV of ``vdd`` and turns ``Npk`` off.

``nref`` is the gate line of the current DAC's reference, which carries exactly IREF. The
reference is a copy of a current DAC branch, an always-on 36-fin ``nmos_lvt`` switch over an
eight-high stack of 648-fin ``nmos_rvt`` devices, so the DAC's current is IREF times the fin ratio
at every corner and its mismatch sigma stays below 1 % (see the current DAC datasheet). A
10 kohm resistor closes the diode between ``iref`` and ``nref`` and carries no DC current. With
about 0.6 pF of stack gates on ``nref`` it also sets a slow start, so ``nref`` reaches its final
value 11 ns after the supply ramp starts, while ``nbias`` takes 4 ns.

The cell no longer makes ``vmid``. A replica of CTLE2 here could not follow CTLE2's own
mismatch and added its own (see the failure notes), so the lane now takes ``vmid`` from the CTLE2
outputs through two resistors (the RDAC datasheet). The ``vmid`` port is left unconnected inside
the cell until the instance lines drop it.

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
     - gate line of the current DAC's reference stack, DC only
   * - ``vmid``
     - none
     - unconnected, kept for the instance lines
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

From ``bias_gen.py`` (transistors, all corners, after the replica was removed). The bench
loads ``nref`` with the current DAC at code 25, its output held at 0.57 V near the string's
bottom end. The supply current counts IREF. The tail figure is a 100-fin ``nmos_rvt`` device on
``nbias`` at 0.2 V of Vds. Start-up ramps ``vdd`` and IREF together from zero in 2 ns.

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
     - 0.284
     - 0.261
     - 0.317
     - 0.293
   * - Supply current (uA)
     - 82.4
     - 82.5
     - 61.4
     - 91.5
   * - ``nbias`` within 10 mV after the ramp starts (ns)
     - 4.0
     - 4.6
     - 5.7
     - 3.3
   * - ``nref`` within 1 mV after the ramp starts (ns)
     - 11.8
     - 11.5
     - 11.4
     - 11.9

The tail current falls by a third at the cold corners, because the core current follows absolute
temperature. Other CML blocks that take a swing from ``nbias`` see that too. Removing the replica
saved 39 uA at typical (121 uA before).

Rerun
-----

From ``benches/frontend``::

   python bias_gen.py typical slow slow_cold fast

``--ripple`` adds the ``vmid`` ripple run of the RDAC datasheet.

Not done
--------

- Supply rejection and noise of ``nbias``.
- Dropping the ``vmid`` port together with every instance line that names it.
