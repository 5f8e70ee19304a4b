RDAC
====

Design
------

The threshold comes from a string of 128 units of 8.52 ohm times rscale. It carries the current
DAC's output, and a unit drops 0.5 mV at 58.7 uA, which is ``icode`` 25 at typical. Taps 0 to 127
lie one unit apart, with a half unit beyond each end tap, so the string holds 64 mV. ``refp``
reads tap k and ``refn`` reads tap 127-k (k = ``vcode``), and the threshold ``refp - refn`` is
(k - 63.5) units of 1 mV.

The current DAC sinks the string current at ``iin``, the bottom end. A ``pmos_lvt`` pass device of
240 fins sources it at the top. An amplifier with an ``lvt`` sense pair compares the string centre,
between taps 63 and 64, with ``vmid`` and drives the pass device's gate, so the centre sits at
``vmid`` and both outputs sit symmetrically about it for every code. ``vmid`` only sees a 16-fin
gate. A 30 fF Miller capacitor across the pass device sets the loop's dominant pole. The pass
device runs at the same current density as the amplifier's PMOS load, so the loop balances with
almost no input error. The amplifier's tail is a resistor, and its current falls with rscale
exactly as the calibrated string current does, so that density holds after calibration at any
resistor spread.

The string is cut into 16 groups of eight taps. Each selector has two levels of ``lvt``
transmission gates with 4 fins a device. The first level connects one tap of each group to the
group's node and is driven by the three low code bits. The second connects one group node to the
output and is driven by the four high bits. Because 127-k is the bitwise complement of k,
``refn``'s selector is wired to the taps in reverse order and shares one decoder with ``refp``.
The decoder is seven inverter pairs, eight NAND3 and sixteen NAND4 gates with inverters, all
``rvt``. The path from a tap to an output is two gates.

Supply current is the string current plus about 4 uA for the amplifier. It is 62.9 uA at typical
after calibration (44 uW at 0.7 V) and at most 79 uA at rscale 0.8 (58 uW at 0.735 V). The IDAC
current is part of that figure.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``v6`` .. ``v0``
     - in
     - ``vcode``, binary, CMOS levels, ``v6`` first, 0.18 fF each
   * - ``iin``
     - in
     - string current, sunk by the current DAC's ``iout``
   * - ``vmid``
     - in
     - CTLE output common-mode replica, 0.22 fF and gate leakage only
   * - ``refp``, ``refn``
     - out
     - threshold to the monitor slicer's aux pair, tap k and tap 127-k
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

All figures are from transistors. ``rdac_dc.py`` reads the 128 taps from DC operating points of
``idac`` and ``rdac`` together, with ``nref`` from an ``nmos_rvt`` nfin=8 diode fed by an ideal
20 uA, ``vmid`` from an ideal 0.53 V through 10 kohm, and 2 fF plus 5 fF times ``wire_scale`` on
each output. It predicts the best ``icode`` from the span at ``icode`` 25 and a current DAC table
taken at the same corner, then runs that code. INL and DNL are against the line (k - 63.5) mV
with no offset or gain removed, so the calibration residual counts in them. The common-mode error
is the largest of (``refp`` + ``refn``)/2 less ``vmid`` over the 128 codes.

.. list-table:: Calibrated code, ideal (fractional) code in brackets
   :header-rows: 1

   * - rscale
     - typical
     - slow
     - slow_cold
     - fast
   * - 0.8
     - 51 (51.44)
     - 47 (46.87)
     - 53 (53.05)
     - 55 (55.17)
   * - 1.0
     - 25 (24.96)
     - 21 (21.25)
     - 26 (26.24)
     - 28 (27.96)
   * - 1.2
     - 7 (7.30)
     - 4 (4.17)
     - 8 (8.37)
     - 10 (9.82)

.. list-table:: At the calibrated code, worst of rscale 0.8, 1.0 and 1.2
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Span error (%)
     - -0.36
     - -0.24
     - -0.40
     - +0.23
   * - INL (LSB)
     - 0.23
     - 0.15
     - 0.25
     - 0.15
   * - DNL (LSB)
     - 0.004
     - 0.002
     - 0.004
     - 0.002
   * - Common-mode error (mV)
     - 0.07
     - 0.22
     - 0.35
     - 0.10
   * - Selector error at codes 0 and 127 (uV)
     - 12
     - 37
     - 13
     - 9
   * - Supply current at rscale 0.8 (uA)
     - 78.3
     - 79.0
     - 78.0
     - 78.3

The DNL is near zero because the resistors are ideal and the selectors carry no DC current. The
selector error is gate leakage of the transmission gates through their on resistance. Away from
calibration the common-mode error grows to 2.1 mV at the slow corner with rscale 1.2 and
``icode`` 63, where the pass device carries 1.7 times its calibrated current.

With ``vmid`` set to the levels that ``bias_gen`` gives (0.611 V at typical, 0.563 V at slow,
0.652 V at fast), every calibrated code stays the same, the common-mode error stays below 0.3 mV
and the selector error rises to 68 uV at slow (``rdac_dc.py --vmid``). At fast with 0.652 V, where
the pass device has only 83 mV across it, the full-scale step settles in 530 ps.

