RDAC
====

Design
------

The threshold comes from a string of 128 units of 8.38 ohm times rscale. It carries the current
DAC's output, and a unit drops 0.5 mV at 59.67 uA, which is ``icode`` 25 at typical. Taps 0 to 127
lie one unit apart, with a half unit beyond each end tap, so the string holds 64 mV. ``refp``
reads tap k and ``refn`` reads tap 127-k (k = ``vcode``), and the threshold ``refp - refn`` is
(k - 63.5) units of 1 mV.

The current DAC sinks the string current at ``iin``, the bottom end. A ``pmos_lvt`` pass device of
960 fins sources it at the top. An amplifier with an ``lvt`` sense pair compares the string centre,
between taps 63 and 64, with ``vmid`` and drives the pass device's gate, so the centre sits at
``vmid`` and both outputs sit symmetrically about it for every code. ``vmid`` only sees a 16-fin
gate. A 30 fF Miller capacitor across the pass device sets the loop's dominant pole. The pass
device runs at the same current density as the amplifier's PMOS load, so the loop balances with
almost no input error. The amplifier's tail is a resistor, and its current falls with rscale
exactly as the calibrated string current does, so that density holds after calibration at any
resistor spread. Both run at about 0.06 uA per fin, deep in weak inversion, because at slow_cold
the string's top sits only 38 mV below ``vdd`` and the pass device must still carry its current
there with its gate near the balance point.

``vmid`` is CTLE2's own output common mode. Two equal 50 kohm resistors from ``ctlep`` and
``ctlen`` meet on a 1 pF capacitor to ground, in the monitor threshold section of ``rx_lane``.
The network sits in the lane rather than in this cell, because it loads the CTLE outputs, which
the cell never sees, and because the RDAC benches can then keep driving ``vmid`` from a source
without new ports. Being passive, ``vmid`` carries CTLE2's own mismatch, so the RDAC centre and the
bench reference that a tester centres on the ``vmid`` pin both follow the real common mode. Its
source resistance is 25 kohm, so nothing may draw current from ``vmid``. A tester must read the
pin with more than 250 Mohm of input resistance to stay within 0.1 mV.

The resistors present 100 kohm across the CTLE outputs against 184 ohm of load, which costs
0.016 dB of gain at DC and at 6 GHz at typical and slow and leaves the peaking unchanged, so the
eye height falls by 0.2 %. The network's time constant is 25 ns at typical. The CTLE output
common mode under PRBS7 through the channel moves by only 0.24 mV peak to peak at typical, and
the ripple left on ``vmid`` is about 1 uV. The time constant matters for a short transient in
which the CTLE common mode steps, such as a mismatch draw applied after the operating point. Then
``vmid`` needs about 25 ns to follow. The RDAC's own disturbances hardly reach it. A full-scale
code step at slow moves ``vmid`` by less than 3 uV and settles in 565 ps (560 ps with the old 10
kohm source), and the kickback shift at typical stays at -5.00 mV (``rdac_settle.py`` and
``rdac_kickback.py`` with the 25 kohm and 1 pF source).

The string is cut into 16 groups of eight taps. A code k of 64 or more puts ``refp`` in the upper
half and ``refn`` in the lower half, and a smaller code does the opposite. Each half therefore has
one selector, and a crossbar of four ``pmos_lvt`` devices steered by ``v6`` connects the two
selectors to ``refp`` and ``refn``. The half code m is the code's low six bits when ``v6`` is set
and their complement otherwise. The upper selector reads tap 64 + m and the lower one tap 63 - m,
so one decoder of m serves both halves, with the lower half wired in reverse order.

Every switch is a single PMOS. The taps sit near 0.53 to 0.69 V, where a PMOS with its gate at 0 V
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

Supply current is the string current plus about 5 uA for the amplifier. It is 64.8 uA at typical
after calibration (45 uW at 0.7 V) and at most 81.3 uA at rscale 0.8 (60 uW at 0.735 V). The IDAC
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
     - CTLE2 output common mode from the lane's resistors, 0.22 fF and gate leakage only
   * - ``refp``, ``refn``
     - out
     - threshold to the monitor slicer's aux pair, tap k and tap 127-k
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

