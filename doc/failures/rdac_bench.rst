RDAC and monitor-slicer bench
=============================

The RDAC bench (``riceye/rdac_bench.py``, ``make rdac-bench``) runs one point over seeds 1 to 32
with the lane's own draw on the current DAC's reference and mirror, the CTLE stages that set
``vmid``, the RDAC and the monitor with its mux. The taps and the string current come from one
operating point per seed and current code. The monitor runs clocked at 6 GHz from ``cml2cmos``
with the RDAC's string, selectors and centre hold on ``refp``/``refn``, and the logic's own
``offset_trim`` and ``rdac_cal`` run in Icarus on what it measures. Two things are measured
clocked on every seed: the monitor's offset at select 3, and, on the draw-free lane, its
aux-to-main transfer at codes 0, 16, 32, 48, 64, 80, 96, 112 and 127 and at the two calibration
conditions, which is then scaled to each seed by that seed's DC taps.

In the clocked decks the RDAC's code buffers and decoder are held: at a fixed code they are
static, so ``rdac_held`` (taken from the netlist's own ``rdac`` at run time) leaves out every
instance whose cell has no resistor, and the decoded lines (``c6``, ``t6``, ``tapb0`` to
``tapb7``, ``grpb0`` to ``grpb7``) arrive as supply nets, their levels read from a full chain's
operating point at the same code. The current DAC and its bias become a current source of the
string current that the tap operating point of the same seed and icode measured. Each held
chain's ``refp`` minus ``refn`` at its operating point must match the DC taps of its seed and
codes within 0.5 mV (``held_tap_error_uv``), which a wrong decoded line or a wrong current would
miss. Every tap operating point but the draw-free lane's first also holds the decoder. The
clocked transients keep a 1 ps step ceiling about each read cycle's evaluation and 2 ps elsewhere
(Point cost at the 1 ps step ceiling).

Operating points fell back on gmin stepping
-------------------------------------------

At slow_cold a point cost 1061 CPU s (1157 s with doubled wires), because every operating point
fell back on 300 to 600 iterations of gmin stepping.

- Cause: Newton's method fails whenever a current-DAC branch switches between codes.
- Fix: every copy gets a ``.nodeset`` from draw-free templates, and decks hold at most three
  copies, since the cost of ``.nodeset`` grows with the named nodes times all the deck's nodes.
  A point now costs 350 to 390 CPU s.

Threshold moved with the step ceiling
-------------------------------------

With a 3 ps step ceiling the thresholds moved by 0.5 mV against a 2 ps run, also with
logarithmic interpolation of the regeneration. The bench runs at 2 ps.

Threshold depends on the previous decision
------------------------------------------

The monitor's threshold after a 0 and after a 1 differs by 0.9 to 1.6 mV. ``refp`` minus
``refn`` settles from the DC tap (66.75 mV at code 127, typical) to about 65.1 mV before each
edge, the aux pair pulls it about 4 mV further during evaluation, and that kick does not clear
within a cycle. The bench takes the threshold after a 0 and after a 1 and averages them, and the
calibration's Icarus run answers with the measured split. With the dummy-channel monitor the
split is 0.70 mV at code 127 through the reference and 1.27 mV at code 0 (typical, rscale 0.8,
run ``new5-typ-r08-w1``).

Calibration reads through the reference stopped resolving
----------------------------------------------------------

With the dummy-channel monitor the bench stopped at typical with rscale 0.8 on "C127, C0 never
resolved their thresholds" (run ``ref-typ-r08-w1``; every run named in these notes has its folder
under ``build/rdac-speed``). Moving the static read 3 mV above the guess
did not help (run ``ref2-typ-r08-w1``).

- Cause: the calibration thresholds were read static at the bench reference (VREF at select 1
  and 2) against the slopes of the select-0 chain at the same code. With a kick of 0.9 mV the
  threshold now sits within a millivolt of VREF, where the imbalance carries the reference
  path's own kickback, and the estimates over the imbalance offsets spread by more than 0.25 mV.
