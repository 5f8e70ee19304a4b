Lane integration
================

Operating point of the whole lane
---------------------------------

The first transistor lane at typical spent six minutes in gmin and source stepping and then
stopped with "Transient op failed, timestep too small".

- Cause: dynamic storage nodes in the demultiplexers, switched-off trim capacitors in the slicers
  and MOS capacitors with every terminal on one net leave nodes with no DC conductance, so the
  matrix was singular (ngspice named ``xdmx_de.w3``, ``xsa_de.nbase1#di`` and
  ``xsa_m.xdn1.line``).
- Fix: the lane deck sets a shunt on every node. With ``rshunt=1e10`` the operating point
  converged in 20 s on the first lane, but failed again after the interpolator and divider
  cells changed (gmin and source stepping both failed). ``rshunt=1e9`` converges in 7 s on the
  later lane. A 1 Gohm shunt on a 0.5 fF node has a time constant of 0.5 us, and its 0.5 nA
  at the RDAC taps is 0.1% of the string current, so it does not disturb the lane within a run.

Operating point with the mismatch draw
--------------------------------------

With the seed-1 draw altered into every device before ``run``, the lane's operating point failed
again (dynamic gmin, true gmin and source stepping, then "Transient op failed" with trouble at
``iref``), on the committed cells and on the cells being edited alike. The same deck without the
draw converges in 6.5 CPU s.

- Cause, as far as we can tell: every latch, flop and StrongARM now carries its own offset, so
  none of them sits at the symmetric point that the stepping methods start from. The bias
  generator with the draw alone converges at once.
- Fix: the operating point is found without the draw, and the draw goes in during the first
  picoseconds of the transient (``stop when``, ``alter``, ``delete all``, ``resume`` in the
  control section). Applied in one step at 1 ps, it stalled a run at ``reltol=5e-3`` and a 5 ps
  ceiling 14 ps later (run ``loose1``). Applied in four equal steps, 1 ps apart, the same run
  went on to 342 ps. The latches resolve and the bias settles long before the first compared
  word at 2.7 ns.

Front-end operating point at fast
---------------------------------

In the whole CI run at commit 28ff728 both fast lane points and the fast model point stopped in
the front-end characterisation. The operating point of ``frontend.sp`` failed, gmin and source
stepping included, and every node read NaN. Rerun alone, the same deck failed the same way after
240 CPU s.

- Cause: the solver, not the circuit. The failure came with the slicers' base load of 36 fins in
  place of 20, under the Sparse 1.3 solver. The deck passed with 20 fins, at 0 C in place of -20 C, and with the KLU solver (CTLE output
  common mode 0.6524 V in both passing runs at fast). The lane deck already ran on KLU.
- Fix: the front-end deck runs on KLU too. The whole characterisation then passed at fast
  (458 CPU s, run alone).

Trained code away from the lane's own lock point
-------------------------------------------------

The lane runs on the codes that training finds on the model of the same corner and draw, and the
lane bench counts the edge slicers' votes on them. In both whole-lane runs with trained codes
every vote pointed the same way, so a loop closed on the transistor lane would move the code by
several steps.

- Run ``full2`` (``pi_core`` as edited at 11:20, ``pi_code`` 13): all 64 votes late. The eye at
  the decision instants was 19.4 mVppd (transistors) and 17.6 mVppd (model at the same instants).
  In the same waveform it opens to 58.5 mVppd 10 ps earlier and to 87.7 mVppd 30 ps earlier.
- Run ``full3`` (``pi_core`` with the cell weights of commit 68a68b9, ``pi_code`` 61): all 64
  votes early. The eye was 81.0 mVppd (transistors) and 82.0 mVppd (model), and it opens to
  88.9 mVppd 10 ps later.
- Cause: not found yet. The model's loop settles where the votes balance on the clock table of
  the characterisation, so that table places the lane's clock some steps away from where the
  transistor lane puts it. The error changed sign when the interpolator's weights changed, which
  points at the clock table against the lane's own clock path.
- Status: open. The lane bench reports the eye at the trained code as measured. The
  characterisation's clock table has to be checked against the lane's own instants (the I clock
  pin crosses 99.7 ps after the bench clock's crossing at code 13 in ``full2``, and bits are decided
  1,365.7 ps after their launch there).

