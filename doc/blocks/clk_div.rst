clk_div
=======

The divider makes the 1.5 GHz word clock of one slicer stream from that stream's own 6 GHz
CMOS clock. Every stream (I, Q, Ib, Qb and the monitor M) has its own divider, and the I
divider also makes clk1p5, the capture clock of the retiming. The block is 71 transistors:
kit lvt devices in hand-written gates and true single-phase clock flip-flops.

Design
------

The flip-flop has three stages and 9 transistors. Stage 1 is a clocked gate that follows
its inputs while the clock is low, stage 2 precharges while the clock is low and evaluates
on the rising edge, and stage 3 drives the output while the clock is high and holds it
dynamically while the clock is low. The output takes the value that stage 1 held at the
edge, the complement of a plain flop's input, so the counter and release logic is folded
into stage 1 as a NOR or OAI gate. The 6 GHz clock
never stops while the lane runs, so no node is left floating for more than half a cycle.

The counter is a two-flop Johnson counter, ``a <= run & !b`` and ``b <= run & a``, clocked on
the rising edge of the buffered clock. It has no unused state, so it can never lock up, and
div4 (from ``a``) has a 50% duty cycle. Its rising edge follows a clk rising edge by two clock
buffer stages, one clock-to-output and two output stages. clk1p5 is the complement of ``b``
through three inverters, so it rises three cycles after div4. The extra stage and the
minimum-size inverters against the div4 path delay it by about one clock-to-output plus
one setup time. The capture then lies about 160 ps before the next I word boundary and more
than 300 ps after the latest one (M at hcode 63). The delay was set when the monitor words
still lay a cycle behind, and the capture has not been moved toward the middle since.

The clock pin drives one 2-fin inverter, so the CML-to-CMOS buffer sees about 0.23 fF. Its
output ``ckn`` clocks ``sync1`` and drives a 4-fin inverter whose output ``ckp`` clocks the
other four flip-flops. div4, rst_out and clk1p5 leave the cell through inverters sized for
their routes, and no other stage only squares an edge.

Reset release
-------------

The external rst_n is asynchronous. ``sync1`` samples rst_n on the falling clock edge and
``sync2`` on the next rising edge. On the I stream these two flops form the synchroniser,
with half a cycle to resolve. ``run`` (the output of ``sync2``) holds the counter at 00 while
low.

The dividers are chained I, Q, Ib, Qb, M through ``rst_out``, and each one samples its
predecessor's ``rst_out`` with the same two flops. Because every stream uses the same cell and
the I stream needs two flops, a hop can cost no less than one cycle. The release flop
computes ``rst_out <= run & (rst_out | b)``. ``b`` first reads 1 at the third edge after
``run``, so ``rst_out`` rises three cycles after the divider's own ``run`` and then holds.
The next divider reaches its ``run`` one cycle later, so every hop costs exactly four cycles
and the counters of I, Q, Ib and Qb run in the same phase of the count.

At hcode 0 the monitor clock follows I by 34 to 37 ps, the delay of the M core, which takes the
I and Q core outputs as its inputs (monitor-path bench, transistors, runs
``build/digital/monitor_<corner>`` at every corner). Each hop adds a whole number of cycles and
the phase step from one stream's clock to the next. From I through Q, Ib and Qb to M the phase
steps add up to one cycle plus 34 to 37 ps, so a four-cycle hop from Qb would start the
monitor's count one cycle behind I. The lane therefore releases the monitor divider from
``rel_m = rst_qb | b`` of the Qb divider, an inverter and a NAND in the lane's divider section
that read ``rst_out`` and the cell's clk1p5 output (the inverse of ``b``) of the Qb divider.
``b`` rises one cycle before ``rst_out`` and stays high until ``rst_out`` holds, so ``rel_m``
rises once, the hop costs three cycles, and all five counters run in the same phase of the
count. The monitor-path bench confirms this at every corner. At hcode 0 the monitor bit's
partner is the even data bit n of the same word, and the partner moves one bit at a time with
no jump as hcode steps from 0 to 63 and back (review bench notes, monitor path after the
release fix). The dividers must be released while hcode is 0.

