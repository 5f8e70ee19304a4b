pi_core
=======

Operating point with floating axis tails
----------------------------------------

The first netlist of the core had no current path into an axis pair whose
weight is zero, so up to three of the four pair tails (``tip``, ``tin``,
``tqp``, ``tqn``) floated on the drains of off switches. With the six flops
at a mid-rail clock in the operating point as well, ngspice returned NaN on
every node at the first iteration, then failed gmin stepping, source stepping
and the transient operating point (run ``build/clocks/smoke/t4``, typical).

We added a 10 uA keeper (``nmos_rvt`` nfin=1 on ``nbias``) to every axis tail.
The keepers of a pair and its inverted twin carry the same current, so their
outputs cancel, and a tail that takes over at a quadrant change is already
biased. The operating point still needs ``.option rshunt=1e10`` in the deck
(70 pA a node at 0.7 V), which every clock bench sets; without it, or with
``rshunt=1e12``, the same failure appears. A lane deck that instantiates the
core must set the same option.

Single-phase flop glitched every clock edge
-------------------------------------------

The code register was first built from nine-transistor true single-phase
flops. While a flop holds a zero, its output stage pulls low for a few
picoseconds at every rising clock edge, before the precharged node of the
second stage falls. The glitch ran through the decoder, and the select gates
of the moving cell toggled every cycle in the quadrant bench
(``build/clocks/typical/quadrant_*``, typical, first run). We replaced the
flops with static transmission-gate master-slave flops on ``ckr`` and a
locally inverted ``ckrb``. The select gates then switch only on code changes.

Equal weight cells gave an S-shaped phase curve
-----------------------------------------------

With sixteen equal cells of 40 uA the phase against code had an INL of 2.2
steps and steps from 0.47 to 3.1 steps wide (``pi_phase.py``, typical).
The axis pairs switch their current within about 15 ps of each input
crossing, because the 0.27 V input swing is several times their linear range,
and the output pole of about 9 ps cannot turn the two current steps into
ramps. A slower output pole lowers the common mode for a given swing, and a
slower ``clk_rx`` edge helped little (``Cip`` from 36 fF to 48 fF moved the
INL by under 0.1 step).

We kept the circuit and sized the cells instead. The phase against the
weight fraction on the new axis was measured on a copy of the axis pairs fed
from their own ``clk_rx`` and swept in 33 fractions, corrected to the
17 points of the real core, and inverted. The curve is not symmetric about
its middle (the equal mix crosses 1.9 steps late), so the same cell must
move at the same step of every quadrant. The decoder was changed so that odd
quadrants select the mirrored thermometer bit, and cells 1 to 16 now carry
10, 8, 6, 5, 4, 3, 2, 2, 2, 3, 4, 6, 7, 8, 9 and 10 fins.

Monitor offset still follows pi_code
------------------------------------

The monitor core M interpolates between the outputs of the I and Q cores. At
typical its offset from the I core at a given ``hcode`` differs by up to
5.5 ps (2.1 steps) between ``pi_code`` 0 and 21 (``pi_monitor.py``, hcode in
steps of 4). The difference is under 1.1 ps at ``hcode`` 0, 16, 32 and 48 and
largest in the second half of each quadrant. The I and Q core outputs change
edge rate and swing with their code (swing 0.233 to 0.280 V), and since the
weights of M were sized for the edges of ``clk_rx``, its phase against
weight fraction moves with ``pi_code``. The Q core also sits 40.6 ps after I at
``pi_code`` 21 against 41.7 ps at 0. A limiting CML stage between the I and Q
outputs and M, so that M always sees the same edges, is the next fix to try.
This is not yet fixed. The core with fewer devices still differs by up to
4.2 ps (1.6 steps) at ``hcode`` 28 and 60 (``pi_monitor.py``, typical, steps
of 4).

Device count of the core in the lane
------------------------------------

The transistor lane costs about 100 CPU seconds per simulated nanosecond,
because every kit device is evaluated at every Newton iteration whether it
switches or not. Three cores of 786 devices each made 2,358 of the lane's
5,600 devices, and most of them were the code register and the decoder. Six
static flops took 108 devices, the thermometer tree, parity and select gates
318, and the sixteen weight cells 336, since each had four switches and four
NOR gates of its own. The lane has to fall to about 2,500 devices for its CI
runs, which leaves 260 devices a core.

