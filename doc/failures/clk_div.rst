clk_div design notes on failed attempts
=======================================

clk1p5 one cycle after div4
---------------------------

The first netlist took clk1p5 from the true output of the second counter flop through four
inverters, so clk1p5 followed b and rose one cycle after div4 instead of three. In the
five-stream bench at typical (hcode 0) the monitor words changed 1.2 ps after the retiming
edge, and the words were captured by chance.

- Cause: an even number of inversions from b instead of from its complement.
- Fix: the delay chain now starts at the flop's inner node, which holds the complement of b,
  so clk1p5 rises three cycles after div4. The same bench at typical and hcode 63 then gave
  162 ps of setup and 168 ps of hold, and at the slow corner 161 ps and 167 ps. After the flop
  setup of 11 ps the slow setup side stood at 150 ps, so two more delay stages were added,
  which gives 174 ps and 153 ps at the slow corner.

Release hop sampled 41.7 ps after its launch
--------------------------------------------

The first scheme had each divider sample the previous divider's rst_out on its own rising
edge, which lies 41.7 ps after the launching edge. We estimated its slack from the launch
side, which the final design shares. In the five-stream bench at the slow corner rst_out
crosses mid-supply 42.4 ps after the launching clock pin edge (clock buffer, clock-to-output
and the rst_out buffer), so it arrives 0.7 ps after the next stream's pin edge. The capture
inside the next divider follows that pin edge by two buffer stages, about 17 ps, and the
flip-flop needs 11.1 ps of setup at 10% push-out (flip-flop timing bench, slow corner). About
5 ps would remain, or about 13 ps without the rst_out buffer, which is too little against
interpolator INL, duty-cycle error and the skew between separate CML-to-CMOS buffers. At
typical the same estimate gives about 13 ps.

- Fix: sync1 samples on the falling edge, 125 ps after the launch. The hop then keeps at
  least 94 ps of setup slack and 52 ps of hold slack over the four corners. On the I stream
  the two-flop synchroniser keeps half a cycle (about 55 ps after clock-to-output and setup)
  to resolve.

A hop that costs one cycle
--------------------------

With one cell for every stream and a two-flop synchroniser on I, the earliest that a
downstream divider can start is one cycle after its source, so the dividers can never start
on the same I edge. The release flop therefore rises three cycles after the divider's own
run, on the count state 11, and every hop costs exactly four cycles. All counters then hold
the same phase of the count, and the monitor's one extra cycle comes from its edge
coinciding with I.

Device count of the lane
------------------------

The first divider had 126 transistors and the first demultiplexer 228, both built from
transmission-gate master-slave flip-flops with clocked keepers (16 transistors each) and
buffer chains that squared every clock edge. The five streams came to 1,770 transistors.
The lane deck evaluates every BSIM-CMG device at every Newton iteration whether it switches
or not, so these alone cost about a third of the lane's simulation time.

- Cause: static flip-flops with keepers, three-inverter clock buffers per clock domain, a
  six-inverter clk1p5 delay chain and four NOR gates for the output clear.
- Fix: true single-phase clock flip-flops of 9 transistors, with the counter, release and
  clear logic folded into their first and last stages, one or two clock inverters per
  domain, a three-inverter clk1p5 chain, and a clear made of one shared pull-up switch and
  one pull-down per output. The divider now has 71 transistors and the demultiplexer 129.
  While the lane runs, every storage node is refreshed at least every 333 ps. Leakage at the slow corner is
  about 3.3 nA per fin for the lvt pmos, which moves a 1 fF node by about 1 mV in that
  time, so the dynamic storage needs no keeper.

Word bit polarity
-----------------

Every true single-phase flip-flop inverts, so the taps of the shift register alternate in
polarity. In the first lean demultiplexer the complement was restored by inverters after
the word flops of w1 and w3. In the five-stream bench at the slow corner and hcode 63 the
retiming window came to 161.4 ps setup and 162.4 ps hold, and after the flip-flop setup of
14 ps on a falling input the setup side stood at 147 ps, short of the 150 ps.

- Cause: the extra inverter made w1 and w3 change later than w0 and w2, so the latest word
  change of the monitor and the earliest of I were set by different bits, and the window
  lost the inverter delay.
- Fix: the inverters moved before the word flops (on s0 and s2), where the path has about
  100 ps of slack, and the output flop got a wider stage-1 pull-up and an rvt pull-down.
  The same bench then gave 169.0 ps and 163.1 ps, which leaves 157.9 ps and 160.2 ps after
  the output flop's setup of 11.1 ps and hold of 2.9 ps at the slow corner.

Flip-flop timing bench
----------------------

The flip-flop timing bench swept only a rising input for setup and a falling input for
hold, which are the hard directions of the master-slave flop. The single-phase flop has its
hard setup on a falling input (stage 1 must rise through a two-high pmos stack before the
clock edge) and its hard hold on a rising input (stage 1 can still fall while stage 2
evaluates). The first run therefore reported 4.9 ps setup and -7.9 ps hold at the slow
corner, where the hard directions give 13.0 ps and 4.0 ps.

