Lane bias
=========

Reference diode left off the IREF pin
-------------------------------------

The first netlist drew the IREF diode between ``nref`` and ``vss`` only, so the bench current had
no path into it. ``nref`` read 0.2 mV in the first front-end run (``ctle_ac.py``, typical), and
the start-up pull-down ``Nsu``, whose gate is ``nref``, had no drive.

- Cause: ``iref`` and ``nref`` are two ports of the cell, and the diode tied only one of them.
- Fix: the diode's drain is ``iref`` and a 10 kohm resistor closes it to the gate ``nref``. It
  carries no DC current, so the diode still carries exactly IREF, and it filters ``nref``.
  ``nref`` now reads 0.365 V at typical.
