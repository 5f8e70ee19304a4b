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

Trim step above 1.5 mV at the lane's common mode
------------------------------------------------

The trim figures above were taken at 0.54 V from a 600 ohm source. The slicer benches now drive
the data slicer at the lane's own CTLE output common mode, from an operating point of the lane's
front end at each corner (0.562 V at slow, 0.595 V at slow_cold, 0.611 V at typical and
0.652 V at fast), through CTLE2's output resistance with the route on the inputs. With the
20-fin base load the largest step at fast was 1.86 mV with a range of 45.9 mV, against the plan's
1.5 mV. Typical gave 1.47 mV, and slow_cold 1.27 mV with a range of 32.4 mV (``trim.py --codes
carries``, wire_scale 1, 0.098 mV search resolution).

- Cause: a capacitive trim moves the threshold in proportion to the input pair's overdrive, and
  the fast corner's common mode sits 0.11 V above the old bench's. The range shrinks the same way
  at slow_cold, so one base load has to serve both ends.
- First attempt: a 32-fin base load gave 1.47 mV at fast (1.27 to 1.47 mV) and a range of 27.4 mV
  at slow_cold, with the step only one search resolution below the limit.
- Fix: a 36-fin base load. The trim search now runs 12 iterations (0.024 mV). The step is 1.00 to
  1.37 mV at fast and the range 26.2 mV at slow_cold, 5.0 times the 5.23 mV offset sigma there.
  Every corner with wire_scale 1 and 2 is in the StrongARM slicer note, Results.

The larger base load costs little elsewhere, as the same benches show with the old and the new
cell at the lane's common mode:

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 fins
     - 36 fins
     - Run
   * - Clock to latch output, 5 mV, slow (ps)
     - 31.9
     - 33.4
     - ``regeneration.py --corner slow``
   * - Clock to latch output, 5 mV, slow_cold (ps)
     - 29.1
     - 30.3
     - ``regeneration.py --corner slow_cold``
   * - Energy per decision, typical (fJ)
     - 5.18
     - 5.89
     - ``regeneration.py --corner typical``
   * - Untrimmed offset sigma, slow_cold, 32 seeds (mV)
     - 5.49
     - 5.23
     - ``offset_sigma.py --corner slow_cold``
   * - Threshold change between one and three cycles after a code jump, slow (mV)
     - 1.39
     - 1.25
     - ``trim.py --corner slow --settle``

The extra 0.7 fJ a decision on four slicers at 6 GHz is 17 uW, about 0.0014 pJ/bit against the
lane's 0.47 pJ/bit. This is an estimate from the block figures, and the lane's energy was not
rerun. The offset spread now uses the lane's own mismatch draw of ``xsa_de`` for seeds 1 to 32
on every device of the cell. The draw of the earlier 24 samples left out the trim units, buffers
and keepers.

Kickback measured from a 600 ohm source
---------------------------------------

The kickback figures of 3.27 mV at typical and 4.23 mV at fast came from one slicer driven from
600 ohm with 10 fF of route, and 1.21 to 2.00 mV for the monitor through ``mon_mux``, at 0.54 V.
The lane's CTLE net is driven by CTLE2 itself, 72 to 109 ohm in the differential half circuit,
and carries all five slicers.

- Cause: the 600 ohm source is five to eight times CTLE2's output resistance, so the old benches
  overstated the kick of each slicer, and they could not show how the kicks of the five slicers
  add on the shared net.
- Fix: ``kickback.py`` runs the lane's front end, slicers, mux at select 0, monitor and RDAC from
  ``rx_lane``, clocked by three ``cml2cmos`` at the lane's phases, with the monitor's clock swept
  from 8 steps before to 8 steps after I. With the 20-fin base load the peak was 1.80 mV at
  typical and 1.89 mV at fast on PRBS7 through the channel. With the 36-fin base load it is at
  most 1.88 mV over every corner, both patterns and wire_scale 1 and 2, so no kickback repair was
  needed in the cell.
