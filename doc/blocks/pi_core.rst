pi_core
=======

Design
------

``pi_core`` is a CML phase interpolator with 64 steps over one 6 GHz cycle,
built as a mixing stage and an output buffer.

In the mixing stage four ``nmos_slvt`` nfin=32 pairs (I, inverted I, Q and
inverted Q) share one load. Sixteen weight cells, each an ``nmos_rvt`` tail on
``nbias`` and a pair of ``nmos_slvt`` switches, steer their current to the I
axis or the Q axis, 64 fins (640 uA) in all. Each axis carries a pair of sign
switches that pass its current to the pair of that axis or to its inverted
twin. A 10 uA keeper on every pair tail keeps the unselected pairs biased, and
the keepers of a pair and its inverted twin cancel at the output.

The load has two poles: 950 ohm with 10 fF at the drains (about 14 ps) and a
1 kohm series resistor with 10 fF and the buffer gates (about 20 ps). They turn
the input edges into ramps, so the mixed current crosses zero at a time that
moves nearly in proportion to the weight. The four capacitors are
``nmos_slvt`` gates (nfin=156). Their capacitance is 0.83x of typical at slow
and 1.24x at fast, against 1.2x and 0.8x for the resistors, so both poles stay
within 3% over the corners, where kit capacitors would move them from 0.72x
to 1.32x. With the pole of the single-stage core (about 9 ps, kit capacitors)
the phase curve was so S-shaped that weights sized at typical left 1.8 steps
of INL at slow and fast.

The buffer is an ``nmos_slvt`` nfin=160 pair on a 400 uA ``nmos_rvt`` tail
with 1.35 kohm loads. Its low current density keeps a gain near 3 at the hot
corner, where the pair sits close to triode, and it restores the swing that
the mixing poles take away. Because it limits, every core delivers nearly the
same edge and swing whatever its code, so the inputs of the monitor core keep
their shape at every ``pi_code``.

The Gray code ``g5..g0`` is sampled by six dynamic transmission-gate flops on
``ckr``, a clock taken from the buffer output ``outp`` through a 2 fF
coupling capacitor, a self-biased inverter, a skewed inverter and three more
stages, so the register runs on the core's own output. The skewed stage holds
the register clock on a rail at the operating point. A 2 fF capacitor and
inverter on ``outn`` balance the load. After the register:

- ``g4`` and ``g5`` drive the sign switches of the I and Q axes directly. They
  change only at codes 16, 32, 48 and 0, on the axis whose weight is then zero.
- ``h = g5 xor g4`` marks the odd quadrants. Together with ``g3..g0`` it forms
  a five-bit Gray count of the code modulo 32.
- Cell j sits on the Q axis for the 16 counts from j on, modulo 32, so it
  moves at step j of every quadrant and each cell always moves at the same
  fraction of the quadrant. Cell 16 takes ``h`` and cell 8 takes ``g3``. Every
  other select is a transmission-gate multiplexer of the selects of its two
  neighbours one level up (cells 4 and 12 from 0, 8 and 16, then 2, 6, 10 and
  14, then the odd cells), switched by ``g2``, ``g1`` or ``g0``. When the
  switching bit changes, both inputs of a multiplexer are equal unless its cell
  is the one that moves, so exactly one cell switches for each step and no
  select glitches. An inverter on each select drives the other switch of the
  cell.

Binary code k (the Gray decode of ``g5..g0``) puts the output at input I plus
k x 5.625 degrees, so code 16 is Q, 32 is inverted I and 48 is inverted Q.

The residual curve still bends a little, and its shape moves with the edges
of ``clk_rx``, whose capacitors follow the kit spread. The cells therefore
carry unequal weights, chosen from the measured phase against weight fraction
at all four corners for the least worst error. Cells 1 to 16 carry 3, 5, 3, 4,
3, 3, 5, 4, 3, 5, 5, 5, 4, 5, 4 and 3 fins.

The core has 233 transistors after every subcircuit is expanded: 12 in the
axis pairs and keepers, 4 sign switches, 48 in the weight cells, 4 mixing
capacitors, 3 in the buffer, 12 in the register clock and its dummy, 60 in the
register and 90 in the parity and select decode.

