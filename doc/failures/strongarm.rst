StrongARM slicers
=================

These notes cover ``strongarm`` and ``strongarm_mon``, which share their comparator, trim and
latch.

Trim units driven unequally
---------------------------

The first trim moved MOS-capacitor fins between ``dp`` and ``dn`` in a complementary way. The
``dp`` units had their channel held by minimum on-cell inverters and the ``dn`` units took the trim
bits straight from the bench sources. At code 32 the slicer needed -55 mV to flip
(typical, first switching-point search).

- Cause: a unit capacitor couples the 0.7 V swing of its integrating node into its channel line.
  A 1-fin inverter cannot hold that line, so the ``dp`` units acted weaker than the ``dn`` units.
- Fix: every unit on both sides has its own on-cell driver. The scheme also became one-sided
  (units switch on at ``dp`` above code 32 and at ``dn`` below it), which cut each integrating
  node's trim load from 64 fins to 32 mostly-off fins.

Trim code needed more than a cycle to settle
--------------------------------------------

With 1-fin ``rvt`` pull-ups on the unit lines, a switching-point search that changed the code
every cycle read code 32 at -14 mV right after code 0 (slow corner).

- Cause: a line that switches a unit off charges the unit's inverted channel through one
  weak PMOS, which takes more than a 6 GHz cycle at ss and 105 C.
- Fix: ``lvt`` pull-ups sized with the unit, and the trim bench holds each code for two cycles
  and counts the second. The logic changes codes far more slowly than this.

Unit weights not binary
-----------------------

The first full 64-code run showed zero steps at codes 15/16, 23/24, 39/40, 47/48 and 55/56
(typical, full trim sweep before the line capacitors).

- Cause: each unit sees its line's own capacitance and driver resistance in series. A 16-fin
  unit has four times the capacitance per unit of line, so it lost more of its weight than the
  1-fin unit.
- Fix: a capacitor of 0.8 fF a fin on every line, so the series loss is near 7% for every bit.

Bench read the latch memory as trim error
-----------------------------------------

After that fix the slow corner still showed carry steps down to 0.29 mV, and the step from code
32 to 33 read 1.56 to 1.86 mV against about 1.2 mV for its neighbours (carry-code sweeps at
typical and slow).

- Cause: the threshold depends slightly on the bit the latch held before (see below). The search
  counted a decision whose predecessor was the same input, which near the threshold can be
  either bit, so each code's switching point landed somewhere in a band of about 0.3 mV.
- Fix: the search now precedes every counted decision with cycles that decide 0. The same sweep
  at typical then gives steps of 0.88 to 1.27 mV with no outlier.

Monitor offset over budget
--------------------------

With main and aux pairs of 20 fins each, the monitor's untrimmed offset sigma was 9.6 mV over 24
seeds (typical, offset spread bench), above the 8 mV of the plan, so a 32 mV trim range covered
only 3.3 sigma.

- Cause: two input pairs feed the integrating nodes, so the pair mismatch enters twice.
- Fix: both pairs of the monitor went to 32 fins, with tails of 40 fins and latch NMOS of 12 fins.

Trim range against step
-----------------------

A one-sided capacitor trim compresses: each unit adds to the load it is trimming, so the step
at the ends of the range is smaller than the step at code 32. The base load on ``dp``/``dn``
sets both, and the window between a step of 1.5 mV and a range of 32 mV is narrow. With 11 base
fins the data slicer's step at code 32 was 1.86 mV with a 40 mV range, and with 27 base fins
1.27 mV with 30.5 mV (typical, carry-code sweeps, before the bench fix above). The chosen 20 fins
give steps of 0.88 to 1.27 mV and a range of 33.6 mV at typical, but the range falls to 28.8 mV
at slow_cold, short of the 32 mV that the plan's 8 mV sigma asks for. It is 5.3 times the
measured 5.40 mV sigma. The monitor's range at slow_cold was 29.6 mV with 50 base fins, 3.95
times its 7.5 mV sigma, so we cut its base load to 44 fins. It is now 31.1 mV, 4.07 times its
7.64 mV sigma, with steps up to 1.47 mV at fast (carry-code sweeps). A trim with constant total
load (units moved from one node to the other) would be linear, but it needs about three times
the node capacitance for the same step.

Latch memory in the output stage
--------------------------------

An SR latch of NAND gates on ``xp``/``xn`` loaded each comparator node with a gate whose
capacitance depends on the bit held, and a NOR latch behind buffers took 43.6 ps from clock to
output for 5 mV (typical, regeneration bench).

- Cause: in a NOR latch the rising output waits for the falling one.
- Fix: each output has its own set PMOS on its comparator node and clear NMOS on the other
  node's buffer, with a weak keeper. Clock to output fell to 23.6 ps. A small memory remains:
  the threshold moves 0.33 mV between a previous 1 and a previous 0 (typical), which the trim
  and decision benches handle by fixing the previous bit.