- A first version drove the pads with a constant differential and took the kick against the
  operating point. It read only 0.46 mV at typical, because the evaluation kick of one slicer and
  the precharge kick of the slicer on the opposite phase cancel in part when both decided alike.
  The bench therefore drives the alternating pattern and PRBS7, and takes a second run with every
  slicer clock held low as the reference.

Latch NMOS of 16 fins, not kept yet
-----------------------------------

Latch NMOS of 16 fins in place of 8 cut the data slicer's untrimmed offset sigma by about 6% at
slow_cold (offset spread bench, 32 seeds). The cell went back to 8 fins, because the wider latch
had not yet run through the whole lane in CI, where the slicer's load and regeneration enter
every stream. The same change in ``strongarm_mon`` is a candidate for the monitor's trim range at
slow_cold.

Monitor slicer
--------------

The kick of the monitor's input pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each rising edge the aux channels fill from ``refp`` and ``refn``, about 0.8 fC each, and the
device on the higher input takes more. On the RDAC outputs, which hold only a few femtofarads
behind a few kohm, that moved the monitor's switching point by -3.83 mV at typical and -5.79 mV
at fast at ``vcode`` 127 (the RDAC kickback bench with ``--switching``, ``wire_scale`` 1), against
the 0.25 mV that the architecture allows.

- Cause: the charge of an input channel depends on its gate voltage, so the differential part
  grows with the threshold. It arrives in two steps, as the tail node falls and again as ``dp``
  and ``dn`` fall and the devices go into triode. The drain overlap of each input device also
  couples the decision in progress into its own gate.
