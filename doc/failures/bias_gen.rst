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

Calibration reference away from the operating common mode
---------------------------------------------------------

The bench reference VREF sat at 0.55 V at every corner, while the CTLE output common mode is 0.56
to 0.65 V. The monitor's threshold moves by about 4.3 % for 61 mV of main-pair common mode, so
calibration at typical set the current 4.5 % high for operation.

- Cause: ``vmid`` was internal to the lane, so nothing outside could follow it.
- Fix: ``vmid`` is a port of ``rx_lane``, just before ``vdd vss``, and the bench centres VREF on
  it. One DC operating point of the front end with ``bias_gen`` puts ``vmid`` within 0.25 mV of
  the CTLE output common mode at 0.45 V input common mode and within 0.67 mV at 0.40 V, at every
  corner (``bias_gen.py``, all corners).

Open: mismatch of the ``vmid`` replica
--------------------------------------

With ``delvtrand`` on the replica's two devices over seeds 1 to 32 (sigma 15 mV / sqrt(fins)),
``vmid`` less the CTLE output common mode has a sigma of 6.0 to 7.6 mV and a worst seed of 15.4
to 18.7 mV over the corners (``bias_gen.py``, all corners). At typical the 4-fin tail gives
7.0 mV of the 7.1 mV sigma and the 9-fin input device 0.15 mV (trial runs of the bench's tracking
deck with one device drawn at a time). The architecture allows 2 mV between the reference's common mode and the CTLE
output's, and 1 mV between the RDAC outputs and the main pair.

- Cause: the replica is one twenty-fifth of a CTLE2 half circuit to save current, and its tail
  current sets ``vmid`` through 2.3 kohm. A 7.5 mV threshold sigma on 4 fins moves that current by
  about 8 %, against 89 mV of drop.
- A larger replica does not close it within the bias budget. One fifth of a half circuit would
  draw about 0.19 mA more and still leave about 3 mV. CTLE2's own pair and tails move its output
  common mode by 0.77 mV sigma, worst 1.77 mV over 32 seeds (a trial run of the same deck at
  typical, ``delvtrand`` on ``x2``'s pair and tail devices alone), which no separate replica can follow.
- Proposed fix, outside this block: take ``vmid`` from the CTLE outputs themselves, by two equal
  resistors from ``ctlep`` and ``ctlen`` to a node decoupled to ground, so the RDAC centre and
  the test pin sit on the actual output common mode. This changes the front end of ``rx_lane``
  and the architecture's replica, so it was not done here.
