demux14
=======

The demultiplexer turns one slicer stream (6 Gb/s) into 4-bit words at 1.5 GHz
on the stream's own clock and hands them to the clk1p5 domain. It is 132 transistors: kit
lvt and rvt devices in hand-written gates, eight true single-phase clock flip-flops of 9
transistors (the flip-flop of ``clk_div``) and four master-slave output flip-flops of 11.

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
83.3 and 125 ps after the I boundary, and the monitor's lies the monitor path delay plus up
to 164 ps with hcode after it (about 198 ps at hcode 63 and typical). The capture lies in the
gap between the latest boundary and the next I boundary, 667 ps after the first.

The output flip-flops are static in their last stage, because the logic captures d0 to d3 on
the same clk1p5 edge that launches them. Each has a master and a slave made of clocked
inverters and an inverter that drives the output. The master follows the word bit while clk1p5
is low, and the slave passes the master to the output inverter while it is high. A held bit
leaves the slave node and the output untouched at either edge, and while the clock is low
only the slave node is held dynamically, behind the static output inverter. The master's
clock is ``rkin`` and the slave's ``rkp``, one inverter later, so at the rising edge both
pull-up paths are briefly open and at the falling edge both pull-down paths. A clocked-inverter
pair passes through either overlap without a race, since the master inverts.

The word reads zero while rst_n is low. An rvt nmos on each master pulls it low, clk1p5 stands
high in reset, so the slave is transparent and the output inverter drives zero. The divider
stops div4 and clk1p5 in reset, and the clear keeps the logic inputs defined. The clear has
no shared switch, so an output that rises never draws on a held one.

The clk pin drives one 3-fin inverter, which clocks the shift register, so the CML-to-CMOS
buffer sees about 0.35 fF. div4 drives one 1-fin inverter followed by a 3-fin inverter for
the word flops. clk1p5 drives a 2-fin inverter, whose output ``rkin`` clocks the masters
and a 2-fin inverter for ``rkp``.

Word timing
-----------

Let e be the I clock edge after which div4 rises. The word loaded there holds the bits that
the slicer launched at edges e-4 to e-1, with d0 from edge e-4. clk1p5 rises after edge e+3
(42 ps after the I clock pin at typical, 55 ps slow, 34 ps fast), and d0 to d3 of all five
streams change within the launch window of the results table, then hold for 667 ps. Q, Ib,
Qb and M words hold the bits of the same I cycle as the I word, the monitor's at hcode 0.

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
(``streams.py --hcode 63``, runs ``streams_<corner>_h63``, transistors). The monitor clock is
at hcode 0 during release and then stepped to hcode 63, the worst case for the retiming
setup. Margins are the smallest time between a data change and the capturing clock edge
inside the cell, over every capture in the run and all five streams. The output flop setup
and hold come from ``flop_timing.py --flop demux14_outflop --load 0.75e-15`` at the same
corner, the worse of its two input directions, and the retiming rows subtract them (a
negative hold adds nothing). The output flop's longer setup is on a rising word bit, which
the master pulls down through two stacked 1-fin nmos, and it leaves the setup side of the
retiming near 300 ps.

A held output is a d output on the same side of mid-rail 300 ps before and 400 ps after a
clk1p5 rising edge at the demultiplexer pin, and its excursion is its largest distance from
that rail in between. The launch rows give, over every change of d0 to d3 in the run, the
earliest time after the clk1p5 rising edge at which an output leaves its rail by 10% of the
supply, the earliest and latest mid-rail crossings, and the latest time at which it comes
within 10% of the other rail.

=============================================  =======  =======  =========  =======
figure                                         typical  slow     slow_cold  fast
=============================================  =======  =======  =========  =======
transistors                                    132      132      132        132
words correct, all streams                     yes      yes      yes        yes
word phase of Q, Ib, Qb, M against I           0 0 0 0  0 0 0 0  0 0 0 0    0 0 0 0
din to shift register, setup (ps)              70.3     71.7     71.3       69.3
din to shift register, hold (ps)               95.2     93.7     94.3       96.1
shift register to word, setup (ps)             109.3    117.8    114.6      103.8
shift register to word, hold (ps)              51.2     40.8     44.5       58.0
word to clk1p5, setup (ps)                     336.0    335.2    335.4      336.9
word to clk1p5, hold (ps)                      162.4    162.1    161.7      163.1
output flop setup at 10% push-out (ps)         30.0     39.0     36.0       23.1
output flop hold (ps)                          -9.0     -12.0    -11.0      -7.1
retiming, setup side after flop setup (ps)     306.0    296.2    299.4      313.8
retiming, hold side after flop hold (ps)       162.4    162.1    161.7      163.1
held outputs checked, ones and zeros           26, 16   26, 16   26, 16     26, 16
largest excursion of a held output (mV)        1.7      1.2      1.3        2.4
largest excursion, share of the supply (%)     0.24     0.18     0.19       0.33
launch, first 10% departure (ps)               14.8     20.2     18.5       11.6
launch, earliest mid-rail crossing (ps)        19.5     27.2     24.3       14.9
launch, latest mid-rail crossing (ps)          31.6     43.1     38.9       24.3
launch, last 90% arrival (ps)                  38.5     53.4     47.1       29.4
clk pin capacitance (fF)                       0.349    0.309    0.302      0.409
five demultiplexers, supply current (uA)       130.2    125.8    115.2      143.1
five dividers and demultiplexers, power (uW)   162.0    147.5    134.8      189.3
=============================================  =======  =======  =========  =======

A held output moves by at most 2.4 mV (fast corner), against a limit of 10% of the supply.
The logic's first flops must take d0 to d3 as changing from 11.6 ps to 53.4 ps after the
clk1p5 rising edge at the demultiplexer pins over the four corners, which their hold and setup
constraints need. The retiming keeps at least 161.7 ps on the hold side (slow_cold) and at
least 296.2 ps on the setup side (slow), against the 150 ps of the timing row in the Budgets
section of the receiver lane architecture. The shift and word flops are the divider's flop,
whose hold is at most 4.0 ps (slow corner), well inside the 40.8 ps of the shift-to-word hold.
The five streams draw 162 uW at typical, against 168 uW with the single-phase output flop of
the previous version (129 transistors) and 240 uW for the first version of the cell (228
transistors). The ten clock pins add about 9 uW in the CML-to-CMOS buffers.

The lane deck's options (KLU and a 10 Gohm shunt on every node) were last checked on the
previous version of the cell at the slow corner, where they changed no start, no word and no
margin by more than 0.1 ps. The output flop now holds only its slave node dynamically, behind
a static inverter.