Monitor against the even data bits
----------------------------------

The lane bench compares each monitor decision ``m_j`` with the even data bit ``de_j`` of the same
word at ``hcode`` 0 and ``vcode`` 64. On the behavioural test views before the divider release was
repaired, the monitor matched the even bit n + 1 (4 of 64 differ against it, 32 against ``de_j``),
which is the one-cycle-late monitor word of the review notes. In the transistor lane the monitor
clock crosses 35.0 ps after the I clock at ``hcode`` 0. Run ``full2``, with its late data phase,
gave 35 errors in 64 (``base1``, trims at mid code and ``pi_code`` 11, gave 23). Run ``full3``,
with the same trims and a data phase near the eye centre, gave 1 error in 64.

CPU cost of the whole lane
--------------------------

The first whole lane held 5,638 BSIM-CMG devices after expanding every subcircuit and cost about
100 CPU seconds per simulated ns at typical (2 ns run with KLU, 1,506 time points, 5,457 Newton
iterations, 38 ms an iteration). A lane run of 186 bits with its phase probe would have taken
about 40 minutes, against about 3 minutes planned.

- Cause: ngspice evaluates every OSDI device at every iteration, whether it switches or not, at
  about 6.7 us a device. Static code registers and decoders in ``pi_core`` (786 devices an
  instance), the two 128-way selectors of ``rdac`` (833) and the flip-flops of ``demux14`` (228)
  and ``clk_div`` (126) made up most of the count.
- Fix: device budgets per block that bring the lane to about 2,500 devices, and solver settings
  that cut the cost per device. KLU in place of Sparse 1.3 cut a 4 ns run of the front end with
  five slicers from 106 s to 77 s, and a 2 ps step ceiling with ``reltol=2e-3`` cut its time points
  by 37%. The phase probe was shortened to 60 bits by starting from a converged operating point,
  so the bias needs no start-up time in the run.

CPU cost of a lane point
------------------------

A lane point is the characterisation of the blocks for the corner and the draw, the training on
the model, and one transient of the whole lane (2,700 devices) over 170 bits. It must cost at
most 12 CPU minutes on an idle machine, and it is missed. The runs named in these notes are
folders of ``build/lane_dev``.

.. list-table:: Lane points at typical, seed 1, trained codes
   :header-rows: 1

   * - run
     - settings
     - characterisation, s
     - training, s
     - lane, s
     - time points
     - iterations
     - point, CPU minutes
   * - ``full2``
     - tanh-of-sine clocks, 2 ps ceiling
     - 446
     - 12
     - 766
     - 7,550
     - 31,558
     - 20.4
   * - ``full4``
     - tanh-of-sine clocks, 2 ps ceiling
     - 385
     - 11
     - 744
     - 7,550
     - 31,669
     - 19.0
   * - ``full3``
     - tanh-of-sine clocks, 2.5 ps ceiling
     - 393
     - 8
     - 646
     - 6,177
     - 27,716
     - 17.5
   * - ``final``
     - as ``full3``, the committed bench
     - 392
     - 11
     - 609
     - 6,177
     - 27,716
     - 16.9

Runs ``full3`` and ``full4`` ran side by side on the same cells and codes. Their decision instants
differ by at most 0.18 ps, the CTLE output at them by at most 0.11 mV, every data, edge and monitor
word is the same, and the eye is 81.0 against 80.7 mVppd, so the lane keeps the 2.5 ps ceiling.
Run ``final`` repeats ``full3`` with the committed bench: 0 errors in 128 data bits, 0 edge errors
in 64, 1 monitor error in 64, an eye of 81.0 mVppd against 81.8 mVppd from the model (1.0%),
0.472 pJ/bit, all from transistors except the model's eye.
The characterisation alone takes 55% of the budget. The first lane bench (186 bits with a phase
probe run and PULSE clocks) cost about 17 CPU minutes, and run ``base1`` of this bench (170 bits,
PULSE clocks, 2 ps) cost 1,004 s for the lane alone with 41,020 iterations.
The CPU seconds were all taken with seven other simulations on the machine.