- Fix: both calibration thresholds are full measures at select 1 and 2, with slopes of their own.

Clock buffer started off its bias
---------------------------------

The bench clock's first rising crossing sat 100 ps into each deck, so the operating point held
the clock 0.59 of its half swing above its common mode and charged ``cml2cmos``'s input
capacitors there. Their bias takes about 1.5 ns to settle, longer than any deck, so every chain
ran with a drifting clock buffer. The clock now starts at a falling crossing, with its first
rising crossing half a period in, where the capacitors already hold their running charge. The
thresholds move as below (typical, rscale 0.8, icode 54, held chains, run ``ab2``):

.. list-table::
   :header-rows: 1

   * - Clock at the operating point
     - Code 127, mean (mV)
     - Code 127, split (mV)
     - Code 0, mean (mV)
     - Code 0, split (mV)
   * - 0.59 of the half swing above, two startup cycles
     - 63.74
     - 1.08
     - -63.73
     - 0.88
   * - at its common mode, one startup cycle
     - 64.00
     - 0.62
     - -64.05
     - 1.46

The span between the two grows by 0.58 mV (0.45 % of full scale), and the history split at each
end changes by 0.5 mV.

Point cost over the budget
--------------------------

At typical with rscale 0.8 a point cost 389 CPU s (run ``ref4-typ-r08-w1``, the committed bench
with the calibration reads above). Of the decks' time, the clocked ones took 310 s (158 s for the
draw-free lane, 152 s for the 32 seed offsets), the 121 tap decks 43 s and the template chains
7 s. Almost all of a clocked deck goes on device evaluation in the transient. In a trial deck of
four offset chains the operating point took 1.2 s of 15 s, and leaving out the ``.nodeset`` or
the ``alter`` lines changed nothing measurable. Holding the decoder and the current DAC took 27 %
off the same deck, and either alone 0 to 10 %.

Each attempt ran at typical, rscale 0.8, ``wire_scale`` 1, with a load of 5.5 to 6.5 on the 8
cores, under which one deck's CPU time varied by up to a quarter between runs:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - CPU (s)
   * - ``new2-typ-r08-w1``
     - Held chains, the clock from a falling crossing, one startup cycle, decks that stop 85 ps
       after the last crossing, chains of like length in one deck, and tap operating points only
       for calibration steps within 3 mV of the reference and the codes about each flip
     - 210
   * - ``new3-typ-r08-w1``
     - No startup cycle before a full or pair measure. The history split fell from 0.63 to
       0.21 mV, so the cycle stays
     - 207
   * - ``new4-typ-r08-w1``
     - Held tap copies, calibration steps within 1.5 mV, the seeds' first taps at the draw-free
       lane's code, the calibration thresholds measured with the other full measures, decks that
       stop 70 ps after the last crossing, each seed's draw made once
     - 211
   * - ``new5-typ-r08-w1``
     - An untrimmed offset read within 1 mV of zero taken from its last imbalance offsets
     - 162

From ``new2`` to ``new4`` the span error moved from 0.61 to 0.44 % with the same circuit and
thresholds measured the same way. The same held chain at code 127 read 63.846 mV in one deck and
63.942 mV in another (runs ``new2-typ-r08-w1`` and ``ab``), so a draw-free threshold repeats to
about 0.1 mV between decks of different make-up and guesses, 0.08 % of full scale at each end.

The searches see the same counts as with every visited code measured: a step further than 1.5 mV
from the reference counts all ones or all zeros whatever the prediction's error (under 0.15 mV,
from taps linear in icode within 0.2 %), and the codes about each flip and the code found always
get their own operating point.

Held chains against full chains
-------------------------------

At typical with rscale 0.8 and icode 54 (run ``ab``), the held chain's calibration thresholds lie
nearer zero than the full chain's, by 0.058 mV at code 127 (63.942 against 64.000 mV) and
0.055 mV at code 0 (-63.984 against -64.040 mV), a 0.09 % gain error. The splits agree within
0.03 mV. The cause has not been isolated. The current DAC's output capacitance on the string
bottom, which the current source does not carry, is the part of the kick path that changed.