The lane uses three instances. The I core takes ``pi_code`` and the Q core
``pi_code + 16``, both from ``clk_rx``. The monitor core M takes ``ip/in``
from the I core outputs and ``qp/qn`` from the Q core outputs, so its offset
from the data clock depends only on ``hcode``. At ``hcode`` 0 M follows I by
34 to 37 ps, the M core's own delay (monitor-path bench, transistors, runs
``build/digital/monitor_<corner>`` at every corner), and each code adds 2.6
ps. The data clock's phase therefore lies near ``hcode`` 50 to 51 on the eye
margin map.

Ports
-----

==============  =========  ===============================================
port            direction  function
==============  =========  ===============================================
ip, in          in         CML clock of phase 0 (I)
qp, qn          in         CML clock of phase 90 degrees (Q)
g5 .. g0        in         Gray code, CMOS levels, any time
outp, outn      out        CML output clock at I + k x 5.625 degrees (buffer)
nbias           in         tail gate line from ``bias_gen``, 10 uA/fin
vdd, vss        supply
==============  =========  ===============================================

A deck that contains the core must set ``.option rshunt=1e10``. The
operating point of the lane's whole clock path with three cores does not
converge, so the clock benches start from zero (``uic``) and measure after
2 ns (see the failure notes).

Results
-------

