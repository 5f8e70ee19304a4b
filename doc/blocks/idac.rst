Current DAC
===========

Design
------

The current DAC sinks the RDAC string current into ``iout``. It is a binary NMOS mirror of the
reference stack in ``bias_gen``, which carries IREF (20 uA). Every branch is an eight-high stack
of ``nmos_rvt`` devices with its gates on ``nref`` and an ``nmos_lvt`` switch on top. The
reference is a copy of a branch with 36 LSB of fins and its switch held on, so the mirror ratio is
the fin ratio at every corner and one LSB is IREF / 36, about 0.556 uA. An LSB branch has 18 fins
per device and bit b has 18 x 2^b. A base branch of 81 LSB is always on, so the full scale runs
from 81 to 144 LSB. With the nominal current defined as 108 LSB, code 0 gives 0.75, code 25 gives
0.981 and code 63 gives 1.333 of nominal, linear in the code.

We sink rather than source because the string's bottom end sits 32 mV below ``vmid``, 0.53 to
0.62 V. An NMOS sink there keeps more than 0.2 V above its compliance at 0.665 V, while a PMOS
source at the string's top would have had less than 100 mV.

The fin count is set by mismatch. With 15 mV / sqrt(fins) on every device the mirror's current
sigma must stay at or below 1 % (the architecture, Monitor threshold), so that the calibrated code
stays inside codes 3 to 57 for every mismatch seed at rscale 0.8 and 1.2. The stacks work at about
0.031 uA per fin, in weak inversion, where the current's sensitivity to threshold is close to its
largest, so the sigma falls only as about the 0.3 power of the fin count (see the failure notes).
The reference stack holds 5184 fins and the base branch 11664.

Every switch runs at 0.55 uA per fin, so all branches and the reference see the same switch drop
of about 40 mV.

The cell holds 63 transistors, seven branches of nine, and the reference in ``bias_gen`` adds
nine. Together with the RDAC's 313 that makes 385 for the threshold path, 8 more than with the
single reference diode.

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
     - gate line of the reference stack in ``bias_gen``, DC only
   * - ``iout``
     - out
     - current sink, to the RDAC's ``iin``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

All figures are from transistors. ``idac_dc.py`` runs the cell on ``bias_gen``'s reference with
an ideal 20 uA IREF and ``iout`` held at 0.5 V. The deck sets ``rshunt`` to 10 Gohm, and its
shunt currents set the DNL floor in the table. Compliance is the lowest ``iout`` voltage at which
the current stays within 1 % of its value at 0.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Code 0 (uA)
     - 45.58
     - 45.66
     - 45.27
     - 45.65
   * - Code 25 (uA)
     - 59.64
     - 59.70
     - 59.24
     - 59.74
   * - Code 63 (uA)
     - 81.01
     - 81.04
     - 80.48
     - 81.15
   * - Code 25 against typical (%)
     - 0
     - +0.10
     - -0.67
     - +0.17
   * - Code 63 over code 0
     - 1.778
     - 1.775
     - 1.778
     - 1.778
   * - Worst DNL without mismatch (LSB)
     - 0.0014
     - 0.0014
     - 0.0012
     - 0.0014
   * - Compliance, codes 0 and 63 (V)
     - 0.320
     - 0.300
     - 0.265
     - 0.345

The gain against IREF now moves by less than 0.7 % over the corners, where the single 8-fin
reference diode let it move by +3.6 % and -2.8 %.

Mismatch
~~~~~~~~

``idac_mismatch.py`` runs ``bias_gen`` and the current DAC from DC operating points with
``iout`` held 32 mV below ``bias_gen``'s own ``vmid``, where the string's bottom end sits after
calibration. Every device of the reference stack and of the current DAC carries ``delvtrand``
drawn with sigma 15 mV / sqrt(nfin x nf x m), seeds 1 to 32, and seed 0 is the nominal draw. Each
seed runs code 0 and the six single-bit codes, and the 64-code table is their sum, checked against
codes 25 and 63 directly (agreement within 0.0001 %). The ideal calibrated code is the fractional
code at which a unit carries 0.5 mV, so the span is 127 mV, with the unit resistor of 8.38 ohm
times rscale.

.. list-table:: Current sigma over 32 seeds (%)
   :header-rows: 1

   * - Code
     - typical
     - slow
     - slow_cold
     - fast
   * - 0
     - 0.80
     - 0.63
     - 0.90
     - 0.95
   * - 25
     - 0.70
     - 0.55
     - 0.79
     - 0.83
   * - 63
     - 0.72
     - 0.57
     - 0.80
     - 0.85
   * - Worst seed at code 25
     - 1.48
     - 1.18
     - 1.73
     - 1.75

.. list-table:: Ideal calibrated code, nominal and range over the 32 seeds
   :header-rows: 1

   * - rscale
     - typical
     - slow
     - slow_cold
     - fast
   * - 0.8
     - 51.50 (49.40 to 53.08)
     - 51.45 (49.77 to 52.71)
     - 52.43 (50.01 to 54.20)
     - 51.19 (48.72 to 53.05)
   * - 1.0
     - 24.99 (23.19 to 26.25)
     - 24.91 (23.57 to 25.91)
     - 25.74 (23.91 to 27.19)
     - 24.75 (22.58 to 26.23)
   * - 1.2
     - 7.32 (5.66 to 8.47)
     - 7.20 (5.87 to 8.10)
     - 7.95 (6.02 to 9.26)
     - 7.13 (5.22 to 8.47)

The closest approach to code 3 is 2.22 codes (fast, rscale 1.2) and to code 57 is 2.80 codes
(slow_cold, rscale 0.8). The sigma of the ideal code over the seeds is at most 1.16 codes. These
figures hold the current DAC's mirror alone. The monitor's residual offset, its aux-to-main gain
ratio, the kickback and ``vmid``'s replica mismatch are left to the RDAC and monitor-slicer bench.

Input capacitance at typical (AC at 100 MHz), from the run with 2 fins per LSB: ``i5`` 0.72 fF and
``i0`` 0.02 fF. The switches are unchanged. The gate load on ``nref`` is about 0.6 pF with the
reference (AC at 1 MHz), so ``nref`` settles within 1 mV 11 ns after the supply ramp starts (see the lane bias
datasheet).

Rerun
-----

From ``benches/rdac``::

   python idac_dc.py --corner typical
   python idac_dc.py --corner slow
   python idac_dc.py --corner slow_cold
   python idac_dc.py --corner fast
   python idac_mismatch.py --corner typical
   python idac_mismatch.py --corner slow
   python idac_mismatch.py --corner slow_cold
   python idac_mismatch.py --corner fast

``idac_mismatch.py`` takes ``--rscale`` (0.8, 1.0 and 1.2 by default) and ``--seeds`` (32), and
takes about 3 s for each rscale. Results go to ``build/idac``.

Not done
--------

- Settling of the current after an ``icode`` change, and supply rejection.
- The input capacitance of the code inputs with the new stacks (the switches did not change).
