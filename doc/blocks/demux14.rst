demux14
=======

The demultiplexer turns one slicer stream (6 Gb/s) into 4-bit words at 1.5 GHz
on the stream's own clock and hands them to the clk1p5 domain. It is 129 transistors: kit
lvt and rvt devices in hand-written gates and true single-phase clock flip-flops of 9
transistors, the same flip-flop as in ``clk_div``.

Design
------

The SR latch of the slicer changes din just after each rising clk edge and holds it for the
rest of the cycle. A 4-bit shift register captures din on the falling clk edge, one
inverter after the pin, about 90 ps after the slicer clock, so the capture sits near the
middle of the bit. The bench drives din 20 ps after the clock edge, and a slower latch output
uses up the setup side (70 ps at typical) one for one. The word register loads the shift
register on the rising div4 edge, half a cycle after the last shift, and holds the word for
667 ps. ``s3`` holds the earliest bit, so d0 is the earliest bit of the word and d3 the
latest.

Every flip-flop inverts, so the taps of the shift register alternate in polarity and every
word bit is stored as its complement. ``s0`` and ``s2`` pass through one inverter before
their word flops. The inverters sit there, where the path has about 100 ps of slack, so that
the four word bits leave their flops at the same time and the retiming window stays whole.
Stage 2 precharges and stage 3 holds its output dynamically while the clock is low, at most
333 ps on the word clocks. Leakage at the slow corner (about 3.3 nA per fin of lvt pmos) moves
such a node by about 1 mV in that time, and the 10 Gohm shunt of the lane deck adds less than
0.1 mV.

A third register retimes the word onto clk1p5. clk1p5 comes from the I divider and rises
three cycles after the I word boundary. The word boundaries of I, Q, Ib and Qb lie 0, 41.7,
83.3 and 125 ps after the I boundary, and the monitor's one cycle later plus up to 164 ps
with hcode, so 331 ps at hcode 63. The capture lies in the 336 ps gap between that boundary
and the next I boundary.

The retiming flops drive d0 to d3 directly. Their output stages take the pull-up from one
shared pmos switch that opens while rst_n is low, and each output has an rvt pull-down on the
inverted rst_n, so the word reads zero while rst_n is low. The divider stops div4 and clk1p5
in reset, and the static clear keeps the logic inputs defined.

The clk pin drives one 3-fin inverter, which clocks the shift register, so the CML-to-CMOS
buffer sees about 0.35 fF. div4 and clk1p5 each drive one 1-fin inverter followed by a 3-fin
inverter for the flops.

Word timing
-----------

Let e be the I clock edge after which div4 rises. The word loaded there holds the bits that
the slicer launched at edges e-4 to e-1, with d0 from edge e-4. clk1p5 rises after edge e+3
(42 ps after the I clock pin at typical, 55 ps slow, 34 ps fast), and d0 to d3 of all five
streams change 65 to 78 ps after that I clock pin edge at typical (86 to 103 ps slow, 52 to
61 ps fast), then hold for 667 ps. Q, Ib and Qb words hold the bits of the same I cycle as
the I word. The monitor word holds the bits of its edges e-3 to e, one cycle later, which is
the fixed offset that the logic removes.

Ports
-----

==============  =========  ======================================================
port            direction  function
==============  =========  ======================================================
din             in         slicer SR-latch output, full swing
clk             in         the stream's 6 GHz CMOS clock
div4            in         the stream's divider output, word load on its rising edge
clk1p5          in         capture clock from the I divider
rst_n           in         clears d0 to d3 while low
d0, d1, d2, d3  out        retimed word, d0 the earliest bit
vdd, vss        supply
==============  =========  ======================================================

Results
-------

Five demultiplexers with their dividers, clocks at 6 GHz with 15 ps edges through 100 ohm,
PRBS7 data changing 20 ps after each clk edge, and each d output loaded with 0.75 fF
(``streams.py``, transistors). The monitor clock is at hcode 0 during release and then
stepped to hcode 63, the worst case for the retiming setup. Margins are the smallest time
between a data change and the capturing clock edge inside the cell, over every capture in
the run and all five streams. The output flop setup and hold come from ``flop_timing.py
--flop demux14_outflop --load 0.75e-15`` at the same corner, the worse of its two input
directions, and the retiming rows after them subtract these. The output flop timing at
typical, slow_cold and fast, the release sweep and the shunt check below
were run before the clock device of the output flop's stage 3 moved next to the output. That
move changed the retiming window by at most 0.2 ps and left the output
flop setup and hold at the slow corner unchanged (11.1 ps and 2.9 ps).

=============================================  =======  =======  =========  =======
figure                                         typical  slow     slow_cold  fast
=============================================  =======  =======  =========  =======
transistors                                    129      129      129        129
words correct, all streams                     yes      yes      yes        yes
word phase of Q, Ib, Qb, M against I           0 0 0 1  0 0 0 1  0 0 0 1    0 0 0 1
din to shift register, setup (ps)              70.3     71.7     71.3       69.3
din to shift register, hold (ps)               95.2     93.7     94.3       96.1
shift register to word, setup (ps)             109.3    117.8    114.6      103.8
shift register to word, hold (ps)              52.3     42.1     45.5       59.1
word to clk1p5, setup (ps)                     169.7    168.9    169.1      170.3
word to clk1p5, hold (ps)                      163.1    163.2    162.3      163.6
output flop setup at 10% push-out (ps)         8.0      11.1     11.0       7.1
output flop hold (ps)                          2.0      2.9      2.0        0.9
retiming, setup side after flop setup (ps)     161.7    157.8    158.1      163.2
retiming, hold side after flop hold (ps)       161.1    160.3    160.3      162.7
clk pin capacitance (fF)                       0.349    0.309    0.302      0.409
five demultiplexers, supply current (uA)       139.2    134.7    122.7      153.4
five dividers and demultiplexers, power (uW)   167.8    153.0    139.5      196.2
=============================================  =======  =======  =========  =======

The retiming keeps at least 157.8 ps on each side at every corner (slow corner, setup side),
against the 150 ps of the timing row in the Budgets section of the receiver lane
architecture. The shift and word flops are the divider's flop, whose hold is at most 4.0 ps
(slow corner), well inside the 42.1 ps of the shift-to-word hold. The five streams draw
168 uW at typical, against 240 uW for the first version of the cell (228 transistors). At
hcode 0 (release sweep, typical) the retiming setup side grows to 333 ps and the hold side
stays at 162 ps. The ten clock pins add about 9 uW in the CML-to-CMOS buffers.

The same bench at the slow corner with the lane deck's options (KLU and a 10 Gohm shunt on
every node) gave the same starts, correct words and the same margins within 0.1 ps, so the
dynamic nodes hold their state over the 333 ps of the word clocks.
