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

The string is cut into 16 groups of eight taps. A code k of 64 or more puts ``refp`` in the upper
half and ``refn`` in the lower half, and a smaller code does the opposite. Each half therefore has
one selector, and a crossbar of four ``pmos_lvt`` devices steered by ``v6`` connects the two
selectors to ``refp`` and ``refn``. The half code m is the code's low six bits when ``v6`` is set
and their complement otherwise. The upper selector reads tap 64 + m and the lower one tap 63 - m,
so one decoder of m serves both halves, with the lower half wired in reverse order.

Every switch is a single PMOS. The taps sit near 0.5 to 0.6 V, where a PMOS with its gate at 0 V
is well on and one with its gate at ``vdd`` is off, while an NMOS would barely conduct. The first
level has 4-fin ``pmos_slvt`` devices, the group and crossbar devices are 16-fin ``pmos_lvt``. The
path from a tap to an output is three devices. The half code comes from a transmission-gate
multiplexer per bit, and the decoder is 16 NAND3 gates whose active-low outputs drive the PMOS
gates directly, all ``rvt``. A 6 fF capacitor on each output halves the monitor slicer's kickback
(see below).

The cell holds 313 transistors after expanding its subcircuits.

.. list-table::
   :header-rows: 1

   * - Part
     - Transistors
   * - Code buffers and half-code multiplexers
     - 64
   * - Decoder, 16 NAND3
     - 96
   * - Selectors, 16 groups of eight tap switches and one group switch
     - 144
   * - Output crossbar
     - 4
   * - Centre hold
     - 5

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
is the largest of (``refp`` + ``refn``)/2 less ``vmid`` over the 128 codes. The selectors are
checked at codes 0, 63, 64 and 127, which are the longest and shortest paths of both halves.
Typical ran in full, the other corners with ``--quick``.

.. list-table:: Calibrated code, ideal (fractional) code in brackets
   :header-rows: 1

   * - rscale
     - typical
     - slow
     - slow_cold
     - fast
   * - 0.8
     - 51 (51.50)
     - 47 (46.92)
     - 53 (53.10)
     - 55 (55.23)
   * - 1.0
     - 25 (25.00)
     - 21 (21.29)
     - 26 (26.28)
     - 28 (28.01)
   * - 1.2
     - 7 (7.34)
     - 4 (4.20)
     - 8 (8.41)
     - 10 (9.86)

.. list-table:: At the calibrated code, worst of rscale 0.8, 1.0 and 1.2
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Span error (%)
     - -0.39
     - -0.28
     - -0.45
     - -0.20
   * - INL (LSB)
     - 0.25
     - 0.18
     - 0.28
     - 0.13
   * - DNL (LSB)
     - 0.004
     - 0.003
     - 0.005
     - 0.002
   * - Common-mode error (mV)
     - 0.07
     - 0.21
     - 0.35
     - 0.10
   * - Selector error at codes 0, 63, 64 and 127 (uV)
     - 3
     - 31
     - 4
     - 2
   * - Supply current at rscale 0.8 (uA)
     - 78.2
     - 78.9
     - 77.9
     - 78.2

The DNL is near zero because the resistors are ideal and the selectors carry no DC current. The
selector error is leakage of the off group and crossbar devices through the on path. At typical,
away from calibration, the common-mode error reaches 1.0 mV with rscale 1.2 and ``icode`` 63,
where the pass device carries 1.7 times its calibrated current.

With ``vmid`` set to the levels that ``bias_gen`` gives (0.611 V at typical, 0.563 V at slow,
0.652 V at fast), every calibrated code stays the same, the common-mode error stays below 0.3 mV
and the selector error rises to 71 uV at slow (``rdac_dc.py --quick --vmid``).

``rdac_settle.py`` steps ``vcode`` from one code to another and back through 500 ohm with 25 ps
edges, at the calibrated code of the corner's own rscale. Settling is measured from the code edge
to the last time ``refp - refn`` leaves its final value by 0.5 LSB. The step 0 to 127 only swaps
the crossbar, the steps 64 to 127 and 0 to 63 move both selectors across their whole half, and 63
to 64 swaps the crossbar with the selectors at the centre taps. The table gives the worse of the
step and its return.

.. list-table:: Settling to 0.5 LSB (ps)
   :header-rows: 1

   * - Step
     - typical
     - slow
     - slow_cold
     - fast
   * - 0 to 127
     - 420
     - 595
     - 510
     - 310
   * - 64 to 127
     - 345
     - 500
     - 410
     - 315
   * - 0 to 63
     - 345
     - 505
     - 415
     - 250
   * - 63 to 64
     - 200
     - 340
     - 225
     - 135
   * - 0 to 127, ``wire_scale`` 2
     -
     - 770
     - 655
     -
   * - 64 to 127, ``wire_scale`` 2
     -
     - 640
     - 535
     -
   * - 0 to 63, ``wire_scale`` 2
     -
     - 645
     - 545
     -

The budget is one 750 MHz word, 1333 ps. The decoder switching kicks the string, and the output
common mode moves by up to 22 mV for a moment, but one word after the edge it is within 0.4 mV of
its final value in every run above. At fast with ``vmid`` 0.652 V, where the pass device has only
83 mV across it, the slowest step settles in 380 ps.