Against the bench before these changes, at typical with rscale 0.8 and ``wire_scale`` 1:

.. list-table::
   :header-rows: 1

   * - Run
     - Span error (%)
     - INL (LSB)
     - DNL (LSB)
     - Code error (codes)
     - Margin low / high (codes)
     - Kick (mV)
     - History split (mV)
     - CPU (s)
   * - ``ref4-typ-r08-w1``
     - 0.667
     - 0.444
     - 0.009
     - 0.90
     - 49 / 2
     - 0.93
     - 0.94
     - 389
   * - ``new5-typ-r08-w1``
     - 0.444
     - 0.453
     - 0.022
     - 0.59
     - 49 / 2
     - 0.93
     - 0.70
     - 162

INL and DNL agree within 0.015 LSB, and the calibrated codes and their margins are the same. The
span error is 0.22 % lower, more than the 0.1 % allowed between the two benches. The clock
buffer's start moves the select-0 thresholds by 0.26 to 0.32 mV (run ``ab2``) and the held current
DAC moves the calibration thresholds by 0.06 mV (run ``ab``). How the 0.22 % divides between the
two was not measured.

Results
-------

Transistors, schematic level, 32 seeds, from ``python -m riceye.rdac_bench`` at commit b34c1f2
(runs ``sign``), one point at a time with its two ngspice workers, with a load of 3 to 6.5 on the
8 cores, on the cells of commit 16bd5d2. The bench as committed now differs from b34c1f2 only in
how it reads the nets of a subcircuit instance with parameters, which the RDAC has none of.
Every figure is the worst seed,
and the kick is the largest shift of a seed's threshold from its DC tap differential at code 0
or 127:

.. list-table::
   :header-rows: 1

   * - Point
     - Span error (%)
     - INL (LSB)
     - DNL (LSB)
     - Code error (codes)
     - Inside the 3 to 57 window (low / high)
     - Kick (mV)
     - CPU (s)
   * - typical, rscale 0.8
     - 0.44
     - 0.45
     - 0.022
     - 0.59
     - 49 / 2
     - 0.93
     - 164
   * - typical, rscale 0.8, wire 2
     - -0.53
     - 0.39
     - 0.025
     - 0.69
     - 48 / 2
     - 0.91
     - 168
   * - typical, rscale 1.2
     - 0.63
     - 0.42
     - 0.012
     - 0.51
     - 4 / 48
     - 0.73
     - 179
   * - typical, rscale 1.2, wire 2
     - 0.68
     - 0.46
     - 0.012
     - 0.48
     - 4 / 48
     - 0.65
     - 174
   * - slow, rscale 0.8
     - 0.57
     - 0.43
     - 0.012
     - 0.83
     - 49 / 2
     - 0.89
     - 201
   * - slow, rscale 0.8, wire 2
     - 0.54
     - 0.43
     - 0.011
     - 0.71
     - 49 / 2
     - 0.80
     - 146
   * - slow, rscale 1.2
     - 0.82
     - 0.60
     - 0.015
     - 0.63
     - 4 / 48
     - 0.55
     - 194
   * - slow, rscale 1.2, wire 2
     - 0.73
     - 0.55
     - 0.014
     - 0.61
     - 4 / 48
     - 0.47
     - 201
   * - slow_cold, rscale 0.8
     - 0.80
     - 0.55
     - 0.019
     - 1.21
     - 49 / 1
     - 0.70
     - 165
   * - slow_cold, rscale 0.8, wire 2
     - 0.75
     - 0.52
     - 0.020
     - 0.93
     - 49 / 1
     - 0.62
     - 156
   * - slow_cold, rscale 1.2
     - 0.76
     - 0.58
     - 0.023
     - 0.48
     - 5 / 47
     - 0.84
     - 211
   * - slow_cold, rscale 1.2, wire 2
     - 0.97
     - 0.74
     - 0.023
     - 0.54
     - 5 / 47
     - 0.75
     - 179
   * - fast, rscale 0.8
     - -0.42
     - 0.56
     - 0.036
     - 0.58
     - 48 / 2
     - 1.05
     - 224
   * - fast, rscale 0.8, wire 2
     - 0.42
     - 0.59
     - 0.037
     - 0.66
     - 48 / 2
     - 1.04
     - 198
   * - fast, rscale 1.2
     - -0.69
     - 0.69
     - 0.033
     - 0.62
     - 4 / 47
     - 1.43
     - 218
   * - fast, rscale 1.2, wire 2
     - -0.79
     - 0.83
     - 0.029
     - 0.65
     - 4 / 47
     - 1.52
     - 180

