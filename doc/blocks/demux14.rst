demux14
=======

The demultiplexer turns one slicer stream (6 Gb/s) into 4-bit words at 1.5 GHz
on the stream's own clock and hands them to the clk1p5 domain. It is transistors: kit lvt
and rvt devices in hand-written gates and transmission-gate master-slave flip-flops with
clocked keepers, the same flip-flop as in ``clk_div``.

Design
------

The SR latch of the slicer changes din just after each rising clk edge and holds it for the
rest of the cycle. A 4-bit shift register captures din on the falling clk edge, three
inverters after the pin, about 100 ps after the slicer clock, so the capture sits near the
middle of the bit. The bench drives din 20 ps after the clock edge, and a slower latch output
uses up the setup side (80 ps at typical) one for one. The word register loads the shift
register on the rising div4 edge, half a cycle after the last shift, and holds the word for
667 ps. ``s3`` holds the earliest bit, so d0 is the earliest bit of the word and d3 the
latest.

A third register retimes the word onto clk1p5. clk1p5 comes from the I divider and rises
three cycles after the I word boundary. The word boundaries of I, Q, Ib and Qb lie 0, 41.7,
83.3 and 125 ps after the I boundary, and the monitor's one cycle later plus up to 164 ps
with hcode, so 331 ps at hcode 63. The capture lies in the 336 ps gap between that boundary
and the next I boundary.

The outputs are NOR gates with the inverted rst_n, so the word reads zero while rst_n is low.
The divider stops div4 and clk1p5 in reset, and this keeps the logic inputs defined.

Each clock pin drives a single small inverter. The clk pin presents about 0.23 fF to the
CML-to-CMOS buffer, and div4 and clk1p5 each drive one 1-fin inverter.

Word timing
-----------

Let e be the I clock edge after which div4 rises. The word loaded there holds the bits that
the slicer launched at edges e-4 to e-1, with d0 from edge e-4. clk1p5 rises after edge e+3
(53 ps after the I clock pin at typical, 72 ps slow, 41 ps fast), and d0 to d3 of all five
streams change 85 to 90 ps after that I clock pin edge at typical (115 to 122 ps slow, 66 to
70 ps fast), then hold for 667 ps. Q, Ib and Qb words hold the bits of the same I cycle as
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
the run and all five streams, before the flip-flop setup (8 to 11 ps) and hold (-1 to 0 ps)
are subtracted.

=============================================  =======  =======  =========  =======
figure                                         typical  slow     slow_cold  fast
=============================================  =======  =======  =========  =======
words correct, all streams                     yes      yes      yes        yes
word phase of Q, Ib, Qb, M against I           0 0 0 1  0 0 0 1  0 0 0 1    0 0 0 1
din to shift register, setup (ps)              80.5     85.1     83.4       77.4
din to shift register, hold (ps)               85.9     81.2     83.0       88.9
shift register to word, setup (ps)             104.1    111.2    108.0      99.7
shift register to word, hold (ps)              57.8     50.0     53.4       62.9
word to clk1p5, setup (ps)                     171.5    174.4    173.2      169.8
word to clk1p5, hold (ps)                      158.0    153.0    155.1      161.0
clk pin capacitance (fF)                       0.233    0.206    0.201      0.273
five demultiplexers, supply current (uA)       203.6    189.1    176.7      231.0
five dividers and demultiplexers, power (uW)   240.3    210.4    197.2      288.5
=============================================  =======  =======  =========  =======

After the flip-flop setup and hold the retiming keeps at least 154 ps on each side at every
corner (slow corner hold side), against the 150 ps of the timing row in the Budgets section
of the receiver lane architecture. The five streams draw 240 uW at typical, about a tenth of
the 2.3 mW that the energy row of the same table gives them. At hcode 0 (release sweep,
typical) the retiming setup side grows to 337 ps and the hold side stays at 158 ps. The ten
clock pins add about 7 uW in the CML-to-CMOS buffers.