``rdac_codes.py`` walks ``vcode`` from 0 to 127, one code a 1.2 ns step with 25 ps edges, and
compares ``refp`` and ``refn`` with tap k and tap 127-k 10 ps before the next step. Every code
reaches its taps.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Worst output error against its tap (uV)
     - 11
     - 31
     - 8
     - 6

The bench takes about 30 s at typical in full and about 10 s a corner in ``--quick`` mode. A
settling run takes about 6 s.

Kickback from the monitor slicer
--------------------------------

``rdac_kickback.py`` runs ``strongarm_mon`` at 6 GHz on ``refp`` and ``refn`` (clock from 50 ohm
with 20 ps edges, main inputs from 600 ohm at the threshold plus and minus 10 mV, alternating each
cycle). The aux pair's 32-fin gates kick both outputs in common mode at every clock edge, and the
RDAC's output resistance of a few kohm lets them recover with a time constant near 50 ps. The
6 fF output capacitors halve the kick. At typical with ``icode`` 25:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``vcode`` 96
     - ``vcode`` 127
   * - Quiet threshold (mV)
     - 32.50
     - 63.50
   * - Threshold shift at the clock edge's midpoint (mV)
     - -1.00
     - -1.95
   * - Same, 10 ps later (mV)
     - -2.1 to -3.0
     - -4.6 to -5.4
   * - Common mode at the clock edge's midpoint (mV)
     - 7.9
     - 7.7
   * - Common-mode ripple over a cycle (mV)
     - -28.7 to 26.0
     - -29.3 to 26.6
   * - Differential ripple over a cycle (mV)
     - -3.5 to 3.1
     - -5.7 to 5.7

The shift grows with the threshold, so it acts mostly as a gain loss of about 3 %. Calibration
through the monitor would absorb it with a higher ``icode``, but that uses up range left at
rscale 0.8 (see below). The threshold that the slicer actually applies depends on where in the
kick it integrates, so only the monitor-slicer bench can give it. The case stays open (see the
RDAC failure notes).

Calibration range
-----------------

At typical the calibrated code leaves about 9 % of current range at each end (code 7 at rscale
1.2 and 51 at rscale 0.8). The current DAC's gain against IREF moves with the corner, so the
margin shrinks to 5.1 % above code 0 at the slow corner with rscale 1.2, and to 5.7 % below code 63
at the fast corner with rscale 0.8. A 2 % aux gain ratio and 2 mV of residual monitor offset
together move one of the two calibration searches by up to 5.1 %. The slow corner with rscale
1.2 therefore has no margin left in that worst case. If the kickback's gain loss of about 3 %
holds at the fast corner, rscale 0.8 there needs about code 59.4 before any offset or gain ratio.
Neither case has been run with the calibration searches on the monitor slicer.

Rerun
-----

From ``benches/rdac``::

   python rdac_dc.py --corner typical
   python rdac_dc.py --corner slow --quick
   python rdac_dc.py --corner slow_cold --quick
   python rdac_dc.py --corner fast --quick
   python rdac_dc.py --corner typical --quick --vmid 0.611
   python rdac_dc.py --corner slow --quick --vmid 0.563
   python rdac_dc.py --corner fast --quick --vmid 0.652
   python rdac_settle.py --corner typical --icode 25
   python rdac_settle.py --corner slow --icode 4
   python rdac_settle.py --corner slow_cold --icode 8
   python rdac_settle.py --corner fast --icode 55
   python rdac_settle.py --corner slow --icode 4 --codes 64 127
   python rdac_settle.py --corner slow --icode 4 --codes 0 63
   python rdac_settle.py --corner slow --icode 4 --codes 63 64
   SIGNOFF_WIRE_SCALE=2 python rdac_settle.py --corner slow --icode 4
   SIGNOFF_WIRE_SCALE=2 python rdac_settle.py --corner slow --icode 4 --codes 64 127
   python rdac_codes.py --corner typical --icode 25
   python rdac_codes.py --corner slow --icode 4
   python rdac_codes.py --corner slow_cold --icode 8
   python rdac_codes.py --corner fast --icode 55
   python rdac_kickback.py --corner typical --vcode 127
   python rdac_kickback.py --corner typical --vcode 96

``--rscale`` picks the resistor spreads, ``--quick`` leaves out ``icode`` 0 and 63, ``--vmid``
sets the ``vmid`` source and ``--codes`` the two codes of a settling step (0 and 127 by
default). Every step of the settling table was run at its corner, and the ``wire_scale`` 2 rows
at slow and slow_cold. Results go to ``build/rdac``.

Not done
--------

- The monitor-slicer bench (aux-to-main gain ratio, calibration searches, offset subtraction).
  The specification's span, INL and DNL rows need it.
- Mismatch. The sense pair gives about 5.3 mV sigma on the output common mode (estimated). That
  is more than the 1 mV allowed for the aux inputs, and it adds to ``vmid``'s own
  offset.
- Stability margins in AC. The loop was judged from its step response only.
- A fix for the kickback above, and the kickback at corners other than typical.
- The ``icode`` 0 and 63 runs at the corners other than typical, and the input capacitance of the
  code inputs. Each code input still drives one 2-fin inverter, as before.
- Settling after an ``icode`` change, supply rejection and noise.
- The lane's run time with the smaller cell.