Every point meets the span, INL and DNL rows, and no seed raised the calibration failure flag.
The aux common mode sits 20.5 to 21.2 mV below the main pair's at the worst seed in DC, the
aux-to-main gain ratio is 0.982 to 0.994, and the held chains' outputs lie within 60 to 169 uV of
the DC taps.

Retries after the sign-off run
------------------------------

Each point retries some clocked decks. A full measure at code 0 runs again at 12 of the 16
points (at typical with rscale 0.8 the crossed one missed its 0.25 mV spread by 0.02 mV), a
trim-curve or shape read runs again at every point, and 3 to 11 seeds need a second offset deck
(runs ``sign``). Three attempts to remove them were not kept:

- Commit 2092518 started the calibration full measures from the select-0 thresholds, allowed the
  trim-curve reads 4 mV from their guess and put only chains of one length in a deck. At 14
  points the cost fell to 115 to 186 CPU s, with 267 s at fast with rscale 0.8 and doubled wires
  (runs ``sign2``), but at fast with rscale 1.2 the read at trim code 16 recentred onto its own
  threshold, where the imbalance barely regenerates within the linear range, and failed its
  spread four times.
- Commit 5eeb9ef retried every unresolved read within 1 mV of its guess 1 mV below its estimate.
  The draw-free full measure at code 127 then never resolved at fast with rscale 1.2.
- Commit 0151787 stepped pair reads alone. The reads at trim code 16 and code 112 still never
  resolved at fast with rscale 1.2 (run ``sign3``).

The monitor cell changed at commit 4cd4425 (latch NMOS of 20 ``slvt`` fins, 38-fin base load)
while the run at 2092518 reached its fast points, so those points and every later run may have
used it, and the failures above need not come from the bench's changes.

The worst-seed INL and span error move with each seed's calibrated code, whose step is 0.58 LSB
at the end codes, so a change of 0.1 mV in the calibration thresholds can move them by several
tenths. At typical with rscale 0.8 the run at 2092518 gave INL 0.30 LSB against 0.45 LSB here.

Monitor with the faster latch
-----------------------------

On the cells of commit 4cd4425 the bench as committed stops at fast with rscale 1.2 on "N127,
C127 never resolved their thresholds" (run ``final-fast-r12-w1``). The faster latch leaves only
3 imbalance offsets of the 0.5 ps grid inside the linear range (below 0.15 V), and their
estimates spread by 0.38 to 0.64 mV against the 0.25 mV allowed, on every retry. At typical with
rscale 0.8 it runs (run ``final-typ-r08-w1``): span error 0.50 %, INL 0.43 LSB, DNL 0.017 LSB,
code error 0.73, margins 48 / 3, kick 0.56 mV, history split 0.97 mV, 210 CPU s. The other 14
points have not run on this cell.

A wider linear range was tried on the same cells (commit 8a1c9f6 with ``IMBALANCE_LIMIT`` raised,
one run per point, 157 to 255 CPU s each; the run folders were not kept):

