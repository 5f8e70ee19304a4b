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
     - gate line of the current DAC's reference stack, DC only
   * - ``vmid``
     - out
     - replica of the CTLE output common mode, high impedance
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

From ``bias_gen.py`` (transistors). The bench loads ``nref`` with the current DAC at code 25, its
output held 32 mV below ``vmid``. The supply current counts IREF. The tail figure is a 100-fin
``nmos_rvt`` device on ``nbias`` at 0.2 V of Vds. Start-up ramps ``vdd`` and IREF together from
zero in 2 ns. The ``vmid`` error is against the CTLE output common mode in one DC operating point
of ``rx_term``, ``bias_gen`` and both CTLE stages with their slicer and route loads, with the pads
driven through 50 ohm at 0.45 V.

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
   * - ``vmid`` (V)
     - 0.611
     - 0.563
     - 0.595
     - 0.652
   * - CTLE output common mode (V)
     - 0.611
     - 0.562
     - 0.595
     - 0.652
   * - ``vmid`` less CTLE output common mode (mV)
     - 0.12
     - 0.25
     - 0.05
     - 0.11
   * - Same at 0.40 V input common mode (mV)
     - 0.29
     - 0.67
     - 0.15
     - 0.23
   * - Sigma of the same with replica mismatch, 32 seeds (mV)
     - 7.08
     - 6.02
     - 6.94
     - 7.62
   * - Worst seed (mV)
     - 17.5
     - 15.4
     - 16.9
     - 18.7
   * - ``vmid`` source impedance (kohm)
     - 2.2
     - 2.6
     - 2.7
     - 1.8
   * - Supply current (uA)
     - 121
     - 120
     - 87
     - 137
   * - ``nbias`` within 10 mV after the ramp starts (ns)
     - 4.0
     - 4.6
     - 5.7
     - 3.3
   * - ``nref`` within 1 mV after the ramp starts (ns)
     - 10.9
     - 10.6
     - 11.4
     - 11.4

The tail current falls by a third at the cold corners, because the core current follows absolute
temperature. Other CML blocks that take a swing from ``nbias`` see that too. At an input common
mode of 0.40 V the ``vmid`` error grows to 0.67 mV at the slow corner, because CTLE1's output
common mode then moves away from CTLE2's.

``vmid`` is a test pin of ``rx_lane``, so a tester or the lane bench reads it and centres the
monitor reference VREF on it at each corner. Without mismatch the figures above keep that
centring within 0.7 mV of the operating common mode, inside the 2 mV that the architecture
allows. The replica's own mismatch (``delvtrand`` on ``Nrep`` and ``Nrept``, sigma 15 mV /
sqrt(fins), seeds 1 to 32) moves ``vmid`` by 6 to 7.6 mV sigma, which misses it (see the failure
notes).

Rerun
-----

From ``benches/frontend``::

   python bias_gen.py typical slow slow_cold fast

Not done
--------

- A fix for the replica's mismatch.
- Supply rejection and noise of ``nbias``.