- Fix: the bench now sweeps both directions and reports both, and the margins in the block
  notes subtract the worse of the two.

Charge sharing on the demultiplexer outputs
-------------------------------------------

The lane with behavioural views and the transistor divider and demultiplexer
(``python -m riceye.lane --behavioural --transistor clk_div,demux14 --decision-offset-ps 4``,
typical) gave 68 errors in 144 bits. In that deck d0 to d3 carry no load, and every high
output fell to about 0.33 V on each falling clk1p5 edge. The five-stream bench loads each
output with 0.75 fF and did not show it.

- Cause: in the output flop the clock device sits at the foot of stage 3. When the clock
  falls, stage 2 precharges and turns on the upper device, and the held output shares its
  charge with the discharged node between the two devices.
- Fix: the clock device of the output flop's stage 3 now sits next to the output. The same
  lane run then gave 0 errors in 144 bits at the same bit offset (7) as the behavioural
  views, and the five-stream bench at typical, slow and fast kept correct words and the
  retiming window within 0.2 ps of the values before. The internal flops keep the clock
  device at the foot, since their outputs carry gate loads, and the five-stream bench passes
  with them at all four corners.

Demultiplexer outputs glitch at the capture edge
------------------------------------------------

In the whole transistor lane at typical (``make lane``, run ``full3``), every ``demux14`` output
that held a one across a ``clk1p5`` rising edge fell to within 5 mV of ground and stayed below
mid-rail for about 10 ps after the edge (33 of 33 such cases on the data outputs). The design
review reports 9 ps at fast and 14 ps at slow_cold. The five-stream bench with 0.75 fF on each
output shows a smaller dip of 222 mV (32% of the supply) at typical and hcode 63, and up to
10 mV on a held zero (``streams.py``, run ``streams_typical_h63_before``, transistors, the
cells of the previous commit).

- Cause: the output flop was a true single-phase flop. Its stage 2 precharges high while the
  clock is low, so when the clock rises, stage 3 sees its clock and its precharged input both
  high and pulls the output low until stage 2 has evaluated. A flop whose hold window reaches
  10 ps after the edge can capture that zero.
- First fix: a master-slave flop of two clocked inverters with a static output NOR, keeping the
  shared pull-up switch of the reset clear. The held ones then dipped 105 mV (15%) about 37 ps
  after the edge at typical, deeper where more outputs of the same word rose at once.
- Cause: every output pulled up through the one shared pmos switch, so the outputs that rose
  drew its source node down and a held one shared its charge with it.
- Fix: the clear moved to the master, which an rvt nmos pulls low while ``rst_n`` is low.
  clk1p5 stands high in reset, so the slave is transparent, its node is set and the output
  inverter drives a zero. No pull-up is shared. The same bench then gave a largest excursion of
  1.7 mV (0.24% of the supply) over 26 held ones and 16 held zeros, with the outputs crossing
  mid-rail 19.5 to 31.6 ps after clk1p5 (run ``streams_typical_h63``). The demultiplexer went
  from 129 to 132 transistors, and the five streams draw 162.0 uW against 167.8 uW before.

Monitor words one cycle behind the data words
---------------------------------------------

Every hop of the release chain cost four cycles plus the phase step from one stream's clock to
the next. The steps from I to Qb are a quarter cycle each, and at hcode 0 the monitor clock
follows I by the M core's delay, well under a cycle. The phase steps of the four hops from I
therefore added up to one cycle plus that delay, and the monitor divider counted one cycle
behind the data dividers. Its words held the bits of one cycle later than the data words, the
three partner candidates of the sweep became even n + 1, odd n + 1 and even n + 2, and its word
boundary at hcode 63 fell 357 ps after the I boundary. The monitor-path bench left 7 ps above
the 150 ps retiming margin at typical (the design review, case 25).

- Cause: one cell for every divider gives every hop the same whole number of cycles, and the
  phase wrap between Qb and M needs one hop a cycle shorter.
- Fix: the monitor divider is released by ``rel_m = rst_qb | b`` of the Qb divider, a NAND and
  an inverter in the lane's divider section (``spare_qb``, the Qb divider's clk1p5 output, is
  the inverse of ``b``). ``b`` rises one cycle before ``rst_qb`` and stays high until
  ``rst_qb`` holds, so ``rel_m`` rises once and the hop to M costs three cycles. The M
  divider samples ``rel_m`` on its falling edge as before, 85.5 ps after ``rel_m`` crosses
  mid-rail and 80.7 ps after the capture before (``streams.py``, run ``streams_typical_h63``,
  70.9 ps and 95.2 ps at the slow corner). Every stream now starts in the same count phase,
  the monitor word boundary lies at most 164 ps plus the monitor path delay after the I
  boundary, and the retiming margin at hcode 63 grew from 169.7 ps to 336.0 ps on the setup
  side, with the hold side at 162.4 ps (163.1 ps before). The lane gains six transistors, and
  the divider cell is unchanged. The monitor-path sweep then kept the partner on even n, odd n
  and even n + 1 at every corner (review bench notes, monitor path after the release fix).
