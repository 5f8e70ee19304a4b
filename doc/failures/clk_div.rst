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