We compared transient settings on one frozen 80-bit deck (cells of the working tree at 10:50,
``pi_code`` 11, trims at mid code, seed-1 draw) against a tighter run at a 1 ps ceiling and
``reltol=1e-3`` (run ``tight1``). The last column gives the largest change of a decision instant
and of the CTLE output at ``tight1``'s instants. Data, edge and monitor words were the same in
every finished run, except two monitor decisions of 20 with the new clocks. CPU seconds were
taken with seven other simulations on the machine, so they scatter by about 15%, while the
iteration counts do not.

.. list-table:: Transient settings, transistor lane at typical, 80 bits
   :header-rows: 1

   * - run
     - bench clocks
     - ceiling
     - options
     - time points
     - iterations
     - CPU s
     - eye at tight1's instants, mVppd
     - against tight1
   * - ``tight1``
     - PULSE
     - 1 ps
     - gear, reltol 1e-3
     - 8,764
     - 31,039
     - 730
     - 72.32
     -
   * - ``tr1``
     - PULSE
     - 2 ps
     - gear, reltol 2e-3, trtol 14
     - 5,306
     - 19,412
     - 450
     - 72.09
     - instants 0.33 ps, CTLE 0.11 mV
   * - ``nt1``
     - PULSE
     - 2 ps
     - gear, reltol 2e-3, vntol 1e-5, abstol 1e-10
     - 5,306
     - 18,920
     - 438
     - 72.09
     - instants 0.33 ps, CTLE 0.11 mV
   * - ``ms3``
     - PULSE
     - 3 ps
     - gear, reltol 2e-3
     - 4,249
     - 16,256
     - 344
     - 71.84
     - instants 0.65 ps, CTLE 0.27 mV
   * - ``ms4``
     - PULSE
     - 4 ps
     - gear, reltol 2e-3
     -
     -
     -
     -
     - stopped at 239 ps
   * - ``ms5``
     - PULSE
     - 5 ps
     - gear, reltol 2e-3
     -
     -
     -
     -
     - stopped at 342 ps
   * - ``sc2``
     - tanh of sine
     - 2 ps
     - gear, reltol 2e-3
     - 3,569
     - 15,053
     - 398
     - 72.20
     - instants 0.43 ps, CTLE 0.15 mV
   * - ``st2``
     - tanh of sine
     - 2 ps
     - trap, reltol 2e-3
     - 3,569
     - 14,568
     - 387
     - 72.43
     - instants 0.15 ps, CTLE 0.12 mV
   * - ``sr3``
     - tanh of sine
     - 2 ps
     - gear, reltol 3e-3
     - 3,569
     - 14,806
     - 397
     - 72.20
     - instants 0.43 ps, CTLE 0.15 mV
   * - ``sc25``
     - tanh of sine
     - 2.5 ps
     - gear, reltol 2e-3
     - 2,923
     - 13,026
     - 322
     - 72.02
     - instants 0.60 ps, CTLE 0.20 mV
   * - ``sc3``
     - tanh of sine
     - 3 ps
     - gear, reltol 2e-3
     -
     -
     -
     -
     - stopped at 4.49 ns
   * - ``sc3c``
     - tanh of sine
     - 3 ps
     - as ``sc3``, 50 fF on ``iref``
     -
     -
     -
     -
     - stopped at 3.30 ns

Every run used KLU and ``rshunt=1e9``. We draw these conclusions:

- The step is set by the ceiling and the sources' breakpoints, not by the truncation error:
  ``trtol``, ``reltol=3e-3`` and the trapezoidal rule leave the time points unchanged, and
  ``vntol`` and ``abstol`` save 3% of the iterations.
- Each PULSE clock source sets four breakpoints a period, where ngspice cuts the step and drops
  the integration order. The bench clocks are therefore a tanh of a sine with the slope of the
  25 ps linear edge at the crossing. That saves 33% of the time points and 22% of the iterations
  and moves the decision instants by at most 0.14 ps.
- A ceiling of 3 ps or more stops the run sooner or later with "timestep too small" (at ``iref``
  or ``inp``), and 50 fF on ``iref`` does not help. The 170-bit run ``full1`` at 3 ps with PULSE
  clocks stopped at 3.84 ns. At 2.5 ps the 80-bit run and the 170-bit run ``full3`` finished, so the
  lane used 2.5 ps, which had been tried at typical only.
