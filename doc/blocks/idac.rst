Current DAC
===========

Design
------

The current DAC sinks the RDAC string current into ``iout``. It is a binary NMOS mirror of the
``nref`` diode in ``bias_gen`` (``nmos_rvt`` nfin=8 carrying IREF, 20 uA). Every branch is an
eight-high stack of ``nmos_rvt`` devices with its gates on ``nref`` and an ``nmos_lvt`` switch on
top. One LSB is a stack of 2-fin devices, about 0.55 uA, and bit b has 2^(b+1) fins per device.
A base branch of 81 LSB is always on, so the full scale runs from 81 to 144 LSB. With the nominal
current defined as 108 LSB, code 0 gives 0.75, code 25 gives 0.981 and code 63 gives 1.333 of
nominal, linear in the code.

We sink rather than source because the string's bottom end sits near ``vmid`` less 32 mV, about
0.5 V. An NMOS sink there keeps more than 0.2 V above its compliance at 0.665 V, while a PMOS source
at the string's top would have had less than 100 mV.

The stacks work at about a ninth of the diode's current density straight from ``nref``, so the DAC
needs no second mirror and its full scale stays near 80 uA. The stack does not track a single
20 nm device exactly, and the DAC's gain against IREF moves by +3.6 % at the slow corner and
-2.8 % at the fast corner (table below). Calibration absorbs this, but it uses part of the
current range at the corners (see the RDAC datasheet).

Every switch runs at 0.55 uA per fin, so all branches see the same switch drop of about 40 mV.

The cell holds 63 transistors, seven branches of nine. Together with the RDAC's 313 that makes 376
for the threshold path.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``i5`` .. ``i0``
     - in
     - ``icode``, binary, CMOS levels, ``i5`` first
   * - ``nref``
     - in
     - gate of the IREF diode in ``bias_gen``
   * - ``iout``
     - out
     - current sink, to the RDAC's ``iin``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

From ``idac_dc.py`` (transistors), with ``nref`` from an ``nmos_rvt`` nfin=8 diode fed by an
ideal 20 uA and ``iout`` held at 0.5 V. The deck sets ``rshunt`` to 10 Gohm, and its shunt currents
set the DNL floor in the table. Compliance is the lowest ``iout`` voltage at which the
current stays within 1 % of its value at 0.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Code 0 (uA)
     - 44.84
     - 46.50
     - 44.30
     - 43.60
   * - Code 25 (uA)
     - 58.67
     - 60.80
     - 57.97
     - 57.06
   * - Code 63 (uA)
     - 79.70
     - 82.54
     - 78.75
     - 77.51
   * - Code 63 over code 0
     - 1.777
     - 1.775
     - 1.778
     - 1.778
   * - Worst DNL without mismatch (LSB)
     - 0.0015
     - 0.0014
     - 0.0013
     - 0.0015
   * - Compliance, codes 0 and 63 (V)
     - 0.305
     - 0.295
     - 0.260
     - 0.335

In the RDAC the output sits at 0.47 to 0.51 V with the bench ``vmid`` of 0.53 V, so the headroom
above compliance is at least 0.17 V at the slow corners, against 100 mV required.

Input capacitance at typical (AC at 100 MHz): ``i5`` 0.72 fF, ``i0`` 0.02 fF, and ``nref``
84 fF, which is the gate load of all the stacks (the RDAC and IDAC together, DC only).

Rerun
-----

From ``benches/rdac``::

   python idac_dc.py --corner typical
   python idac_dc.py --corner slow
   python idac_dc.py --corner slow_cold
   python idac_dc.py --corner fast

Not done
--------

- Mismatch. An LSB branch holds 16 fins of gate area (3.75 mV sigma of Vt). We estimate about
  0.7 LSB sigma of DNL at the 31 to 32 step from that, which leaves calibration a step of up to
  about 2 LSB (not run).
- Settling of the current after an ``icode`` change, and supply rejection.
