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

Mismatch of the ``vmid`` replica
--------------------------------

With ``delvtrand`` on the replica's two devices over seeds 1 to 32 (sigma 15 mV / sqrt(fins)),
``vmid`` less the CTLE output common mode had a sigma of 6.0 to 7.6 mV and a worst seed of 15.4
to 18.7 mV over the corners (``bias_gen.py``, all corners, with the replica). At typical the
4-fin tail gave 7.0 mV of the 7.1 mV sigma and the 9-fin input device 0.15 mV (trial runs of the
bench's tracking deck with one device drawn at a time). The bench reference is centred on
``vmid``, and the architecture allows 2 mV between its common mode and the CTLE output's.

- Cause: the replica is one twenty-fifth of a CTLE2 half circuit to save current, and its tail
  current sets ``vmid`` through 2.3 kohm. A 7.5 mV threshold sigma on 4 fins moves that current by
  about 8 %, against 89 mV of drop. No separate replica can follow CTLE2's own mismatch either,
  which moves its output common mode by 0.77 mV sigma, worst 1.77 mV over 32 seeds (a trial run of
  the same deck at typical, ``delvtrand`` on CTLE2's pair and tail devices alone).
- Attempt, by estimate only: a replica of one fifth of a half circuit would draw about 0.19 mA
  more and still leave about 3 mV of sigma.
- Fix: the replica is gone. The lane takes ``vmid`` from the CTLE2 outputs through two 50 kohm
  resistors onto 1 pF (the RDAC datasheet, Common-mode reference). ``vmid`` less the CTLE output
  common mode is now -1.3 to -1.8 uV at every corner, and over seeds 1 to 32 on CTLE1, CTLE2 and
  the RDAC its sigma is below 1 uV, while the CTLE output common mode itself moves by 0.76 to
  0.95 mV sigma (``rdac_vmid.py``, all corners, transistors). The cell draws 39 uA less at
  typical.