- 0.25 V: fast with rscale 1.2 stopped on "F64 never resolved their thresholds".
- 0.20 V: 13 of the 16 points ran and 3 stopped (slow with rscale 1.2 and ``wire_scale`` 1 on
  K48, typical with rscale 0.8 on N0 at both wire loads). Where it ran, every row was met but
  one. INL reached 1.03 LSB at fast with
  rscale 1.2 and ``wire_scale`` 2 (0.83 on the previous monitor cell), and the history split grew
  to 1.2 to 1.6 mV at slow and fast (0.2 to 0.8 mV at slow_cold).

  ==========================  ==========  =========  ==========  ==========  =============
  point (rscale, wire)        span (%)    INL (LSB)  DNL (LSB)   code error  history (mV)
  ==========================  ==========  =========  ==========  ==========  =============
  fast 0.8, 1                 0.65        0.69       0.058       0.81        0.83
  fast 0.8, 2                 0.68        0.74       0.045       0.94        0.83
  fast 1.2, 1                 0.66        0.94       0.022       0.54        1.64
  fast 1.2, 2                 0.78        1.03       0.020       0.66        1.57
  slow 0.8, 1                 0.56        0.42       0.012       0.73        1.48
  slow 0.8, 2                 0.56        0.43       0.011       0.75        1.39
  slow 1.2, 2                 0.55        0.44       0.012       0.51        1.24
  slow_cold 0.8, 1            0.91        0.61       0.016       1.17        0.83
  slow_cold 0.8, 2            0.73        0.47       0.014       0.92        0.75
  slow_cold 1.2, 1            0.82        0.72       0.023       0.71        0.28
  slow_cold 1.2, 2            0.74        0.67       0.023       0.70        0.21
  typical 1.2, 1              0.67        0.50       0.011       0.55        0.98
  typical 1.2, 2              0.61        0.47       0.012       0.53        0.85
  ==========================  ==========  =========  ==========  ==========  =============

Neither limit was kept. Whether the larger INL and history split at fast come from the latch or
from reading further into regeneration was not separated. Sign-off does not run the bench until
the read resolves every point on the lane's monitor cell.

Step ceiling for the faster latch
---------------------------------

- Cause: the step ceiling. At 2 ps the solver takes about one step across the latch's linear
  range, so the reads at successive imbalance offsets interpolate between too few points.
- Fix: a 1 ps ceiling (commit 4312e72). Rerun on the same cells (latch of commit 4cd4425), every
  one of the 16 points resolved, and every row was met. Runs ``python -m riceye.rdac_bench`` at
  each point, four points at a time with two workers each, a load of about 8 on the 8 cores.

  ================  ================  =================  =================  ==================  =========  ===============
  point             span 1x / 2x (%)  INL 1x / 2x (LSB)  DNL 1x / 2x (LSB)  code error 1x / 2x  kick (mV)  CPU 1x / 2x (s)
  ================  ================  =================  =================  ==================  =========  ===============
  typical, r 0.8    0.56 / 0.61       0.38 / 0.43        0.006 / 0.007      0.82 / 0.78         0.42       225 / 229
  typical, r 1.2    0.67 / 0.64       0.46 / 0.48        0.010 / 0.010      0.56 / 0.52         0.48       220 / 208
  slow, r 0.8       0.58 / 0.62       0.45 / 0.50        0.012 / 0.012      0.77 / 0.73         0.54       314 / 313
  slow, r 1.2       0.93 / 0.74       0.76 / 0.68        0.015 / 0.015      0.84 / 0.68         0.27       323 / 323
  slow_cold, r 0.8  0.72 / 0.62       0.49 / 0.46        0.008 / 0.009      0.96 / 0.82         0.26       308 / 294
  slow_cold, r 1.2  1.00 / 0.79       0.70 / 0.62        0.012 / 0.014      0.76 / 0.60         0.34       324 / 321
  fast, r 0.8       0.42 / 0.38       0.27 / 0.25        0.009 / 0.009      0.61 / 0.51         0.60       332 / 353
  fast, r 1.2       0.83 / 0.71       0.56 / 0.50        0.013 / 0.012      0.74 / 0.58         0.66       329 / 330
  ================  ================  =================  =================  ==================  =========  ===============

  The kick column is the larger of the two wire loads. Every calibrated code lay inside codes 3
  to 57, with at least 2 codes to spare at rscale 0.8 and 3 at rscale 1.2, and no seed set the
  calibration failure flag. The history split is 0.45 to
  1.45 mV. A point now costs 208 to 353 CPU s, about twice the 180 s budget.