Transistors, schematic with 0.15 fF on every local net. ``pi_phase.py`` and
``pi_monitor.py`` run the lane's clock path: ``clk_rx`` driven by the bench
clocks (0.3 Vpp, 25 ps edges, 50 ohm), the I core at ``pi_code``, the Q core
at ``pi_code + 16``, the M core fed from the I and Q outputs, a ``cml2cmos`` on
every core and 6 fF slicer, 1.5 fF demultiplexer and 1.5 fF divider clock pins
on every CMOS clock (6 fF on the monitor's unused ``clkmb``, as in the lane).
``nbias`` is the value of the lane's ``bias_gen`` at the corner with the
20 uA IREF. ``pi_phase.py`` steps the I and Q codes together one step at a
time through all 64 codes, three cycles each, with ``hcode`` at 0.

INL is taken against the ideal 2.604 ps line with its mean removed, DNL is the
step minus one step, both in steps, from the rising crossing of ``outp - outn``
after the ``clk_rx`` I crossing. The CMOS figure is the same on the rising
``clki`` of the I core's ``cml2cmos``. Swing is the differential peak, half the
peak-to-peak of ``outp - outn``. This is the amplitude that a CML stage or the
``cml2cmos`` input pair receives, and it equals the single-ended peak-to-peak
swing of a symmetric output. The aim is at least 0.3 V.

==================================  ==========  ==========  ==========  ==========
figure (all 64 codes)               typical     slow        slow_cold   fast
==================================  ==========  ==========  ==========  ==========
INL, rising, steps                  0.38        0.94        0.46        0.83
INL, falling, steps                 0.37        0.87        0.46        0.83
INL at ``clki``, steps              0.43        0.85        0.46        0.98
DNL, steps                          -0.38/0.41  -0.49/0.62  -0.33/0.35  -0.45/0.72
swing I core, V (least)             0.388       0.330       0.334       0.399
swing Q core, V (least)             0.394       0.333       0.338       0.408
swing M core at hcode 0, V (least)  0.426       0.334       0.366       0.437
output common mode, V               0.45-0.46   0.38-0.40   0.47        0.50
Q after I, ps                       40.7-42.1   40.6-41.9   40.4-42.2   40.8-41.9
delay, clk_rx I to code 0, ps       36.1        37.5        39.1        34.0
one core, mA                        0.99        0.87        0.67        1.18
three cores, mA                     2.88        2.49        1.99        3.50
==================================  ==========  ==========  ==========  ==========

Runs: ``pi_phase.py --corner <corner>``, folders ``build/pi/<corner>``
(``phase_0`` and ``phase_1``, ``phase.json``).

The three cores take 2.88 mA (2.02 mW) at typical against the plan's 2.1 mW.
The single-stage core drew 0.85 mA, so the lane gains about 0.4 mA
(0.27 mW, 0.02 pJ/bit). The core has 233 devices against 226.

The INL at slow is the worst. Its quadrants that start on the Q axis (codes 16
to 31 and 48 to 63) sit about 0.1 step above the others, and the curve within
each quadrant is straighter than at typical, because the ``clk_rx`` edges are
slower there. The output common mode at slow is 0.38 to 0.40 V, because
the buffer's 400 uA and 1.62 kohm would drop 0.65 V if fully switched. The
pair then runs near triode, which also caps its swing at 0.33 V there. At
fast the ``cml2cmos`` adds up to 0.15 step, and the INL at ``clki`` reaches
0.98 step.

``pi_monitor.py`` holds ``pi_code`` and steps ``hcode`` (three cycles a
code) and measures M minus I on the core outputs and on the CMOS clocks
``clkm`` and ``clki``. The spread is the peak-to-peak of M minus I over the
``pi_code`` values at one ``hcode``, and the table gives its largest value
over ``hcode``. The aim is that M minus I stays within half a step over all
``pi_code``. At the other corners two ``pi_code`` values were run, those with
the largest and smallest Q after I in that corner's ``pi_phase.py`` run.

=====================================  ==============  ==========  ==========  ==========
figure                                 typical         slow        slow_cold   fast
=====================================  ==============  ==========  ==========  ==========
``pi_code`` values                     0, 11, 21, 32,  36, 55      36, 55      4, 52
                                       42, 53
``hcode`` stride                       4               8           8           8
spread of M - I, steps                 0.67            0.71        0.82        0.39
spread at the CMOS clocks, steps       0.59            0.69        0.71        0.37
largest distance from the mean, steps  0.38            0.35        0.41        0.20
M core INL against ``hcode``, steps    0.52            0.51        0.66        0.62
M core swing, V (least)                0.418           0.339       0.354       0.426
=====================================  ==============  ==========  ==========  ==========

Runs: ``pi_monitor.py --corner typical`` and ``pi_monitor.py --corner
<corner> --pi-codes <codes> --stride 8``, folders ``build/pi/<corner>``
(``monitor_p<code>``, ``monitor.json``).

At typical every M minus I lies within 0.38 step of its mean over the six
``pi_code`` values, but the peak-to-peak spread reaches 0.67 step (1.76 ps)
at ``hcode`` 20 and 0.64 step at 52, so a reading of the aim as a half-step
window is missed. The spread is smallest at ``hcode`` 0 and 32 (0.16 step)
and largest in the first half of each quadrant. It follows Q after I, which
is 41.96 ps at ``pi_code`` 0 and 32 but 41.04 ps at 21 and 53, because the
I and Q cores then sit at different points of their own INL. Each core's
output buffer holds the edge shape, so the spread is no longer set by the
swing of the I and Q outputs (1.6 steps with the single-stage core).
At the other corners the two ``pi_code`` values at the ends of the range of Q
after I give a spread of 0.71 step at slow, 0.82 step at slow cold and
0.39 step at fast, so the half-step window is missed at slow and slow cold as
well. The swing and INL of every core meet their aims at all four corners.

Quadrant crossings
------------------

The register, decode and sign switches are those of the single-stage core.
The quadrant-crossing review bench (``quadrant_crossing.py --corner typical``,
folder ``build/pi/review_quadrant``) steps the new I core across each
boundary and back with the update swept over a cycle and up to 10 ps of bit
skew, through ``cml2cmos`` and both dividers.

=========  =============  =============  =============  ======  ==========  ==========
crossing   clk edges      clkb edges     core edges     slips   step error  period err
=========  =============  =============  =============  ======  ==========  ==========
15/16      58 of 58       58 of 58       58 of 58       0       0.09 step   2.95 ps
31/32      59 of 59       58 of 58       59 of 59       0       0.09 step   2.96 ps
47/48      58 of 58       58 of 58       58 of 58       0       0.10 step   2.95 ps
63/0       58 of 58       59 of 59       58 of 58       0       0.04 step   2.95 ps
=========  =============  =============  =============  ======  ==========  ==========

No clock edge is added or lost and no divider slips. The bench measures a
``pi_core`` input capacitance of 2.26 fF. ``pi_quadrant.py`` still runs a
single core on ``clk_rx`` with capacitive loads and was not rerun on the new
core, and the other corners were not run.

Rerun
-----

Benches are run from the project root, each with at most two ngspice runs:

- ``.venv/bin/python benches/clocks/pi_phase.py --corner typical``
  (``--first-quadrant`` runs codes 0 to 16 only)
- ``.venv/bin/python benches/clocks/pi_monitor.py --corner typical``
  (``--pi-codes`` and ``--stride`` as in the table above)
- ``.venv/bin/python benches/clocks/pi_quadrant.py --corner typical``
- ``.venv/bin/python benches/clocks/input_capacitance.py --corner typical``
- ``.venv/bin/python -m pytest tests/test_clock_measure.py``