- In the first whole CI run with the trained codes, both fast points (``wire_scale`` 1 and 2) stopped
  at 2.5 ps with "timestep too small" at ``iref``, 0.44 and 0.78 ns into the run, after a singular
  matrix warning at the drain node of a MOS capacitor in the monitor interpolator. The other six
  points finished. The same two decks at a 2 ps ceiling ran past both places, but in the next whole
  CI run both fast points stopped again at 7.117 ns with a time step of 2.5e-24 s, at ``inp`` and
  ``iref``. The step collapses at one instant whatever the options: the fast deck stopped there with
  ``reltol=1e-3``, with Sparse in place of KLU, with ``gmin=1e-10``, with a 100 Mohm shunt and (at
  4.45 ns) with the trapezoidal rule, while a 1.5 ps ceiling ran past it (decks cut at 7.6 ns). The lane therefore runs at a 1.5 ps ceiling at every corner. The six other points of
  that run, at 2 ps, carried no error (figures below).

CPU time of the whole CI run
----------------------------

The whole CI run at commit 102ac89 (``bash .ci/run`` on a fresh clone with an empty HOME, 8 cores,
2 ps step ceiling) took 27.1 minutes of wall time and 146 CPU minutes. Sign-off ran seven bench points
at a time. Each lane point prints its own CPU time: the characterisation, the training in Icarus and
the ngspice transient.

.. list-table:: Lane points of the CI run at commit 102ac89 (transistors, seed 1, trained codes)
   :header-rows: 1

   * - point
     - data errors / bits
     - edge errors / bits
     - eye, mVppd
     - model error, %
     - pJ/bit
     - ``pi_code``, ``icode``
     - CPU s (characterisation, training, transient, point)
   * - typical
     - 0 / 128
     - 0 / 64
     - 80.7
     - 1.2
     - 0.471
     - 61, 25
     - 240, 6, 537, 783
   * - typical, wires x2
     - 0 / 128
     - 0 / 64
     - 82.0
     - 1.2
     - 0.470
     - 62, 25
     - 255, 8, 545, 809
   * - slow
     - 0 / 128
     - 0 / 64
     - 78.7
     - 3.9
     - 0.405
     - 57, 7
     - 231, 7, 534, 772
   * - slow, wires x2
     - 0 / 128
     - 0 / 64
     - 80.0
     - 3.6
     - 0.405
     - 58, 7
     - 249, 7, 535, 791
   * - slow_cold
     - 0 / 128
     - 0 / 64
     - 90.1
     - 0.6
     - 0.315
     - 57, 8
     - 233, 7, 525, 766
   * - slow_cold, wires x2
     - 0 / 128
     - 0 / 64
     - 87.9
     - 0.6
     - 0.315
     - 57, 8
     - 259, 7, 520, 787
   * - fast, wires x1 and x2
     - stopped at 7.117 ns
     -
     -
     -
     -
     -
     -

Every monitor stream gave 1 error in 64 against the even data bits at ``hcode`` 0. The model bench
points cost 254, 245, 243 and 306 CPU s (typical, slow, slow_cold, fast) and the logic bench 2.6
CPU minutes. The fault runs took 479 s of wall time. A lane point of 13 CPU minutes at the 2 ps
ceiling misses the 12 planned, and the 1.5 ps ceiling adds about a third to the transient.

The whole CI run at commit f478805 (1.5 ps ceiling, the same clean-clone conditions) took
34.0 minutes of wall time and 188 CPU minutes, and every point finished.