Point cost at the 1 ps step ceiling
-----------------------------------

At the 1 ps ceiling a point cost 208 to 353 CPU s against a budget of 180 s. The clocked decks'
transients took most of it, and 94 % of their steps sat on the ceiling, although the ceiling is
only needed while the latch regenerates in a read cycle. The monitor's own truncation error holds
every evaluation to about 1.1 ps anyway, and precharge, reset and the input change take the rest
of each 167 ps cycle.

- Cause: one step ceiling for the whole transient.
- Fix: the 1 ps ceiling holds only about each read cycle's evaluation, and 2 ps elsewhere
  (commits 87fdb06 and 2101ba9).

ngspice has no step ceiling per interval, and a breakpoint cuts the next step to a tenth and the
integration order to one. The held chains' deck therefore carries a step pacer: six 10 fF
capacitors on nodes of their own, driven at ``pace_omega`` in six phases and gated by
``read_window``. Their charge never exceeds chgtol, so the trapezoidal truncation error limits the
step to the cube root of 72 trtol reltol chgtol over the charge's third derivative, whatever the
phase. The bench aims it at 0.9 ps, and inside a window every step lands between 0.89 and
0.98 ps (a test deck with no other devices). Outside the windows the pacer carries no charge and
the tran ceiling of 2 ps holds. In the first deck a window spans 5 to 62 ps after a read cycle's
bench clock crossing. That deck measures the monitor clock's lag behind the bench clock (14.9 ps
at fast to 30.1 ps at slow), and every later window spans 4 ps before to 32 ps after the monitor
clock's own crossing, past the last imbalance offset. History and startup cycles are never read
and run at the 2 ps ceiling.

Three smaller changes came with it:

- The reads of the trim curve at codes 16 and 48 are guessed with a step of 1.047 mV a code times
  (21 ps over the lag) to the power 0.72, which lies within 0.04 mV a code of the steps at all 16
  points (0.83 mV at slow to 1.34 mV at fast). With the fixed 1.15 mV the reads missed by 3 to
  5 mV at fast, slow and slow_cold, and were read again at all 12 of those points.
- Every template chain has an operating point deck of its own. The node voltages agree with the
  ten-chain deck within 5 uV.
- Each lane path's devices are listed once per point rather than once per seed and path, which
  took 5.6 s of Python time a point. The alter lines are the same (test).