We rebuilt the digital part and the steering, and kept the axis pairs, loads
and keepers. The core now has 226 devices.

- Each weight cell steers between two axis nodes with one pair of switches,
  and four sign switches, one pair per axis, pick the pair of that axis. The
  sign of an axis still changes only when that axis carries no cell current.
- The register uses dynamic transmission-gate flops of ten devices. The clock
  never stops while the core runs, so every storage node is refreshed each
  cycle.
- The select of each cell is a cyclic window of 16 codes on the five-bit Gray
  count formed by ``g5 xor g4`` and ``g3..g0``. Each window is a
  transmission-gate multiplexer of its two neighbour windows, switched by one
  code bit whose change finds both inputs equal, and an inverter gives the
  complement. Cells 8 and 16 take ``g3`` and the parity directly.

The first run of the new topology put the INL at 1.15 steps
(``pi_phase.py``, typical), because the extra series switch changed the phase
against weight fraction a little. We inverted the measured curve once more
and resized the cells to the same 89 fins. The INL is now -0.24 to +0.32
steps, and in the quadrant bench each code change moves only the two select
nets of one cell, so a held bit does not toggle the dynamic flops
(``pi_phase.py`` and ``pi_quadrant.py``, typical). Three cores now take 678
devices in the lane instead of 2,358.

Dynamic flops at a mid-rail register clock
------------------------------------------

With dynamic flops, first C2MOS and then transmission-gate flops, the
operating point failed at almost every code (``pi_phase.py``,
typical, codes 32 to 63, and operating-point decks for single codes). The
self-biased clock tap holds every inverter of the register clock at its trip
point, so each clock gate sat half on, and the storage nodes had no defined
state. A larger shunt (``rshunt=1e8``) or KLU hid the failure in some cases
but not all. We made the second inverter of the clock chain skewed (one fin
up, three down), so the register clock sits on a rail at the operating point.
The operating point then converges at every code tried at typical, slow, fast
and slow cold with ``rshunt=1e10`` and the default solver. With KLU, as in
the lane, it converges after source stepping (codes 0 and 45, typical).

Shorter register clock chain
----------------------------

We tried a register clock of two stages instead of four, with a skewed
driver, to bring the select changes earlier in the cycle. The register clock
moved by only 2.5 ps, and its slower rising edge widened the sampling window,
so a code launched at the register edge moved its cell up to 103 ps after the
output rise, 11 ps from the falling crossing (``pi_quadrant.py``, typical).
We went back to four stages.

Linearity and swing at the corners
----------------------------------

The single-stage core met its INL aim at typical only. Its output pole of
about 9 ps left a strong S-shaped phase curve that the cell weights cancelled
at typical, and that curve moves with the time constants, which the kit's
resistors and capacitors take from 0.72x (fast) to 1.32x (slow). With the
typical weights the quadrant INL reached 1.8 steps at slow and fast, the swing
fell to 0.19 V at slow, and M minus I moved by 1.6 steps with ``pi_code`` at
typical (the single-core benches above).

We first rebuilt the benches as the lane's clock path. ``clk_rx`` drives the
I and Q cores, the M core takes their outputs, each core drives a
``cml2cmos`` with the slicer, demultiplexer and divider clock pins behind it,
and ``nbias`` is the lane's ``bias_gen`` value at the corner (0.457 V at slow
cold against 0.498 V for the old 10 uA/fin replica). The operating point of
this deck fails with NaN on every node, with and without ``bias_gen`` in the
deck, so the runs start from zero (``uic``, Gear) and measure after 2 ns.

Every attempt below is a transistor run of ``pi_phase.py --first-quadrant``
(codes 0 to 16) unless stated. INL has its mean over codes 0 to 15 removed.
Swing is the differential peak (half the peak-to-peak of ``outp - outn``).

- Mixing stage with a single slow pole (520 ohm, 48 fF, 560 uA) and a
  limiting buffer (``nmos_slvt`` nfin=14 pair, 350 uA, 1.2 kohm). The buffer
  did not limit, because an ``slvt`` pair at 25 uA/fin needs about 0.4 V to
  switch fully, and the swing was 0.18 V at typical and 0.12 V at slow cold.
  With near-equal weights the curve was already much straighter than that of
  the single-stage core.