.. list-table:: Lane points of the CI run at commit f478805 (transistors, seed 1, trained codes)
   :header-rows: 1

   * - point
     - data errors / bits
     - edge errors / bits
     - eye, mVppd
     - model error, %
     - pJ/bit
     - ``pi_code``, ``icode``
     - CPU s (characterisation, training, transient, point)
   * - typical
     - 0 / 128
     - 0 / 64
     - 80.4
     - 1.4
     - 0.471
     - 61, 25
     - 294, 7, 723, 1024
   * - typical, wires x2
     - 0 / 128
     - 0 / 64
     - 81.7
     - 1.3
     - 0.470
     - 62, 25
     - 255, 9, 755, 1020
   * - slow
     - 0 / 128
     - 0 / 64
     - 78.4
     - 4.1
     - 0.405
     - 57, 7
     - 266, 6, 694, 967
   * - slow, wires x2
     - 0 / 128
     - 0 / 64
     - 79.6
     - 3.8
     - 0.405
     - 58, 7
     - 255, 8, 758, 1021
   * - slow_cold
     - 0 / 128
     - 0 / 64
     - 89.7
     - 0.8
     - 0.315
     - 57, 8
     - 283, 6, 721, 1011
   * - slow_cold, wires x2
     - 0 / 128
     - 0 / 64
     - 87.5
     - 0.8
     - 0.315
     - 57, 8
     - 257, 7, 757, 1021
   * - fast
     - 0 / 128
     - 0 / 64
     - 66.3
     - 3.3
     - 0.592
     - 1, 51
     - 352, 7, 765, 1124
   * - fast, wires x2
     - 0 / 128
     - 0 / 64
     - 67.1
     - 3.3
     - 0.593
     - 2, 51
     - 326, 8, 810, 1145

Every monitor stream again gave 1 error in 64 at ``hcode`` 0. The model bench points cost 292, 292,
283 and 357 CPU s (typical, slow, slow_cold, fast) and the logic bench 2.9 CPU minutes.

CPU time of the whole CI run at commit edcf9a7
----------------------------------------------

The first whole run with the slicer bench in sign-off and the dummy-channel monitor in the lane
(``bash .ci/run`` on a fresh clone with an empty HOME, 8 cores, no other load). Each point prints
its own CPU time. The spec stage took 2,311 s of wall time.

.. list-table:: CPU seconds a point (transistors)
   :header-rows: 1

   * - bench
     - typical 1x / 2x
     - slow 1x / 2x
     - slow_cold 1x / 2x
     - fast 1x / 2x
   * - lane (characterisation)
     - 1,291 (357) / 1,181 (354)
     - 1,263 (341) / 1,163 (358)
     - 1,292 (376) / 1,226 (378)
     - 1,402 (455) / 1,341 (457)
   * - slicer
     - 436 / 391
     - 431 / 371
     - 420 / 388
     - 475 / 418
   * - model
     - 387
     - 372
     - 376
     - 439

The logic bench took 3.2 CPU minutes. The doubled-wire lane points started 9 to 19 minutes into
the stage and set its length. The faults stage then ran the three planted slips in 1,213 s, and
the whole run took 3,600 s, at the 60 minutes that the sign-off plan allows and twice the 30 aimed
at.

Characterisation clocks
-----------------------

The interpolator decks of the characterisation (``pi_sweep.sp`` and ``pi_monitor.sp``) still drove
the clock receiver from PULSE sources with 25 ps linear edges, while the lane bench had moved to a
tanh of a sine with the same slope at the crossing. The tables therefore described a clock that the
lane never saw, and the sources' corners cut the step four times a period on each pair, so the two
decks took 233 of the 373 CPU s of a characterisation at typical in the CI run at commit edcf9a7.

- Fix: both decks take the lane's clock sources. At typical the two decks took 139 CPU s against
  268 s with PULSE sources, run back to back on the same tree. At fast they still rerun at a 3 ps
  ceiling after the time step collapses at ``iref`` (20 fF on ``iref`` and the trapezoidal rule
  each moved the collapse later but did not remove it), so fast saves nothing.
- Effect on the tables (transistors, seed 1): the I instants moved by -1.5 to +0.3 ps at typical,
  with a mean of -0.5 ps. INL is 0.36, 0.94, 0.42 and 0.89 steps at typical, slow, slow_cold and
  fast, against 0.61, 0.96, 0.62 and 1.04 with PULSE sources. The monitor rows lost the ripple
  that followed the I instants (shape scale 0 at typical, 1.24 to 1.51 before).
- Effect on the rows (model bench on the new tables, folders ``build/model-clocks``): the report
  height error is 1.17, 0.17, 0.17 and 1.34% and the width error 0.044, 0.045, 0.028 and 0.075 UI
  (typical, slow, slow_cold, fast), against 10% and 0.12 UI. The transistor lane at typical on the
  new tables trained to the same codes and gave the same words, eye and energy as the CI run at
  commit edcf9a7 (0 errors in 128 bits, 81.3 mVppd). With the pi_core decode slip of the planted
  fault, the model bench at typical still reports a width error of 0.26 UI.