All figures are from transistors. ``rdac_dc.py`` reads the 128 taps from DC operating points of
``idac`` and ``rdac`` together, with ``nref`` from ``bias_gen`` fed by an ideal 20 uA, ``vmid``
from an ideal source through 25 kohm with 1 pF (the lane's network as the cell sees it) at the
CTLE output common mode of the corner (0.611 V typical, 0.562 V slow, 0.595 V slow_cold, 0.652 V
fast), and 2 fF plus 5 fF times ``wire_scale`` on each output. It predicts the best ``icode``
from the span at ``icode`` 25 and a current DAC table taken at the same corner, then runs that
code. INL and DNL are against the line (k - 63.5) mV
with no offset or gain removed, so the calibration residual counts in them. The common-mode error
is the largest of (``refp`` + ``refn``)/2 less ``vmid`` over the 128 codes. The selectors are
checked at codes 0, 63, 64 and 127, which are the longest and shortest paths of both halves.
Typical ran in full, the other corners with ``--quick``. The tables below were rerun with
``--quick`` at every corner with the 25 kohm and 1 pF source, and every figure came back within
its rounding, except the slow selector error (70 uV, 71 before).

.. list-table:: Calibrated code, ideal (fractional) code in brackets
   :header-rows: 1

   * - rscale
     - typical
     - slow
     - slow_cold
     - fast
   * - 0.8
     - 51 (51.46)
     - 51 (51.44)
     - 52 (52.40)
     - 51 (51.16)
   * - 1.0
     - 25 (24.97)
     - 25 (24.90)
     - 26 (25.72)
     - 25 (24.73)
   * - 1.2
     - 7 (7.30)
     - 7 (7.21)
     - 8 (7.93)
     - 7 (7.11)

.. list-table:: At the calibrated code, worst of rscale 0.8, 1.0 and 1.2
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Span error (%)
     - -0.36
     - -0.34
     - -0.30
     - +0.26
   * - INL (LSB)
     - 0.23
     - 0.22
     - 0.19
     - 0.16
   * - DNL (LSB)
     - 0.004
     - 0.004
     - 0.003
     - 0.003
   * - Common-mode error (mV)
     - 0.08
     - 0.32
     - 0.53
     - 0.04
   * - Selector error at codes 0, 63, 64 and 127 (uV)
     - 5
     - 70
     - 4
     - 3
   * - Supply current at rscale 0.8 (uA)
     - 80.6
     - 80.4
     - 79.9
     - 81.3

The common-mode error is largest at slow_cold, where ``vmid`` is 0.595 V with a 0.665 V supply,
so the string's top sits 38 mV below ``vdd`` and the pass device works near triode.

The DNL is near zero because the resistors are ideal and the selectors carry no DC current. The
selector error is leakage of the off group and crossbar devices through the on path. Away from
calibration the common-mode error reaches 1.46 mV with rscale 1.2 and ``icode`` 63, where the pass
device carries 1.7 times its calibrated current, and 1.12 mV with rscale 0.8 and ``icode`` 0
(full run at typical, ``rdac_dc.py --vmid 0.611``). Calibration never leaves the cell there.

``rdac_vmid.py`` runs the lane's own lines from the pads to the RDAC outputs in DC operating
points: ``rx_term``, both CTLE stages, ``bias_gen``, the ``vmid`` network, the current DAC and the
RDAC, with the slicer loads on the CTLE outputs and the pads at 0.45 V through 50 ohm. ``icode``
is the corner's calibrated code (25 typical, 7 slow, 8 slow_cold, 51 fast). The monitor's main
pair sees the CTLE outputs through ``mon_mux``, which carries no DC current, so the main pair's
common mode is the CTLE output common mode. Codes 0, 64 and 127 are run without mismatch. For
seeds 1 to 32, ``delvtrand`` (sigma 15 mV / sqrt(fins), ``riceye.mismatch`` with the lane paths
``xctle1``, ``xctle2`` and ``xrdac``) is applied before one operating point at code 127, and codes
0 and 64 are read from their taps, since the selectors carry no current (the taps and the code
127 outputs differ by at most 23 uV).

.. list-table:: Common mode against the CTLE output (mV)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - ``vmid``, no mismatch
     - -0.0015
     - -0.0017
     - -0.0018
     - -0.0013
   * - ``vmid``, sigma over 32 seeds
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
   * - Aux inputs at codes 0, 64, 127, no mismatch
     - 0.024, 0.022, 0.024
     - 0.305, 0.321, 0.305
     - -0.425, -0.429, -0.425
     - -0.024, -0.027, -0.024
   * - Aux inputs, mean over 32 seeds
     - -2.64
     - -2.32
     - -3.08
     - -2.69
   * - Aux inputs, sigma over 32 seeds
     - 6.82
     - 6.78
     - 6.77
     - 6.84
   * - Aux inputs, worst seed
     - -20.8
     - -20.5
     - -21.1
     - -20.9
   * - CTLE output common mode, sigma over 32 seeds
     - 0.89
     - 0.76
     - 0.87
     - 0.95

The three codes agree within 0.03 mV for every seed, so the error is a shift of the string
centre. With the pads at 0.40 V the figures without mismatch move by at most 3 uV. ``vmid``
follows the CTLE output within 2 uV for every seed, which closes the reference centring of the
architecture. The aux inputs miss their 1 mV at every corner, because the centre-hold amplifier's
own mismatch shifts the string. With the CTLE stages drawn alone the aux sigma is 0.006 mV at
typical, and the RDAC's devices give the rest (see the failure notes).

``rdac_settle.py`` steps ``vcode`` from one code to another and back through 500 ohm with 25 ps
edges, at the calibrated code of the corner's own rscale (``icode`` 25 typical, 7 slow, 8
slow_cold, 51 fast) and with ``vmid`` at the corner's ``bias_gen`` level. Settling is measured
from the code edge to the last time ``refp - refn`` leaves its final value by 0.5 LSB. The step 0
to 127 only swaps the crossbar, the steps 64 to 127 and 0 to 63 move both selectors across their
whole half, 63 to 64 swaps the crossbar with the selectors at the centre taps, and 100 to 101 is
a single step of the sweep. The table gives the worse of the step and its return.

