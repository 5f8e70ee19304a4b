clk_div
=======

The divider makes the 1.5 GHz word clock of one slicer stream from that stream's own 6 GHz
CMOS clock. Every stream (I, Q, Ib, Qb and the monitor M) has its own divider, and the I
divider also makes clk1p5, the capture clock of the retiming. The block is transistors: kit
lvt and rvt devices in hand-written gates and transmission-gate master-slave flip-flops with
clocked keepers.

Design
------

The counter is a two-flop Johnson counter, ``a <= run & !b`` and ``b <= run & a``, clocked on
the rising edge of the buffered clock. It has no unused state, so it can never lock up, and
div4 (from ``a``) has a 50% duty cycle. Its rising edge follows a clk rising edge by two clock
buffer stages, one clock-to-output and two output stages. clk1p5 is the complement of ``b`` through six inverters,
so it rises three cycles after div4. The four extra stages against the div4 path delay it by
about one clock-to-output plus one setup time, which puts the capture in the middle of the
gap between the latest word boundary (M at hcode 63) and the next I boundary.

The clock pin drives one 2-fin inverter, so the CML-to-CMOS buffer sees about 0.23 fF. A
3-stage buffer then drives the five flip-flops.

Reset release
-------------

The external rst_n is asynchronous. ``sync1`` samples rst_n on the falling clock edge and
``sync2`` on the next rising edge. On the I stream these two flops form the synchroniser,
with half a cycle to resolve. ``run`` (the output of ``sync2``) holds the counter at 00 while
low.

The dividers are chained I, Q, Ib, Qb, M through ``rst_out``, and each one samples its
predecessor's ``rst_out`` with the same two flops. Because every stream uses the same cell and
the I stream needs two flops, a hop can cost no less than one cycle. The release flop therefore
rises three cycles after the divider's own ``run``, on the count state 11, and then holds.
The next divider reaches its ``run`` one cycle later, so every hop costs exactly four cycles
and the counters of I, Q, Ib and Qb run in the same phase of the count. The monitor clock
coincides with I at hcode 0, so its hop costs five cycles and the monitor divider runs exactly
one cycle later. The logic takes this fixed offset into account. The dividers must be released
while hcode is 0.

Sampling on the falling edge places the capture 125 ps after the launching edge instead of
41.7 ps. At the slow corner rst_out crosses mid-supply 42.4 ps after the launching clock pin
edge, so a capture on the next rising edge would have left about 5 ps of setup slack (about
13 ps without the rst_out buffer). That is too little against interpolator INL and the skew
between separate CML-to-CMOS buffers. The falling-edge capture keeps more than 90 ps of setup
slack and 50 ps of hold slack at every corner.

rst_n must be held low for at least 16 cycles (2.7 ns), so that the release state clears along
the whole chain before the next release. This follows from three cycles per divider and was
not simulated from an arbitrary state.

Ports
-----

========  =========  ===========================================================
port      direction  function
========  =========  ===========================================================
clk       in         the stream's 6 GHz CMOS clock
rst_n     in         asynchronous on I, the previous divider's rst_out elsewhere
rst_out   out        release to the next divider, three cycles after ``run``
div4      out        clk/4, rising a fixed delay after a clk rising edge
clk1p5    out        1.5 GHz capture clock, three cycles after div4 (used on I only)
vdd, vss  supply
========  =========  ===========================================================

Results
-------

Five dividers and five demultiplexers on clocks at 6 GHz with 15 ps edges through 100 ohm,
PRBS7 data and the monitor clock stepped from hcode 0 to 63 after release
(``streams.py``, hcode 63, transistors). The flip-flop setup and hold come from
``flop_timing.py`` at the same corner, and the hop slack is the launch-to-capture time less
the setup, and the hold time less the flip-flop hold.

==========================================  =======  =======  =========  =======
figure                                      typical  slow     slow_cold  fast
==========================================  =======  =======  =========  =======
start phase of Q, Ib, Qb, M against I       0 0 0 1  0 0 0 1  0 0 0 1    0 0 0 1
hop launch to capture (ps)                  110.7    105.6    107.2      113.8
hop hold, previous capture to launch (ps)   56.0     61.0     59.4       52.8
flip-flop setup at 10% push-out (ps)        9.0      11.1     10.1       8.0
flip-flop hold (ps)                         -1.1     -1.1     -1.1       0.0
clk pin capacitance (fF)                    0.233    0.206    0.201      0.273
five dividers, supply current (uA)          139.7    127.3    119.8      161.5
==========================================  =======  =======  =========  =======

The release sweep moves the rst_n release over one 166.7 ps cycle in 12 steps of 13.9 ps at
typical, with the monitor at hcode 0 (``reset_sweep.py``, transistors). The start edge is the
clock edge of each stream that launches its first div4 rising edge, counted from the first
clock edge of the run. Every point also checked two or three words of every stream.

===========  =======  ===============================  ===========  ==============
release ps   I start  Q, Ib, Qb, M start against I     phase mod 4  words
===========  =======  ===============================  ===========  ==============
1000.0       7        +4, +8, +12, +17                 0 0 0 0 1    correct
1013.9       7        +4, +8, +12, +17                 0 0 0 0 1    correct
1027.8       8        +4, +8, +12, +17                 0 0 0 0 1    correct
1041.7 to    8        +4, +8, +12, +17                 0 0 0 0 1    correct
1152.8
===========  =======  ===============================  ===========  ==============

The I divider moves to the next cycle between 1013.9 and 1027.8 ps, where the release crosses
the falling-edge capture of ``sync1``, and every other divider follows it by the same count.
The hop margins are the same at every point (110.6 ps launch to capture, 56.0 ps hold).

At the slow corner a sweep of 6 points in steps of 27.8 ps gave the same starts (+4, +8, +12
and +17 cycles against I, phases 0 0 0 0 1) and correct words at every point, with the I
divider moving to the next cycle between 1027.8 and 1055.6 ps (``reset_sweep.py --corner
slow --points 6``). Sweeps of 4 points in steps of 41.7 ps at slow_cold and fast gave the same
result (``reset_sweep.py --corner slow_cold --points 4`` and ``--corner fast``).