- The model bench cost 314, 324, 339 and 392 CPU s a corner at a machine load of 5 to 8, against
  376 to 439 s in the CI run at commit edcf9a7.

Whole-run wall time with the RDAC bench
---------------------------------------

With the RDAC bench's 16 points added, the sign-off plan of the CI run at commit edcf9a7 would have
passed 60 minutes on 8 cores. Sign-off queues the points in the order of the rows, so the
doubled-wire lane points start only after the slicer, RDAC, model and logic points of the first
wire load, and then set the stage's length. The faults stage runs each planted slip on two cores,
and the slicer slip's four points took about 1,000 s of it.

- The lane runs at a 2 ps ceiling again, with the ff corners at 1.5 ps from the start (the step
  collapsed there at 2 ps in two CI runs), and any other point reruns at 1.5 ps if its step
  collapses. The bench prints the ceiling it used and the CPU time lost to a rerun. At typical on
  the same tables and codes (``build/lane-step2``, transistors), the 2 ps run gave the same words
  (0 errors in 128 bits), an eye of 81.6 against 81.3 mVppd at 1.5 ps, 0.4755 against 0.4754 pJ/bit,
  and 7,550 against 9,985 time points (813 against 978 CPU s for the transient, the 2 ps run at the
  higher load).
- The characterisation runs the two interpolator decks beside the slicer and RDAC decks, three
  ngspice runs at a time. At typical it wrote the same tables as the sequential run, in 157 s of
  wall time against about 300 s (``build/char-par``). Each run's CPU time is now read from its own
  process, since the process-wide children's total mixes runs that overlap.
- The slicer bench runs the decks of a round two at a time. At typical it gave the same figures as
  the sequential bench in 258 s of wall time for 458 CPU s (``build/slicer-par``).

Step ceiling at fast
--------------------

We tried the fast points at 2 ps again on the cells and trained codes of the CI run at commit
4efd7b8 (folders ``build/fast-step``, transistors). Cut at 8 ns, the fast deck ran through the
instant where it had collapsed before (7.117 ns), with the plain options, with ``maxord=2``, with
``rel=1000`` on the channel's delay lines and with 30 fF and 100 kohm on ``iref``, while the
trapezoidal rule stopped at 4.45 ns at ``iref`` after singular-matrix warnings at internal drain
and thermal nodes of the interpolator devices. Over the whole 170 bits the doubled-wire point
finished at 2 ps (0 errors in 128 bits, eye 67.4 against 67.2 mVppd at 1.5 ps, 7,550 time points,
993 CPU s for the transient), but the other stopped at 13.1 ns with "timestep too small" at
``xlane.c1p``. The ff corners therefore keep the 1.5 ps ceiling.

CPU time of the whole CI run at commit 1ead7af
----------------------------------------------

The first whole run with the RDAC bench in sign-off (``bash .ci/run`` on a fresh clone with an
empty HOME, 8 cores, no other load), with the lane at 2 ps (1.5 ps at fast) and the decks of the
characterisation, the slicer bench and the RDAC bench running side by side within a point.
Each point prints its own CPU time, which includes the slowing of every process when more
simulations than cores run at once. The spec stage took 2,743 s of wall time.

.. list-table:: CPU seconds a point (transistors)
   :header-rows: 1

   * - bench
     - typical 1x / 2x
     - slow 1x / 2x
     - slow_cold 1x / 2x
     - fast 1x / 2x
   * - lane (characterisation)
     - 1,191 (368) / 1,270 (397)
     - 1,180 (358) / 1,239 (381)
     - 1,174 (373) / 1,239 (391)
     - 1,558 (464) / 1,610 (511)
   * - slicer
     - 436 / 477
     - 419 / 464
     - 428 / 458
     - 458 / 443
   * - RDAC, rscale 0.8
     - 186 / 201
     - 169 / 222
     - 207 / 223
     - 205 / 240
   * - RDAC, rscale 1.2
     - 185 / 204
     - 182 / 215
     - 203 / 223
     - 207 / 229
   * - model
     - 318
     - 311
     - 310
     - 424