.. list-table:: Settling to 0.5 LSB (ps)
   :header-rows: 1

   * - Step
     - typical
     - slow
     - slow_cold
     - fast
   * - 0 to 127
     - 375
     - 560
     - 465
     - 375
   * - 64 to 127
     - 305
     - 470
     - 370
     - 370
   * - 0 to 63
     - 310
     - 475
     - 375
     - 375
   * - 63 to 64
     - 240
     - 355
     - 280
     - 180
   * - 100 to 101
     - 310
     - 200
     - 320
     - 300
   * - 0 to 127, ``wire_scale`` 2
     -
     - 730
     - 600
     -
   * - 64 to 127, ``wire_scale`` 2
     -
     - 605
     - 480
     -
   * - 0 to 63, ``wire_scale`` 2
     -
     - 610
     - 485
     -

Every step settles within one 750 MHz word (1333 ps), which the sweep leaves uncounted after a
code change. Within one clk1p5 cycle (667 ps) every step settles except the full-scale step at
slow with ``wire_scale`` 2 (730 ps). The decoder switching kicks the string, and the output common
mode moves by up to 38 mV for a moment (fast, 63 to 64), but one word after the edge the threshold
is within 0.05 mV of its final value in every run above.

``rdac_codes.py`` walks ``vcode`` from 0 to 127, one code a 1.2 ns step with 25 ps edges, and
compares ``refp`` and ``refn`` with tap k and tap 127-k 10 ps before the next step, at the
calibrated ``icode`` of the corner's own rscale. Every code reaches its taps.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Worst output error against its tap (uV)
     - 5
     - 31
     - 4
     - 4

Kickback from the monitor slicer
--------------------------------

``rdac_kickback.py`` runs ``strongarm_mon`` at 6 GHz on ``refp`` and ``refn`` (clock from 50 ohm
with 20 ps edges, main inputs from 600 ohm at the threshold plus and minus 10 mV, alternating each
cycle), at the calibrated ``icode`` and ``bias_gen``'s ``vmid`` of the corner. The aux pair's
32-fin gates kick both outputs at every clock edge, and the RDAC's output resistance of a few
kohm lets them recover with a time constant near 50 ps. The shift is read at the slicer's decision
instant, 3.3 to 5.1 ps after the clock's 50% crossing (the StrongARM slicer datasheet), over the
last 12 cycles.

.. list-table:: Threshold shift at the decision instant, ``vcode`` 127
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Quiet threshold (mV)
     - 63.52
     - 63.25
     - 63.55
     - 63.42
   * - Shift at the decision instant (mV)
     - -5.00
     - -2.73
     - -3.93
     - -7.71
   * - Shift at the clock's 50% crossing (mV)
     - -2.62
     - -0.73
     - -1.26
     - -5.13
   * - Common mode at the decision instant (mV)
     - -8.3
     - -4.0
     - -5.7
     - -12.9
   * - Common-mode ripple over a cycle (mV)
     - -35 to 32
     - -25 to 24
     - -28 to 24
     - -49 to 45

At typical with ``vcode`` 96 the shift is -2.71 mV, so it grows with the threshold and acts
mostly as a gain loss of 4 to 12 %. Calibration through the monitor absorbs the part that is the
same at codes 0 and 127, but the shift depends on the code and on where in the kick the slicer
integrates, so only the monitor-slicer bench can give the threshold that the slicer applies.
Simple decoupling of the outputs does not bring the shift to 0.25 mV within the settling budget
(see the failure notes), so the case stays open.

Calibration range
-----------------

