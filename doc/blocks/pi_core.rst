pi_core
=======

Design
------

``pi_core`` is a CML phase interpolator with 64 steps over one 6 GHz cycle.
Four ``nmos_slvt`` nfin=32 pairs share resistor loads of 460 ohm and 19.5 fF
per side: I, inverted I, Q and inverted Q. Sixteen weight cells, each an
``nmos_rvt`` tail on ``nbias`` and four ``nmos_slvt`` switches, steer their
current into one of the four pair tails. A 10 uA keeper on every pair tail
keeps the unselected pairs biased, and the keepers of a pair and its inverted
twin cancel at the output.

The Gray code ``g5..g0`` is sampled by six static master-slave flops on
``ckr``, a clock taken from ``outp`` through a 2 fF coupling capacitor, a
self-biased inverter and three more inverters, so the register runs on the
core's own output. A 2 fF capacitor and inverter on ``outn`` balance the load.
After the register:

- ``g4`` and ``g5`` select the sign of the I and Q pairs directly. They change
  only at codes 16, 32, 48 and 0, on the axis whose weight is then zero.
- ``g3..g0`` are decoded into a glitch-free thermometer ``U1..U15`` by a tree in
  which every gate takes inputs that depend on disjoint code bits.
- ``h = g5 xor g4`` marks the odd quadrants, which select the mirrored
  thermometer bit. Cell j moves at step j of every quadrant, so exactly one
  cell switches for each step and each cell always moves at the same fraction
  of the quadrant.

Binary code k (the Gray decode of ``g5..g0``) puts the output at input I plus
k x 5.625 degrees, so code 16 is Q, 32 is inverted I and 48 is inverted Q.

Because the axis pairs switch their current within a small part of each input
edge, equal cells give an S-shaped phase curve. The cells therefore carry
unequal weights, from 10 fins at the ends of a quadrant to 2 fins in the
middle (89 fins, 890 uA), sized from the measured phase against weight
fraction at typical.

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

A deck that contains the core must set ``.option rshunt=1e10``; without it the
operating point fails (see the failure notes).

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
INL, rising output crossing             -0.64 to +1.00 steps      ``pi_phase.py``
INL, falling output crossing            within 1.00 steps         ``pi_phase.py``
DNL, both crossings                     -0.39 to +0.31 steps      ``pi_phase.py``
delay from ``clk_rx`` I to code 0       10.5 ps                   ``pi_phase.py``
output swing, single-ended              0.233 to 0.280 Vpp        ``pi_phase.py``
output common mode                      0.507 to 0.523 V          ``pi_phase.py``
core supply current                     0.86 mA (0.60 mW)         ``pi_phase.py``
input capacitance (``ip``)              1.58 fF at 6 GHz          ``input_capacitance.py``
Q core after I core, pi_code 0          41.7 ps                   ``pi_monitor.py``
Q core after I core, pi_code 21         40.6 ps                   ``pi_monitor.py``
M after I, change from pi_code 0 to 21  up to 5.4 ps (2.1 steps)  ``pi_monitor.py``
M core INL against hcode (steps of 4)   within 0.88 steps         ``pi_monitor.py``
======================================  ========================  ========================

The swing falls below 0.25 V at the two codes before the end of each quadrant
(0.233 V at code 47). The common mode sits 40 mV below vdd - swing/2, because
the output pole that the interpolation needs takes about a quarter off the
swing for a given load drop.

The monitor core does not yet meet its aim. Its offset from the I core
changes with ``pi_code`` by up to 2.1 steps in the second half of each
quadrant, although it is within 1.1 ps at ``hcode`` 0, 16, 32 and 48.

``pi_quadrant.py`` steps the I core back and forth across 15/16, 31/32,
47/48, 63/0 and 0/1, with the Gray bit launched at eight times spread over one
cycle, two cycles a code, 34 cycles a pair, at typical.

=========  ===================  ===============  ===================================
codes      output crossings     cycle length     cell select after output rise
=========  ===================  ===============  ===================================
15/16      34 rising, 34 fall.  163.5-169.8 ps   42-129 ps, 22 ps from any crossing
31/32      34 rising, 34 fall.  163.6-169.7 ps   42-132 ps, 29 ps from any crossing
47/48      34 rising, 34 fall.  163.8-169.9 ps   48-148 ps, 17 ps from any crossing
63/0       34 rising, 34 fall.  163.6-169.7 ps   48-118 ps, 18 ps from any crossing
0/1        34 rising, 34 fall.  163.4-169.9 ps   77-102 ps, 2 ps from a crossing
=========  ===================  ===============  ===================================

No output edge is added or lost, and no cycle moves by more than 1.3 steps.
The register clock ``ckr`` rises 17 ps after the ``outp`` rising crossing. The
deepest decode path (a change of ``g0``) moves its cell 77 to 102 ps after
that crossing, so within 2 ps of the falling crossing. The step still moves
that edge by one step at most, but the register clock needs about 40 ps more
delay to keep every weight change clear of the crossings.

At slow and fast the bench was run once on codes 0 to 16 only
(``pi_phase.py --first-quadrant``). INL there is taken against the line
through codes 0 and 16, and typical is given the same way for comparison.

==========  ==============  ================  ===============  ============  ========
corner      step width      INL (endpoints)   swing            common mode   current
==========  ==============  ================  ===============  ============  ========
typical     0.67-1.25       -0.37 to +0.85    0.233-0.280 V    0.51-0.52 V   0.86 mA
slow        0.28-2.06       -1.66 to +2.61    0.189-0.232 V    0.46-0.50 V   0.65 mA
fast        0.79-1.92       -1.08 to +0.68    0.231-0.270 V    0.57-0.58 V   0.91 mA
==========  ==============  ================  ===============  ============  ========

The core fails its INL aim and its swing range at slow. The output pole grows
by a third there (resistors 1.2x, capacitors 1.1x), which brings back part of
the S-shaped phase curve that the cell weights cancel at typical, and the
tails lose a quarter of their current for lack of headroom at 0.665 V with a
0.50 V input common mode. The monitor and quadrant benches were run at
typical only, and slow cold was not run.

Benches are run from the project root (each keeps at most two ngspice runs):

- ``.venv/bin/python benches/clocks/pi_phase.py --corner typical``
  (``--first-quadrant`` runs codes 0 to 16 only)
- ``.venv/bin/python benches/clocks/pi_monitor.py --corner typical --pi-codes 0,21 --stride 4``
- ``.venv/bin/python benches/clocks/pi_quadrant.py --corner typical``
- ``.venv/bin/python benches/clocks/input_capacitance.py --corner typical``
- ``.venv/bin/python -m pytest tests/test_clock_measure.py``