The logic bench took 4.5 CPU minutes. The doubled-wire lane points started 16 to 20 minutes into
the stage, after the slicer, RDAC, model and logic points of the first wire load, and the fast
one, still at 1.5 ps, set the stage's length. The faults stage then took 547 s, against 790 s with
two slicer decks at a time in the run at commit 4efd7b8, and the whole run took 3,365 s (56.1
minutes), against the 60 minutes of the sign-off plan and the 30 aimed at.

CPU time of the whole CI run at commit c02c07d
----------------------------------------------

The first whole run with the slow points at low passives and the logic's flow in sign-off
(``bash .ci/run`` on a fresh clone with an empty HOME, 8 cores). Two flow runs outside CI were
held stopped through most of it. Each point prints its own CPU time.

.. list-table:: CPU seconds a point (transistors)
   :header-rows: 1

   * - bench
     - typical 1x / 2x
     - slow 1x / 2x
     - slow_cold 1x / 2x
     - fast 1x / 2x
   * - lane (characterisation)
     - 1,496 (453) / 1,490 (456)
     - 1,488 (437) / 1,481 (437)
     - 1,501 (454) / 1,483 (461)
     - 2,055 (583) / 2,011 (574)
   * - lane at rscale 0.8, cscale 0.9
     -
     - 1,673 (512)
     - 1,739 (549)
     -
   * - slicer
     - 680 / 597
     - 666 / 588
     - 701 / 608
     - 706 / 656
   * - RDAC, rscale 0.8
     - 315 / 292
     - 315 / 303
     - 338 / 295
     - 329 / 308
   * - RDAC, rscale 1.2
     - 316 / 299
     - 327 / 302
     - 327 / 301
     - 286 / 298
   * - model
     - 509
     - 493
     - 517
     - 642

The logic bench took 10.1 CPU minutes. Sign-off started the ten lane points first, and the two at
low passives, the logic and the flow only once the first lane points had ended, about 40 minutes
into the stage. The flow then ran alone for its last part, with four threads, and set the length
of the spec stage, which took 5,618 s of wall time (93.6 minutes), against the 60 minutes of the
plan. The flow took 5,088 CPU s and 3,511 s of wall time. The faults stage took 922 s, and the whole run 6,746 s (112.4 minutes),
which ended SIGNOFF OPEN with 3 of 3 faults caught. Every lane point carried PRBS7 with 0 errors in 128 data bits. The RDAC bench's
aux-to-main gain ratio lay between 0.990 and 1.000 at its 16 points, inside the 2% of the plan.

CPU time of the whole CI run at commit 1a156e2
----------------------------------------------

The first whole run with the fourth fault, which reruns the flow in the faults stage (``bash
.ci/run`` on a fresh clone with an empty HOME, 8 cores). Two or three single-threaded ngspice runs
outside CI shared the machine through most of it. Every lane figure equals that of the run at
commit c02c07d.

.. list-table:: CPU seconds a point (transistors)
   :header-rows: 1

   * - bench
     - typical 1x / 2x
     - slow 1x / 2x
     - slow_cold 1x / 2x
     - fast 1x / 2x
   * - lane (characterisation)
     - 1,332 (418) / 1,335 (416)
     - 1,316 (399) / 1,333 (401)
     - 1,320 (423) / 1,327 (418)
     - 1,805 (537) / 1,802 (542)
   * - lane at rscale 0.8, cscale 0.9
     -
     - 1,417 (415)
     - 1,465 (437)
     -
   * - slicer
     - 576 / 494
     - 557 / 510
     - 587 / 550
     - 606 / 606
   * - RDAC, rscale 0.8
     - 281 / 272
     - 240 / 278
     - 242 / 283
     - 235 / 279
   * - RDAC, rscale 1.2
     - 268 / 270
     - 245 / 274
     - 234 / 276
     - 235 / 269
   * - model
     - 437
     - 412
     - 439
     - 526

The logic bench took 8.5 CPU minutes. The flow took 4,432 CPU s and 3,398 s of wall time and again
set the length of the spec stage, which took 5,190 s (86.5 minutes). The faults stage caught 4 of 4
faults in 2,326 s. Its length was set by the flow with the ``bc_line`` bound written in ns, which
took 4,334 CPU s and 2,321 s of wall time on 4 threads. The whole run took 7,710 s (128.5 minutes)
against the 60 minutes of the plan, and ended SIGNOFF OPEN with ``eye_height_low_rc`` as its only
open item.