``rdac_settle.py`` steps ``vcode`` from 0 to 127 and back through 500 ohm with 25 ps edges, at the
calibrated code of the corner's own rscale. Settling is measured from the code edge to the last
time ``refp - refn`` leaves its final value by 0.5 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Settling to 0.5 LSB (ps)
     - 355
     - 500
     - 455
     - 480
   * - Same, ``wire_scale`` 2 (ps)
     -
     - 735
     - 660
     -

The budget is one 750 MHz word, 1333 ps. The decoder switching kicks the string, and the centre
moves by up to 29 mV for a moment, but it is back within 0.5 mV of ``vmid`` 0.7 ns after the
edge. Output common mode is thus settled before the word ends.

The bench takes about one CPU minute a corner for all three rscale values with ``icode`` 0, 25
and 63 included, and about 20 s a corner and rscale in ``--quick`` mode. A settling run takes
about 26 s.

Kickback from the monitor slicer
--------------------------------

``rdac_kickback.py`` runs ``strongarm_mon`` at 6 GHz on ``refp`` and ``refn`` (clock from 50 ohm
with 20 ps edges, main inputs from 600 ohm at the threshold plus and minus 10 mV, alternating each
cycle). The aux pair's 32-fin gates kick both outputs by about 55 mV of common mode at every clock
edge, and the RDAC's output resistance of a few kohm lets them recover with a time constant near
50 ps. At typical with ``icode`` 25:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``vcode`` 96
     - ``vcode`` 127
   * - Quiet threshold (mV)
     - 32.51
     - 63.53
   * - Threshold shift at the clock edge's midpoint (mV)
     - -1.77
     - -3.59
   * - Same, 10 ps later (mV)
     - -3.8 to -5.3
     - -8.3 to -9.7
   * - Common mode at the clock edge's midpoint (mV)
     - 7.2
     - 6.9
   * - Differential ripple over a cycle (mV)
     - -6.1 to 4.8
     - -10.2 to 9.2

The shift grows with the threshold, so it acts mostly as a gain loss of about 5.5 %. Calibration
through the monitor would absorb it with a higher ``icode``, but that uses up the range left at
rscale 0.8 (see below). The threshold that the slicer actually applies depends on where in the
kick it integrates, so only the monitor-slicer bench can give it.

A 100 fF hold capacitor on each output (tried with 8-fin first-level and 16-fin second-level gates)
cut the shift at code 127 to 0.15 mV and the common mode to 2.4 mV. A full-scale step then took
2.5 ns at the slow corner, against the 1.33 ns budget, so the cell ships without it. The options
are a lower-impedance output, less kickback from the aux pair, or a longer wait after the
full-scale steps of calibration. A one-code step of the sweep settles far faster than a
full-scale step.

Calibration range
-----------------

At typical the calibrated code leaves about 9 % of current range at each end (code 7 at rscale
1.2 and 51 at rscale 0.8). The current DAC's gain against IREF moves with the corner, so the
margin shrinks to 5.1 % above code 0 at the slow corner with rscale 1.2, and to 5.7 % below code 63
at the fast corner with rscale 0.8. A 2 % aux gain ratio and 2 mV of residual monitor offset
together move one of the two calibration searches by up to 5.1 %. The slow corner with rscale
1.2 therefore has no margin left in that worst case. If the kickback's gain loss of about 5.5 %
holds at the fast corner, rscale 0.8 there needs about code 62.6 before any offset or gain ratio.
Neither case has been run with the calibration searches on the monitor slicer.

Rerun
-----

From ``benches/rdac``::

   python rdac_dc.py --corner typical
   python rdac_dc.py --corner slow
   python rdac_dc.py --corner slow_cold
   python rdac_dc.py --corner fast
   python rdac_settle.py --corner typical --icode 25
   python rdac_settle.py --corner slow --icode 4
   python rdac_settle.py --corner slow_cold --icode 8
   python rdac_settle.py --corner fast --icode 55
   SIGNOFF_WIRE_SCALE=2 python rdac_settle.py --corner slow --icode 4
   python rdac_kickback.py --corner typical --vcode 127
   python rdac_kickback.py --corner typical --vcode 96

``--rscale`` picks the resistor spreads, ``--quick`` leaves out ``icode`` 0 and 63, and ``--vmid``
sets the ``vmid`` source. Results go to ``build/rdac``.

Not done
--------

- The monitor-slicer bench (aux-to-main gain ratio, calibration searches, offset subtraction).
  The specification's span, INL and DNL rows need it.
- Mismatch. The sense pair gives about 5.3 mV sigma on the output common mode (estimated). That
  is more than the 1 mV allowed for the aux inputs, and it adds to ``vmid``'s own
  offset.
- Stability margins in AC. The loop was judged from its step response only.
- A fix for the kickback above, and the kickback at corners other than typical.
- Settling after an ``icode`` change, supply rejection and noise.