- Attempts: dummy channels on the gates whose source and drain rise at the edge, so they give
  back what the input channels take. Dummies on ``clk`` alone over-corrected early in the
  integration and under-corrected late, by an amount that moved with the corner (28 fins:
  +0.24 mV at typical, -1.04 mV at fast). Dummies driven through two inverters from ``clk`` or
  through an inverter of ``taux`` came too late (-2.3 and -2.7 mV at typical at the decision
  instant), and ``slvt`` dummies on ``clk`` did no better than ``lvt`` ones. With clocked dummies
  and late dummies on inverters of ``dp`` and ``dn`` on the aux pair alone, the switching shift
  held within 0.18 mV, but the aux-to-main gain ratio rose to 1.040 to 1.056 (threshold bench at
  the lane's CTLE output common mode and output resistance), since the main pair still lost gain
  to its own kick through ``mon_mux``. The trials are listed in the RDAC failure notes.
- Fix: both pairs carry 16 clocked and 9 late dummy fins on each gate, two inverters of ``dp``
  and ``dn`` of 6 and 12 fins drive the late ones, and 0.35 fF joins each gate to the opposite
  integrating node against the drain overlap. The switching shift at ``vcode`` 127 is within
  0.11 mV at every corner with ``wire_scale`` 1 (the RDAC datasheet), and the gain ratio is back
  near one (the monitor slicer datasheet).

Trim step against range at the lane's common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the lane's CTLE output common mode (0.562 to 0.652 V from an operating point of the lane's
front end) the trim is stronger at fast and weaker at slow_cold than at 0.54 V. With the
neutralised cell and 44 base fins the step at fast was 1.42 mV and the range at slow_cold
28.25 mV, 3.95 times the 7.15 mV sigma (trim bench with carry codes, offset spread bench over 32
seeds). With 38 base fins they were 1.51 mV and 29.54 mV.

- Cause: the trim moves the threshold by a fraction of the pair's overdrive, which is about 1.5
  times larger at fast than at slow_cold, while the offset spread is set by threshold mismatch
  and barely moves. The base load scales step and range together, so their ratio stays near 20.
  The cell before the dummies had the same ratio (range 34.42 mV at slow_cold, and a range at
  fast beyond the bench's 50 mV search span).
- Fix: 40 base fins, which keeps the step at most 1.5 mV and the range at least 4 sigma (the
  monitor slicer datasheet has the figures). A trim whose strength did not follow the
  overdrive would give more room.

The dummy-channel cell with 40 base fins became the lane's cell at commit 16bd5d2, and the
slicer sign-off bench then ran it through the lane's clocks and mux (below).

Trim range short of 4 sigma in the slicer sign-off bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 16bd5d2 the slicer sign-off bench at slow_cold (``wire_scale`` 1, 32 seeds,
transistors) gave the monitor an untrimmed sigma of 7.69 mV and a smaller trim side of 26.9 mV,
3.50 sigma against the 4 that the specification asks for (data slicer 5.63, edge slicer 4.21).
The block trim bench gives 29.08 mV for the same cell. The sign-off bench clocks the cell
through ``cml2cmos``, adds the mismatch of ``mon_mux`` and reads the range on the lane's nominal
copy.

- Cause: the step at fast already sits at 1.489 mV (code 32 to 33), and the range at slow_cold
  is only 19.5 of those steps (``trim.py --codes carries`` at slow_cold and fast), so the base
  load cannot buy range. The sigma comes almost equally from the two input pairs and the latch
  NMOS. The latch NMOS reach the input nearly one to one, because the aux pair carries half the
  current on ``dp`` and ``dn`` and adds nothing to the differential, so the differential is
  still small when the latch takes over.
- Method: the offset spread bench takes about 30 minutes at slow_cold for the monitor, so we
  used its deck with a fixed delvtrand of 15 mV on one device in each of four to six cells
  (fixed-draw runs, slow_cold, the lane's common mode) and predicted the 32-seed spread from the
  lane's own draw of ``xsa_m``, scaled by each device's gain. The latch NMOS gain depends on
  the clock edge. A slow edge (the 32 cells of the offset spread bench on 100 ohm, or four cells
  on 600 ohm) gave 0.95 and a sharp one (four cells on 100 ohm) 1.20 for the cell of commit
  16bd5d2, while the input pairs stay at 0.97 to 1.00. The predicted spread of the lane's draw
  was 7.47 mV on the slow edge and 8.67 mV on the sharp one, which brackets the sign-off bench's
  7.69 mV.
- Attempts, each on a trial cell (latch gain is the threshold shift over the delvtrand of one
  latch NMOS, sharp edge unless marked):

  .. list-table::
     :header-rows: 1

     * - Change
       - Figure
       - Run
     * - Base load of 40 ``nmos_sram`` fins, so that it drops out near the end of the
         integration at slow_cold
       - range 31.40 mV at slow_cold, step 1.636 mV at fast, 19.2 steps against 19.5. Not kept
       - ``trim.py --codes carries``, slow_cold and fast
     * - Latch NMOS of 32 ``lvt`` fins
       - latch gain 1.66, latch variance 38.6 against 53.6 mV². Not kept, ``slvt`` does more
         with less load
       - fixed-draw runs, slow_cold
     * - Latch NMOS of 12 ``rvt`` fins
       - latch gain 1.62, 98 mV². Not kept
       - fixed-draw runs, slow_cold
     * - Latch NMOS of 8 ``lvt`` fins
       - latch gain 1.17, 77 mV². Not kept
       - fixed-draw runs, slow_cold
     * - Latch PMOS of 16 fins
       - latch gain 1.24, 58 mV². Not kept
       - fixed-draw runs, slow_cold
     * - 1 fF more on ``xp`` and ``xn``
       - latch gain 1.35, 69 mV². Not kept
       - fixed-draw runs, slow_cold
     * - Pairs, dummies, late inverters and cross capacitors 1.5 times, tails 60 fins
       - latch gain 1.34, predicted sigma 9.33 against 9.09 mV (sharp edge). Not kept
       - fixed-draw runs, slow_cold
     * - Pairs and dummies 1.5 times, tails kept at 40 fins
       - latch gain 1.11, predicted sigma 8.04 against 9.09 mV, but the kick neutralisation
         would need new sizes. Not pursued
       - fixed-draw runs, slow_cold
     * - Tails of 24 fins
       - latch gain 1.02, predicted sigma 8.19 against 9.09 mV. Range 24.80 mV at slow_cold
         and step 1.245 mV at fast, 19.9 steps. Not pursued, because the slower tail moves the
         clocked dummies' balance
       - fixed-draw runs and ``trim.py --codes carries``, slow_cold and fast
     * - Latch NMOS of 12 ``slvt`` fins
       - latch gain 0.95 (0.70 on the slow edge), step 1.440 mV at fast, range 29.05 mV at
         slow_cold
       - fixed-draw runs and ``trim.py --codes carries``
     * - Latch NMOS of 20 ``slvt`` fins
       - latch gain 1.04 (0.77 on the slow edge), 24 mV² (13 on the slow edge); predicted
         sigma of the lane's draw 6.91 and 6.15 mV
       - fixed-draw runs, slow_cold
     * - Latch NMOS of 28 ``slvt`` fins
       - latch gain 0.86 on the slow edge, 12 mV²; predicted 6.08 mV. Little gain for the load
       - fixed-draw runs, slow_cold

- Fix: latch NMOS of 20 ``slvt`` fins in place of 12 ``lvt`` fins, which turn on earlier in the
  integration while the input pairs still have gain, and a base load of 38 fins in place of 40,
  which spends the smaller step at fast on range. The input pairs, the dummies and the
  cross capacitors are those of commit 16bd5d2, so the kick neutralisation keeps its sizes.
  Figures of the cell from transistors, with those of commit 16bd5d2 beside them:

  .. list-table::
     :header-rows: 1

     * - Figure
       - commit 16bd5d2
       - 20 ``slvt`` latch fins, 38 base fins
       - Run
     * - Untrimmed sigma at slow_cold (mV)
       - 7.69
       - 6.40
       - slicer sign-off bench, slow_cold, ``wire_scale`` 1
     * - Smaller trim side at slow_cold (mV)
       - 26.9
       - 27.1
       - same run
     * - Trim range over sigma, monitor
       - 3.50
       - 4.23
       - same run
     * - Trim range over sigma, worst kind (the row)
       - 3.50
       - 4.20 (edge slicer)
       - same run
     * - Monitor sigma (mV) and trim range over sigma at slow_cold, ``wire_scale`` 2
       -
       - 6.43, 4.21 (worst kind 4.20, edge slicer)
       - slicer sign-off bench, slow_cold, ``wire_scale`` 2
     * - Monitor sigma (mV) and trim range over sigma at slow, ``wire_scale`` 1
       -
       - 6.37, 4.17 (worst kind 4.17, edge slicer)
       - slicer sign-off bench, slow
     * - Monitor sigma (mV) and trim range over sigma at fast, ``wire_scale`` 1
       -
       - 6.64, 6.12 (worst kind 6.09, edge slicer)
       - slicer sign-off bench, fast
     * - Smaller trim side at slow_cold (mV)
       - 29.08
       - 29.25
       - ``trim.py --codes carries``
     * - Largest trim step at fast (mV)
       - 1.489
       - 1.465
       - ``trim.py --codes carries``
     * - Switching shift at ``vcode`` 127, typical, slow, slow_cold, fast (mV)
       - within 0.11 (RDAC datasheet)
       - -0.08, +0.07, -0.14, +0.04
       - ``rdac_kickback.py --switching``
     * - Aux-to-main gain ratio, slow_cold and fast
       - 1.0048, 1.0048
       - 1.0088, 1.0066
       - ``monitor.py`` at the lane's common mode and CTLE2's output resistance
     * - Clock to latch output for 5 mV, slow and slow_cold (ps)
       - 28.37, 26.55
       - 25.55, 23.46
       - ``regeneration.py``
     * - Energy per decision at slow (fJ)
       - 10.24
       - 10.52
       - ``regeneration.py``
     * - Input capacitance at ``inp``, precharge and evaluate, slow (fF)
       - 2.78, 2.81
       - 2.78, 2.80
       - ``regeneration.py``
     * - Clock pin capacitance at slow (fF)
       - 7.22
       - 7.23
       - ``regeneration.py``

  The input pairs and dummies are unchanged, so the cell adds no load to the CTLE net or the
  RDAC outputs, and the clock pin load moves by 0.01 fF. The latch NMOS add 8 fins of source on
  ``dp`` and ``dn``, for which the base load gave up 2 fins. Typical, and ``wire_scale`` 2 at
  corners other than slow_cold, have not been rerun in the sign-off bench with this cell.