- Buffer pair nfin=80, mixing load 950 ohm and 22 fF, buffer load 1.35 kohm.
  Swing 0.40 V at typical, 0.34 V at slow cold, 0.35 V at slow and 0.41 V at
  fast, but INL from -0.95 to +1.17 steps at typical and from -1.48 to +2.30
  steps (endpoint fit) at fast with weights taken from a model. The curves at
  slow and fast differed by 2.0 steps for the same weights.
- Two mixing poles (950 ohm and 10 fF at the drains, 1 kohm and 14 fF at the
  buffer gates). The slow-to-fast difference fell to 1.5 steps, but the swing
  at slow fell to 0.29 V (``build/pi/var_A_*``, even codes only).
- As above with a 2 kohm, 9 fF input filter on every clock input and nfin=16
  axis pairs. The mixing swing fell to 0.08 V and the output swing to 0.18 V
  at slow cold (3 ns operating run at code 8), so this was dropped.
- Two mixing poles with a buffer pair of nfin=160, whose gain holds up at the
  hot corner (2.5 at 0.1 V input against 1.7 for nfin=80). Swing 0.30 V at
  slow, but the M core fell to 0.27 V there (``build/pi/var_D_*``).
- As above with the four mixing capacitors made as ``nmos_slvt`` gates. The
  gate capacitance is 0.83x at slow and 1.24x at fast, against the resistor's
  1.2x and 0.8x, so the mixing poles hold within 3% over the corners. INL at
  fast -1.01 to +0.93 steps, at slow -0.42 to +0.36 steps, swing 0.32 V at
  slow (``build/pi/var_E_*``, even codes).
- As above with 64 fins of cells (640 uA) and weights set halfway between the
  slow and fast curves of the last run. INL -0.47 to +0.27 steps at typical,
  -0.55 to +0.28 at slow cold, -0.83 to +0.85 at slow and -0.71 to +0.72 at
  fast. Swing at least 0.389, 0.334, 0.330 and 0.400 V. Three cores draw
  2.82 mA at typical (``build/pi/<corner>/phase_quadrant0``).
- The same core with a 1.5 kohm input filter on an ``nmos_slvt`` gate at
  every clock input, to take out the corner spread of the ``clk_rx`` edges.
  At slow the INL grew to -1.22 to +1.27 steps with the same weights and the
  swing fell to 0.275 V (``build/pi/var_G_slow``), so the filter was dropped
  and the fast run stopped.
- The weights were then set for the least worst error over the four
  first-quadrant curves of the 64-fin core (cells 3, 5, 3, 4, 3, 3, 5, 4, 3,
  5, 5, 5, 4, 5, 4 and 3 fins). This is the design in the block notes.

With these weights the full runs give an INL of 0.38, 0.94, 0.46 and 0.83
steps at typical, slow, slow cold and fast, and a swing of at least 0.388,
0.330, 0.334 and 0.399 V (``pi_phase.py``, all 64 codes, ``build/pi/<corner>``).
Slow has the least margin, since its curve is the straightest and its
quadrants that start on the Q axis sit 0.1 step high.

Monitor spread over pi_code
---------------------------

With the buffered cores the monitor core's M minus I at typical stays within
0.38 step of its mean over ``pi_code`` 0, 11, 21, 32, 42 and 53, against a
1.6-step change with the single-stage core. Its peak-to-peak over those codes
is still 0.67 step (1.76 ps) at ``hcode`` 20 and above half a step at
``hcode`` 12 to 20 and 44 to 52 (``pi_monitor.py``, typical, stride 4). Q
after I is 41.96 ps at ``pi_code`` 0 and 32 and 41.04 ps at 21 and 53, so the
M core mixes two inputs whose spacing moves by a third of a step, and M moves
by more than that in the first half of each quadrant. Q after I is 16 steps
plus the difference of the INL of neighbouring quadrants, and at typical the
quadrants that start on the Q axis differ from those that start on the I axis
by up to 0.18 step at the same position. One suspect, not yet checked, is
``clk_rx``, whose I tail has 84 fins and whose Q tail has 78, so its I and Q
outputs differ in amplitude. This is not fixed.

At the other corners, with the two ``pi_code`` values at the ends of the
range of Q after I and ``hcode`` in steps of 8, the peak-to-peak spread is
0.71 step at slow (``pi_code`` 36 and 55), 0.82 step at slow cold (36 and
55) and 0.39 step at fast (4 and 52).