Sampling on the falling edge places the capture 125 ps after the launching edge instead of
41.7 ps. In the first version of the cell rst_out crossed mid-supply 42.4 ps after the
launching clock pin edge at the slow corner, so a capture on the next rising edge would have
left about 5 ps of setup slack, too little against interpolator INL and the skew between
separate CML-to-CMOS buffers. The falling-edge capture keeps more than 85 ps of setup slack
and 50 ps of hold slack at every corner.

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
(``streams.py --hcode 63``, runs ``streams_<corner>_h63``, transistors, with the lane's monitor
release gate). The flip-flop setup and hold come from ``flop_timing.py`` at the same corner.
The single-phase flop has its longer setup and hold when it captures a 0 (a falling input
before the edge, a rising one after it), and the table gives the worse of the two directions.
The hop slack is the launch-to-capture time less that setup, and the hold time less that hold.
The hops from I to Qb launch on ``rst_out`` and the hop to M on ``rel_m``.

==========================================  =======  =======  =========  =======
figure                                      typical  slow     slow_cold  fast
==========================================  =======  =======  =========  =======
transistors                                 71       71       71         71
start phase of Q, Ib, Qb, M against I       0 0 0 0  0 0 0 0  0 0 0 0    0 0 0 0
hop launch to capture, I to Qb (ps)         107.3    102.1    103.8      110.7
hop hold, I to Qb (ps)                      58.9     64.0     62.4       55.5
hop launch to capture, Qb to M (ps)         85.5     70.9     77.0       94.7
hop hold, Qb to M (ps)                      80.7     95.2     89.3       71.5
flip-flop setup at 10% push-out (ps)        10.0     13.0     13.0       8.0
flip-flop hold (ps)                         2.0      4.0      3.0        2.0
hop setup slack (ps)                        75.5     57.9     64.0       86.7
hop hold slack (ps)                         56.9     60.0     59.4       53.5
clk pin capacitance (fF)                    0.233    0.206    0.201      0.273
five dividers, supply current (uA)          101.3    96.0     87.6       114.4
==========================================  =======  =======  =========  =======

The hop to M is the shortest, because ``rel_m`` follows ``b`` through the three clk1p5
inverters and the NAND. It keeps 57.9 ps of setup slack at the slow corner. The release gate's
six transistors sit in the lane, outside the cell, and the supply row includes them.

The first version of the cell, with static master-slave flip-flops, had 126 transistors and
drew 139.7 uA for five dividers at typical.

The release sweep moves the rst_n release over one 166.7 ps cycle in 6 steps of 27.8 ps at
typical, with the monitor at hcode 0 (``reset_sweep.py --points 6``, runs
``reset_typical_00`` to ``05``, transistors). The start edge is the clock edge of each stream
that launches its first div4 rising edge, counted from the first clock edge of the run. Every
point also checked two words of every stream.

===========  =======  ===============================  ===========  ==============
release ps   I start  Q, Ib, Qb, M start against I     phase mod 4  words
===========  =======  ===============================  ===========  ==============
1000.0       7        +4, +8, +12, +16                 0 0 0 0 0    correct
1027.8 to    8        +4, +8, +12, +16                 0 0 0 0 0    correct
1138.9
===========  =======  ===============================  ===========  ==============

The I divider moves to the next cycle between 1000.0 and 1027.8 ps, where the release crosses
the falling-edge capture of ``sync1``, and every other divider follows it by the same count.
The hop margins are the same at every point (85.5 ps launch to capture on the hop to M, 58.9 ps
hold). Release sweeps at slow, slow_cold and fast were run on the first version of the cell
only and have not been repeated since.

The monitor-path review bench runs the interpolators, clock buffers, slicers, dividers and
demultiplexers of the data even, data odd and monitor streams on transistors with PRBS7 in,
and steps hcode from 0 to 63 and back one code at a time, two 6 GHz cycles a code
(``monitor_path.py``, runs ``build/digital/monitor_<corner>``). At every corner the monitor bit's
partner stays among even n, odd n and even n + 1 and moves one bit at a time with no jump.

==========================================  =======  =======  =========  =======
figure                                      typical  slow     slow_cold  fast
==========================================  =======  =======  =========  =======
partner changes going up (hcode)            10, 42   5, 35    5, 35      7, 39
partner changes going down (hcode)          39, 7    34, 3    34, 3      34, 4
partner jumps                               0        0        0          0
smallest retiming margin (ps)               158.9    155.4    156.2      160.4
CPU time (s)                                2053     1984     2075       3618
==========================================  =======  =======  =========  =======

The fast corner ran as two transients with a 2 ps step ceiling, which costs more CPU time. The
review bench notes give the rest of the figures.