Each attempt ran at the point named, with its own two workers and up to four ngspice runs of
this bench at once. Every run named in this section has its folder under ``build/rdac-cost``. The
bench at commit 4312e72 took 225, 238 and 251 CPU s at typical with rscale 0.8 in three runs
under different loads, so only runs side by side compare:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - CPU (s)
   * - ``base-typical-r0.8-w1``, ``base-slow-r1.2-w1``
     - The bench at commit 4312e72, side by side, every figure as in the table above
     - 238, 247
   * - ``pace1-typical-r0.8-w1``
     - Three-phase pacer aimed at 0.8 ps, windows 5 to 52 ps after the bench clock crossing. The
       clocked decks took 5499 time points against 8727, and every draw-free threshold moved by
       0.03 mV or less
     - 214
   * - ``cmpA-base``, ``cmpA-pace``
     - The bench at commit 4312e72 and the three-phase pacer side by side, typical, rscale 0.8
     - 251, 185
   * - ``exp3``
     - Trial decks with a 3 ps ceiling outside the windows. The monitor clock lag moved by
       0.2 ps, one read by 0.15 mV, and the fast deck stopped at 0.94 ns with exit code 0. With
       4 ps outside and a second pacer at 1.8 ps about every clock edge, a deck took 3 to 13 %
       less. Neither was kept
     - trial decks only
   * - ``exp6``, ``exp7``
     - Trial decks at fast. Gear integration took more steps than the trapezoidal rule (1091
       against 957) and moved reads by 0.09 mV. ``bypass=1`` gave the same time points and
       waveforms. Neither was kept
     - trial decks only
   * - ``ttest``
     - Templates started from the vcode 64 template's node voltages still fell back on gmin
       stepping (173 to 294 iterations). Not kept
     - trial decks only
   * - ``exp5``
     - Tap decks of nine copies took 1.61 s against 0.42 s as three decks of three. Not kept
     - trial decks only
   * - ``v3-fast-r0.8-w2``, ``v3-slow-r1.2-w1``
     - Six phases aimed at 0.9 ps, later windows on the monitor clock's lag, one template chain a
       deck
     - 197, 196
   * - ``v4-typical-r0.8-w1``, ``v4-slow_cold-r0.8-w1``
     - Device lists once per point, under a heavier load than ``cmpA``
     - 223, 229
   * - ``v5-fast-r0.8-w2``, ``v5-slow-r1.2-w1``
     - Trim step guessed from the lag, with no trim curve read run again
     - 186, 174
   * - ``cmpB-base``, ``cmpB-new``
     - The bench at commit 4312e72 and as committed side by side, fast, rscale 0.8, wire 2
     - 297, 187

Side by side, the three-phase pacer alone took 26 % off a point at typical, where the bench at
commit 4312e72 read nothing again, and the bench as committed took 37 % off at fast.

Transistors, schematic level, 32 seeds, from ``python -m riceye.rdac_bench`` at commit 34cb323
(runs ``final``), two points at a time with two workers each, a load of 5 to 9 on the 8 cores. The
last column is the move of the span error, INL, DNL and code error from the table at commit
4312e72:

  ========================  ========  =========  =========  ==========  =======  ==============================
  point                     span (%)  INL (LSB)  DNL (LSB)  code error  CPU (s)  move from 4312e72
  ========================  ========  =========  =========  ==========  =======  ==============================
  typical, r 0.8, wire 1    0.59      0.39       0.007      0.82        201      +0.03 / +0.01 / +0.000 / +0.00
  typical, r 0.8, wire 2    0.51      0.36       0.006      0.89        189      -0.10 / -0.06 / -0.001 / +0.11
  typical, r 1.2, wire 1    0.68      0.47       0.009      0.56        209      +0.01 / +0.01 / -0.001 / +0.00
  typical, r 1.2, wire 2    0.66      0.49       0.010      0.50        208      +0.01 / +0.01 / +0.000 / -0.02
  slow, r 0.8, wire 1       0.58      0.45       0.012      0.76        207      -0.00 / -0.00 / +0.000 / -0.00
  slow, r 0.8, wire 2       0.62      0.50       0.012      0.73        217      -0.00 / -0.00 / +0.000 / -0.00
  slow, r 1.2, wire 1       0.64      0.57       0.012      0.58        207      -0.29 / -0.19 / -0.003 / -0.26
  slow, r 1.2, wire 2       0.65      0.62       0.015      0.58        200      -0.09 / -0.06 / +0.000 / -0.10
  slow_cold, r 0.8, wire 1  0.70      0.48       0.009      1.02        182      -0.01 / -0.01 / +0.000 / +0.07
  slow_cold, r 0.8, wire 2  0.58      0.43       0.008      0.75        181      -0.04 / -0.03 / -0.001 / -0.07
  slow_cold, r 1.2, wire 1  1.00      0.70       0.012      0.76        209      +0.00 / +0.00 / +0.000 / +0.00
  slow_cold, r 1.2, wire 2  0.80      0.63       0.014      0.60        214      +0.01 / +0.00 / -0.000 / +0.01
  fast, r 0.8, wire 1       0.39      0.26       0.007      0.56        210      -0.03 / -0.01 / -0.002 / -0.05
  fast, r 0.8, wire 2       0.53      0.35       0.008      0.99        206      +0.15 / +0.10 / -0.001 / +0.48
  fast, r 1.2, wire 1       0.87      0.56       0.013      0.77        191      +0.03 / +0.00 / -0.000 / +0.03
  fast, r 1.2, wire 2       0.74      0.49       0.011      0.70        195      +0.03 / -0.01 / -0.001 / +0.12
  ========================  ========  =========  =========  ==========  =======  ==============================