The current DAC's reference stack copies its branches, so its gain against IREF moves by less
than 0.7 % over the corners, and its mismatch sigma is below 1 % at every corner (the current DAC
datasheet). Over 32 mismatch seeds of the reference and the mirror, the ideal calibrated code
stays between 5.22 (fast, rscale 1.2) and 54.20 (slow_cold, rscale 0.8), so 2.2 codes or more
inside codes 3 to 57 at every corner (``idac_mismatch.py``). A 2 % aux gain ratio and 2 mV of
residual monitor offset move one of the two searches by up to 5 % of current, which is what codes
3 and 57 leave at each end. The kickback's gain loss above would use further range if calibration
absorbs it, and it has not been run with the calibration searches on the monitor slicer.

Rerun
-----

From ``benches/rdac``::

   python rdac_vmid.py typical slow slow_cold fast
   python rdac_dc.py --corner typical --quick --vmid 0.611
   python rdac_dc.py --corner slow --quick --vmid 0.5623
   python rdac_dc.py --corner slow_cold --quick --vmid 0.5948
   python rdac_dc.py --corner fast --quick --vmid 0.652
   python rdac_settle.py --corner typical --icode 25 --vmid 0.611 --codes 0 127
   python rdac_settle.py --corner slow --icode 7 --vmid 0.563 --codes 0 127
   python rdac_settle.py --corner slow_cold --icode 8 --vmid 0.595 --codes 0 127
   python rdac_settle.py --corner fast --icode 51 --vmid 0.652 --codes 0 127
   SIGNOFF_WIRE_SCALE=2 python rdac_settle.py --corner slow --icode 7 --vmid 0.563 --codes 0 127
   SIGNOFF_WIRE_SCALE=2 python rdac_settle.py --corner slow_cold --icode 8 --vmid 0.595 --codes 0 127
   python rdac_codes.py --corner typical --icode 25
   python rdac_codes.py --corner slow --icode 7
   python rdac_codes.py --corner slow_cold --icode 8
   python rdac_codes.py --corner fast --icode 51
   python rdac_kickback.py --corner typical --icode 25 --vcode 127 --vmid 0.611
   python rdac_kickback.py --corner typical --icode 25 --vcode 96 --vmid 0.611
   python rdac_kickback.py --corner slow --icode 7 --vcode 127 --vmid 0.563
   python rdac_kickback.py --corner slow_cold --icode 8 --vcode 127 --vmid 0.595
   python rdac_kickback.py --corner fast --icode 51 --vcode 127 --vmid 0.652

The other settling steps run the same lines with ``--codes 64 127``, ``--codes 0 63``,
``--codes 63 64`` and ``--codes 100 101``. The decoupling study in the failure notes adds
``--hold 15f`` or ``--differential 20f`` (and the other values) to the typical kickback line and
to the slow settling line. ``--rscale`` picks the resistor spreads, ``--quick`` leaves out
``icode`` 0 and 63, ``--vmid`` sets the ``vmid`` source and ``--codes`` the two codes of a
settling step (0 and 127 by default). ``rdac_codes.py`` keeps its ``vmid`` source at 0.53 V.
A ``rdac_dc.py`` corner takes about one CPU minute, a settling run about 8 s, a kickback run about
50 s, a ``rdac_codes.py`` corner about 4 minutes and a ``rdac_vmid.py`` corner about one minute.
Results go to ``build/idac``, or to ``RDAC_BUILD`` when it is set, and ``rdac_vmid.py`` writes to
``build/vmid/rdac_vmid``.

The ``vmid`` network's load on the CTLE and its ripple come from ``benches/frontend``::

   python ctle_ac.py typical --ac-only
   python ctle_ac.py typical --ac-only --without-vmid-network
   python ctle_ac.py slow --ac-only
   python ctle_ac.py slow --ac-only --without-vmid-network
   python bias_gen.py typical --ripple

``rdac_vmid.py --paths xlane.xctle1 xlane.xctle2`` draws the CTLE stages alone, and
``--paths xlane.xrdac`` the RDAC alone.

Not done
--------

- The monitor-slicer bench (aux-to-main gain ratio, calibration searches, offset subtraction).
  The specification's span, INL and DNL rows need it.
- A centre hold whose mismatch keeps the aux inputs within 1 mV of the main pair. The present
  one gives 6.8 mV sigma (see above and the failure notes).
- Stability margins in AC. The loop was judged from its step response only.
- A fix for the kickback above.
- The ``icode`` 0 and 63 runs at the corners other than typical, and the input capacitance of the
  code inputs. Each code input still drives one 2-fin inverter, as before.
- Settling after an ``icode`` change, supply rejection and noise.
