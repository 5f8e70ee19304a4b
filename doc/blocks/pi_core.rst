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
same edge whatever its code, so the monitor core sees the same inputs at
every ``pi_code``.

The Gray code ``g5..g0`` is sampled by six dynamic transmission-gate flops on
``ckr``, a clock taken from the buffer output ``outp`` through a 2 fF coupling capacitor, a
self-biased inverter, a skewed inverter and three more stages, so the register
runs on the core's own output. The skewed stage holds the register clock on a
rail at the operating point. A 2 fF capacitor and inverter on ``outn`` balance
the load. After the register:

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
``pi_code + 16``, both from ``clk_rx``. The monitor core M takes ``ip/in`` from
the I core outputs and ``qp/qn`` from the Q core outputs, so its offset from
the data clock depends only on ``hcode``.

Ports
-----

==============  =========  ===============================================
port            direction  function
==============  =========  ===============================================
ip, in          in         CML clock of phase 0 (I)
qp, qn          in         CML clock of phase 90 degrees (Q)
g5 .. g0        in         Gray code, CMOS levels, any time
outp, outn      out        CML output clock at I + k x 5.625 degrees
nbias           in         tail gate line from ``bias_gen``, 10 uA/fin
vdd, vss        supply
==============  =========  ===============================================

A deck that contains the core must set ``.option rshunt=1e10``. Every
operating point of this core was run with it (see the failure notes).

Results
-------

Transistors, schematic with 0.15 fF on every local net, at typical unless
stated. ``pi_phase.py`` feeds the I core from ``clk_rx`` with the bench clocks,
loads the receiver outputs with a second core input (1.5 fF) and the core
outputs with a monitor core input and a ``cml2cmos`` estimate (1.5 fF each per
side), and steps the code one step at a time through all 64 codes, three
cycles each. INL is taken against the ideal 2.604 ps line with its mean
removed, DNL is the step minus one step, both in steps.

======================================  ========================  ========================
figure                                  value                     bench
======================================  ========================  ========================
transistors per core                    226                       netlist count
INL, rising output crossing             -0.24 to +0.32 steps      ``pi_phase.py``
INL, falling output crossing            within 0.32 steps         ``pi_phase.py``
DNL, both crossings                     -0.17 to +0.19 steps      ``pi_phase.py``
delay from ``clk_rx`` I to code 0       10.9 ps                   ``pi_phase.py``
output swing, single-ended              0.231 to 0.279 Vpp        ``pi_phase.py``
output common mode                      0.506 to 0.527 V          ``pi_phase.py``
core supply current                     0.85 mA (0.59 mW)         ``pi_phase.py``
Q core after I core, pi_code 0          41.7 ps                   ``pi_monitor.py``
Q core after I core, pi_code 21         40.7 ps                   ``pi_monitor.py``
M after I, change from pi_code 0 to 21  up to 4.2 ps (1.6 steps)  ``pi_monitor.py``
M core INL against hcode (steps of 4)   within 0.51 steps         ``pi_monitor.py``
======================================  ========================  ========================

The swing falls below 0.25 V at the last two or three codes of each quadrant
and at codes 16 and 48, with 0.231 V the lowest. The common
mode sits 40 mV below vdd - swing/2, because the output pole that the
interpolation needs takes about a quarter off the swing for a given load drop.
The input capacitance of ``ip`` is 1.82 fF at 6 GHz (``input_capacitance.py``,
typical), against 1.58 fF for the previous core. The benches still load the
receiver outputs with 1.5 fF for the second core and the core outputs with
1.5 fF for the monitor core.

The monitor core still does not meet its aim. Its offset from the I core
changes with ``pi_code`` by up to 4.2 ps (1.6 steps) at ``hcode`` 28 and 60,
against 5.4 ps for the previous core, and by up to 3.9 ps at 12 and 44. It is
within 1.3 ps at ``hcode`` 0, 16, 32 and 48 (``pi_monitor.py``, typical, steps
of 4).

``pi_quadrant.py`` steps the I core back and forth across 15/16, 31/32,
47/48, 63/0 and 0/1, with the Gray bit launched at eight times spread over one
cycle, two cycles a code, 34 cycles a pair, at typical. The last column gives
when the two select nets of the moving cell cross vdd/2.

=========  ===================  ===============  ===================================
codes      output crossings     cycle length     cell select after output rise
=========  ===================  ===============  ===================================
15/16      34 rising, 34 fall.  163.6-169.7 ps   50-63 ps, 23.5 ps from any crossing
31/32      34 rising, 34 fall.  163.8-169.6 ps   49-62 ps, 23.9 ps from any crossing
47/48      34 rising, 34 fall.  163.6-169.7 ps   48-55 ps, 27.3 ps from any crossing
63/0       34 rising, 34 fall.  163.8-169.6 ps   42-51 ps, 29.8 ps from any crossing
0/1        34 rising, 34 fall.  164.3-169.1 ps   45-54 ps, 27.1 ps from any crossing
=========  ===================  ===============  ===================================

No output edge is added or lost, and no cycle moves by more than 1.2 steps.
Each code change moves exactly the two select nets of one cell, 32
transitions for 16 changes. The register clock ``ckr`` rises 19 to 20 ps
after the ``outp`` rising crossing. Every select path is one multiplexer and
one inverter deep, so the selects change 42 to 63 ps after that crossing, at
least 23.5 ps before the falling crossing at about 83 ps and 100 ps before
the next rising one. The latest changes come from launches that land at the
register clock edge.

At slow and fast the bench was run once on codes 0 to 16 only
(``pi_phase.py --first-quadrant``). INL there is taken against the line
through codes 0 and 16, and typical is given the same way for comparison
(from the full run).

==========  ==============  ================  ===============  ============  ========
corner      step width      INL (endpoints)   swing            common mode   current
==========  ==============  ================  ===============  ============  ========
typical     0.88-1.19       -0.22 to 0.00     0.231-0.279 V    0.51-0.53 V   0.85 mA
slow        0.38-1.73       -1.36 to +1.83    0.189-0.231 V    0.46-0.51 V   0.61 mA
fast        0.61-2.47       -1.82 to +0.93    0.225-0.269 V    0.57-0.58 V   0.90 mA
==========  ==============  ================  ===============  ============  ========

The core fails its INL aim at slow and fast, and its swing range at slow. The
cell weights cancel the S-shaped phase curve of typical only. At slow the
output pole grows by a third (resistors 1.2x, capacitors 1.1x), and the tails
lose a quarter of their current for lack of headroom at 0.665 V with a 0.50 V
input common mode. The monitor and quadrant benches were run at typical only, and slow
cold was not run.

Benches are run from the project root (each keeps at most two ngspice runs):

- ``.venv/bin/python benches/clocks/pi_phase.py --corner typical``
  (``--first-quadrant`` runs codes 0 to 16 only)
- ``.venv/bin/python benches/clocks/pi_monitor.py --corner typical --pi-codes 0,21 --stride 8``
  (``--stride 4`` for the figures above)
- ``.venv/bin/python benches/clocks/pi_quadrant.py --corner typical``
- ``.venv/bin/python benches/clocks/input_capacitance.py --corner typical``
- ``.venv/bin/python -m pytest tests/test_clock_measure.py``