Every point meets the span, INL and DNL rows, and no seed set the calibration failure flag. Every
calibrated code lay inside codes 3 to 57 with at least 2 codes to spare. The kick is 0.17 to
0.66 mV and the history split 0.45 to 1.45 mV. A point costs 181 to 217 CPU s under this load,
still over the 180 s budget at every point.

The figures moved by more than 0.1 %, 0.1 LSB, 0.01 LSB or 0.1 code at 4 points, each time with
one to three seeds' calibrated codes one code away from where they were:

- typical, rscale 0.8, wire 2: the trim curve's reads now sit within 0.2 mV of their thresholds
  instead of 1.5 mV, and read 0.11 mV further out at codes 16 and 48. Seeds 20, 25 and 26 moved
  by a code, and the code error rose by 0.11.
- slow, rscale 1.2, wire 1: the crossed calibration read resolved at once, where at 1 ps it
  missed its 0.25 mV spread and was read again about its estimate. Its threshold after a 0 is
  0.215 mV lower, and seeds 8 and 20 moved from code 8 to 7 (span error 0.29 % lower).
- fast, rscale 0.8, wire 2: the calibration thresholds moved by 0.03 mV, and seed 7 moved from
  code 52 to 51 (code error 0.48 higher, span error 0.15 % higher).
- fast, rscale 1.2, wire 2: seed 14 moved from code 7 to 6 (code error 0.12 higher).

The step itself moves a read as much as the 2 ps outside the windows does. The same fast deck
with the pacer read up to 0.07 mV away from the 1 ps deck whether the ceiling outside the windows
was 1 or 2 ps (run ``exp6``), so a read at the 1 ps ceiling carries about 0.05 mV of step error
of its own. A seed whose calibration sits near a flip moves a code for such a change,
and the worst-seed rows follow it by up to half a code, as noted under Retries after the sign-off
run.

Sign-off
--------

Sign-off runs the bench at its 16 points from commit 1c53bd9 on. In the whole CI runs at commits
4efd7b8 and 1ead7af (transistors, 32 seeds) every point met every row: span error at most
1.00%, INL 0.70 LSB and DNL 0.015 LSB, and every calibrated code inside codes 3 to 57 with at
least 2 codes to spare.

Open
----

- The point cost is 181 to 217 CPU s with the step pacer, measured two points at a time under a
  load of 5 to 9, and 159 to 195 CPU s in the whole CI run at commit 4efd7b8 (7 of the 16 points
  over), against the 180 s budget. Side by side the pacer takes 26 to 37 % off a point.
- Against the table at commit 4312e72, 4 of the 16 points moved by more than 0.1 %, 0.1 LSB,
  0.01 LSB or 0.1 code, each with one to three seeds' calibrated codes a code away.
- Calibration lands 0.50 to 1.02 codes from the best code, over the 0.6 of the architecture at
  10 of the 16 points (slow_cold with rscale 0.8 worst).
- The monitor's kick as this bench measures it, the largest shift of a seed's threshold from its
  DC tap differential at code 0 or 127, is 0.17 to 0.66 mV, against the 0.25 mV of the
  architecture. The kick bench's switching shift is within 0.14 mV, and the two measures have not
  been reconciled.
- The history split is 0.45 to 1.45 mV.
- The held chains' 0.09 % gain error against full chains has not been isolated.
