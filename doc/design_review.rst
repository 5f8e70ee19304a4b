Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
specification, the plan and the limits. A second reading of the plan and the specification added
cases 13 to 16. Cases 17 to 24 come from a review of the first transistor lane, cases 25 to 29
from a review of the plan as changed after it, and cases 30 to 44 from a review of the trained
lane (its netlists, RTL, model and the CI run's lane waveforms). Each row gives the failing case in
short, its severity, the fix that the design carries, and the run or test that covers it. Where that run or test does not exist yet we say so,
and the part stands on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One 1.5 GHz capture of six 6 GHz latch outputs leaves at most 83 ps of margin. As
       ``hcode`` sweeps, the captured monitor bit moves by a cycle and is compared with a bit
       2 UI away, so half the eye reads closed.
     - serious
     - Each stream is demultiplexed 1:4 on its own clock by its own divider, the words are
       retimed onto ``clk1p5`` opposite their boundaries, ``hcode`` steps one code at a time and
       never wraps, and the sweep picks the partner bit (even n, odd n, even n + 1) at the middle
       ``vcode`` of each column.
     - Monitor-path bench ``make review-monitor`` at every corner (transistors, runs
       ``build/digital/monitor_<corner>``): from ``hcode`` 0 to 63 and back the partner moves from
       even n to odd n to even n + 1 and back one bit at a time, with no jump, no code outside the
       three candidates, no data error, and a smallest retiming margin of 158.9, 155.4, 156.2 and
       160.4 ps (typical, slow, slow_cold, fast). Logic testbench case h places the partner change
       mid-eye and the sweep follows it (RTL on the model).
   * - 2
     - With P at tap k and N at tap 127 - k the string holds 64 mV, so a top tied to the common
       mode plus 63.5 mV puts both aux inputs 31.75 mV high and the aux-to-main gain ratio at
       1.1 to 1.3.
     - serious
     - The string centre is held at ``vmid``, a replica of the CTLE output common mode.
     - The RDAC block bench prints the aux common-mode error at every code (transistors, typical).
       The gain-ratio row bench is not built yet.
   * - 3
     - At rscale 0.8 the span needs 1.25 of nominal and 7 mV of monitor offset pushes one search
       past code 63, which clips and biases the average by -2.4%.
     - serious
     - Calibration runs after offset trim with the reference at the CTLE output common mode, the
       unit resistor puts rscale 1.0 near ``icode`` 25, and a search that ends on code 0 or 63
       raises the failure flag.
     - Logic testbench cases c and d (the ``logic`` bench of the sign-off configuration, RTL on
       the model): rscale 0.8 and 1.2 with +7 mV of monitor offset calibrate without the flag
       and within 0.6 code of ideal, rscale 0.6 and 1.7 raise it. The RDAC and monitor-slicer row
       bench is not built yet.
   * - 4
     - First-past-threshold searches rounded half up bias the calibrated code by up to 1.5 codes
       (+1.64% span at rscale 1.2).
     - moderate
     - The calibrated code is (c1 + c2 - 1) / 2 rounded to the nearest code, and INL is taken
       against (k - 63.5) mV.
     - Logic testbench case e: ideal codes 5.03 and 9.51 with zero and half a code of offset of
       either sign, every chosen code within 0.6 code of ideal (RTL on the model). The RDAC bench's
       chosen-against-best print is not built yet.
   * - 5
     - Mismatch drawn in netlist order gives a slicer one offset in its bench and another in the
       lane, so the model's trims leave 11.3 mV sigma.
     - serious
     - Each device's ``delvtrand`` comes from the seed and its instance path in ``rx_lane``, and
       the model takes the lane's own offsets from a ``cal_short`` run.
     - ``riceye.mismatch`` draws each value from the seed and the device's lane instance path, and
       its tests check that a slicer's devices get the same value in a block bench and in the lane.
       The characterisation runs each slicer and CTLE2 under ``cal_short`` with the lane's seed-1
       draw, and the lane bench applies the same draw to the whole lane.
   * - 6
     - With CTLE2's input pair off, the slicers saw the split-tail mismatch and never CTLE2's
       input pair, leaving about 5 mV sigma after trim.
     - serious
     - ``cal_short`` closes a switch across CTLE2's inputs and steers CTLE1's tail into a matched
       dummy, so CTLE2 and the slicers keep their working bias.
     - Built into ``ctle_stage`` (``short`` and ``mute`` pins). The mismatch-seed bench is not
       built yet.
   * - 7
     - A monitor core fed from the bench clocks at ``pi_code + hcode`` sees the INL difference
       of two codes while ``pi_code`` rotates, and the reported width shrinks by 0.24 UI.
     - serious
     - The monitor core interpolates between the I and Q core outputs, so its offset depends on
       ``hcode`` alone, and interpolator INL is held to one step.
     - Interpolator block bench ``benches/clocks/pi_monitor.py`` (M against I for ``pi_code`` 0
       and 21, transistors, typical): M minus I still moves with ``pi_code`` by up to 1.6 steps, so
       this case is still open and listed. The model sweep at 300 ppm with the measured tables
       runs in the ``model`` bench at every corner (report_width).
   * - 8
     - 2^16 words of 8 bits give 524,288 comparisons, and a 16-bit count wraps.
     - moderate
     - The count saturates at 65,535 in ``eye_sweep`` and in the model.
     - Logic testbench case h: a point counted past 2^19 comparisons reads 65,535 (RTL). The
       model's sweep saturates the same way (model tests).
   * - 9
     - A binary 31 to 32 change into a static decoder briefly shows 63 or 0, the clock crosses
       twice and a divider slips.
     - serious
     - Each core registers its code on its own output clock away from the crossings and switches
       one weight cell a step. See also case 14.
     - Interpolator review bench ``make review-interpolator`` at typical (transistors, run
       ``quadrant_final``): no added or lost clock edge and no divider slip. Other corners are not
       run yet.
   * - 10
     - A StrongARM decides 5 to 12 ps after its clock pin, so codes centred on the pin sample
       late.
     - moderate
     - The slicer bench finds the decision instant by moving a 10 mV step across the clock edge,
       and the lane's codes use it.
     - ``benches/slicers/decision.py``, run by the lane bench at its own corner (transistors).
   * - 11
     - 128 codes settled in transient cost about 14 CPU minutes an RDAC point.
     - moderate
     - Tap differentials come from DC operating points, and the monitor is clocked only for
       calibration and about nine codes.
     - RDAC block bench (DC taps). The CPU figure of the row bench is not measured yet.
   * - 12
     - Slow FinFET logic at 0.665 V can be slower cold than hot.
     - moderate
     - A fourth corner, slow process at 0.665 V and -20 C, is in the limits.
     - Every lane run of the sign-off configuration runs at ``slow_cold``.
   * - 13
     - A common ``rst_n`` released between the I and Ib edges starts the Ib and Qb dividers a
       cycle before I and Q, so even bit n + 1 pairs with odd bit n.
     - serious
     - The I divider synchronises the release, and each divider hands its release on to the
       next in the chain I, Q, Ib, Qb, M, three cycles after its own start. Q, Ib and Qb start 4,
       8 and 12 cycles after I in the same phase of the count, so their word boundaries fall in
       one I cycle, and M starts 17 cycles after I, one cycle later in phase.
     - ``benches/digital/reset_sweep.py`` sweeps the release over one 167 ps cycle (transistors,
       typical, slow, slow_cold and fast). The lane bench does not sweep the release yet.
   * - 14
     - A binary ``pi_code`` sampled at 6 GHz while several bits change can capture 63 or 0
       instead of 31 or 32, and registering after the fact does not help.
     - serious
     - The code reaches each core Gray-coded, is registered on the core's own clock and is
       decoded after the register, so a late sample gives the old or the new code only.
     - Interpolator review bench with the Gray bits launched at swept times (transistors,
       typical). ``rx_logic`` drives ``pi_gray``, ``pq_gray`` and ``h_gray`` from registers.
   * - 15
     - The ``cal_short`` trim moves the monitor to cancel CTLE2's offset, and range calibration
       with ``mon_mux`` on the bench reference then sees that offset, which pushes a search out
       of the current DAC's range.
     - serious
     - ``mon_mux`` has a fourth state tying both monitor inputs to the reference common mode, so
       the monitor is trimmed on its own before range calibration and the ``cal_short`` trim is
       restored afterwards.
     - Built into ``mon_mux``, and the sequencer trims the monitor with select 3 after the
       ``cal_short`` trims, which it keeps (logic testbench case b).
   * - 16
     - Back-channel slots counted from each chip's own reset overlap, and one parity bit misses an
       even number of corrupted bits.
     - serious
     - The controller drives a start marker on the shared line, each chip restarts its slot count
       on it and stays silent until it has seen one.
     - Logic testbench case k: two ``rx_logic`` instances on one line with different reset
       times, counts of 0 and 65,535 and a line held low, every frame decoded with a good CRC in
       its own slot and none accepted from the stuck line (see also case 26).

   * - 17
     - The 8-fin IREF diode mirrored straight into the current DAC's 8-high stacks moves the DAC
       current by 10 to 13% per sigma, so at fast with rscale 0.8 half a sigma pins both
       calibration searches at code 63.
     - serious
     - The reference is a copy of a DAC branch (a 36-fin switch over an 8-high stack, 36 LSB of
       fins) and every device grew to 18 fins per LSB.
     - ``benches/rdac/idac_mismatch.py`` over 32 seeds with mismatch on all 72 reference and DAC
       devices (transistors, every corner): current sigma at most 0.95% (fast, code 0). The ideal
       calibrated code spans 48.7 to 54.2 at rscale 0.8 and 5.2 to 9.3 at rscale 1.2 over the
       seeds and corners, at least 2.2 codes inside codes 3 to 57. The ``rdac`` bench (transistors,
       32 seeds, the logic's ``rdac_cal`` in Icarus) at all 16 points in the whole CI run at
       commit 1ead7af kept every calibrated code inside the window, with at least 2 codes to spare
       at rscale 0.8 and 3 at rscale 1.2, and no calibration failure.
   * - 18
     - The bench reference sits at 0.55 V while the CTLE output common mode is 0.56 to 0.65 V, so
       calibration sets the span 4.5% wide at typical.
     - serious
     - ``vmid`` is brought to a test pin and the lane bench centres VREF on it. The replica that
       made ``vmid`` drifted from the CTLE output common mode by 6 to 7.6 mV sigma with mismatch,
       so ``vmid`` is now sensed on the CTLE2 outputs through two 50 kohm resistors into 1 pF.
     - ``benches/rdac/rdac_vmid.py`` (transistors, every corner, 32 seeds on CTLE1, CTLE2 and the
       RDAC): ``vmid`` within 2 uV of the CTLE output common mode. The RDAC's centre-hold
       amplifier still offsets the aux inputs by 6.8 mV sigma, which is open and listed. The RDAC
       bench calibrates on VREF centred on each seed's ``vmid`` and measures the threshold with
       the main pair at the CTLE output common mode of the corner (0.610 V at typical, 0.595 V at
       slow_cold). At its 16 points in the whole CI run at commit 1ead7af calibration landed 0.50 to
       1.02 codes from the best code, over the 0.6 of case 28 at 10 points, and span error, INL
       and DNL stayed within 1.00%, 0.70 LSB and 0.015 LSB. Open and listed.
   * - 19
     - The dividers stop clk1p5 while held, so a sequencer that resets them stops its own clock,
       and a synchronously reset ``hcode`` is undefined when the monitor divider leaves reset.
     - serious
     - ``rx_logic`` has no divider reset. Every code register, the mux select, ``cal_short`` and
       the back-channel driver reset asynchronously from ``rst_n``, and a lock step that times
       out ends the sequence without touching the dividers.
     - Reset test in Icarus with clk1p5 held still during reset (the ``logic`` bench,
       ``logic.unknown_outputs``): 0 unknown bits of 90 outputs in reset and after release.
       Logic testbench case i (a step that times out). The lane bench releases ``rst_n`` with
       ``hcode`` at 0 before the dividers run.
   * - 20
     - The lane bench reads only the data words at mid-code trims without mismatch and measures
       the eye at an instant chosen from the pulse response, so a dead edge or monitor slicer or
       a reversed trim passes.
     - serious
     - The lane runs on the codes that ``rx_logic`` finds on the model for the lane's own seed-1
       draw, compares data and edge streams with the bits sent, checks the monitor stream
       against the even data bits, and measures the eye at the CDR's decision instants.
     - The lane bench prints errors of the data, edge and monitor streams, the codes used and the
       eye at the decision instants. Run ``final`` at typical (transistors, seed 1, trained codes):
       0 data errors in 128 bits, 0 edge errors in 64, 1 monitor error in 64 and an eye of
       81.0 mVppd. Every corner runs in CI through ``signoff run``. The planted slip
       ``circuit_slicer_trim_polarity`` (trim units on the opposite integrating nodes) runs on the
       ``slicer`` bench at every corner in CI.
   * - 21
     - A lane point costs about 17 CPU minutes and its 30-minute wall-clock time-out failed under
       a loaded CI.
     - serious
     - No bench limits a run by wall-clock time below its sign-off minutes. The lane runs one
       transient with no probe run, on codes from the model and the logic.
     - The lane bench sets no time-out of its own, and the sign-off configuration gives the lane
       point 100 minutes. The CPU time of every bench point of the whole CI run is recorded in the
       lane's failure notes.
   * - 22
     - Interpolator INL reaches 1.8 steps and swing falls below 0.25 V at the slow and fast
       corners, and M minus I moves with ``pi_code`` by up to 1.6 steps.
     - serious
     - ``pi_core`` is a mixing stage with two MOS-capacitor poles, whose gate capacitance moves
       against the resistor spread, and an nfin=160 limiting buffer. Its weights minimise the
       worst error over the four corners.
     - ``benches/clocks/pi_phase.py`` and ``pi_monitor.py`` in the lane's clock path
       (transistors, every corner): INL at ``clki`` 0.43, 0.85, 0.46 and 0.98 steps and least
       swing 0.388, 0.330, 0.334 and 0.399 V (typical, slow, slow_cold, fast). M minus I spreads
       by 0.67, 0.71, 0.82 and 0.39 step peak to peak over ``pi_code``, within 0.41 step of its
       mean, so half a step peak to peak is missed and listed. The model's sweep at +300 ppm uses
       these tables.  ``pi_phase.py --first-quadrant`` at the four crossed corners of the crossed-corner note
       (transistors, codes 0 to 16 only): endpoint INL within 0.53 step and least swing 0.316 V.
   * - 23
     - Held-high demultiplexer outputs drop to ground for 9 to 14 ps after each clk1p5 edge.
     - serious
     - The output flop is a master-slave pair of clocked inverters with a static output inverter,
       and reset clears the master, so no pull-up is shared.
     - ``benches/digital/streams.py`` at hcode 63 (transistors, every corner): largest excursion of
       a held output 1.7, 1.2, 1.3 and 2.4 mV (at most 0.33% of the supply), and the word ports
       change 11.6 to 53.4 ps after clk1p5. The flow's hold check is not built yet.
   * - 24
     - The monitor's aux pair kicks ``refp`` and ``refn`` by 1.3 to 1.8 mV at the decision
       instant.
     - serious
     - Both input pairs of ``strongarm_mon`` carry dummy channels that hand the channel charge
       back: 16 clocked fins and 9 fins switched by inverters of ``dp`` and ``dn`` on every gate,
       with 0.35 fF from each gate to the opposite integrating node. Decoupling on the RDAC
       outputs that met 0.25 mV did not settle within a word.
     - ``benches/rdac/rdac_kickback.py --switching`` on the cell of commit 4cd4425 (transistors,
       ``vcode`` 127, wire_scale 1): the monitor's switching point on the RDAC moves by -0.08,
       +0.07, -0.14 and +0.04 mV against stiff sources (typical, slow, slow_cold, fast), from
       -3.8 mV at typical before the dummies. The RDAC bench's own measure, the largest shift of a
       seed's clocked threshold from its DC tap differential at code 0 or 127, was 0.17 to
       0.66 mV at its 16 points in the whole CI run at commit 1ead7af. The two measures are not
       yet reconciled.
       Open and listed.
   * - 25
     - A monitor word one 6 GHz cycle behind the data words leaves the clk1p5 capture 5 to 10 ps of
       slack at ``hcode`` 63.
     - serious
     - The monitor divider is released by ``rst_qb | b`` of the Qb divider, one cycle earlier, so
       its words line up with the data words and the partner candidates are even n, odd n and
       even n + 1.
     - Monitor-path bench at every corner (see case 1): the monitor's setup side keeps more than
       300 ps. The smallest margin is now the data words' hold side, 155 to 160 ps, which a
       capture point about 75 ps earlier would centre.
   * - 26
     - A count of 0 holds the back-channel line low as long as the marker, so another chip
       restarts its slot count mid-frame.
     - serious
     - A frame releases the line for one bit after every eight, the marker is at least 12 bit
       times low, and the CRC-8 starts from all ones.
     - Logic testbench case k (RTL): counts of 0 and 65,535 from two chips with different reset
       times, and a line held low, with no collision and no bad frame accepted.
   * - 27
     - With clk1p5 stopped in reset, the back-channel driver and the status outputs stay unknown.
     - serious
     - ``bc_pull`` resets asynchronously with the code registers.
     - Reset test in Icarus (case 19): 0 unknown output bits.
   * - 28
     - At rscale 1.2 with no offset both searches return 6 for an ideal code of 5.03, and the
       rounding leaves a whole code of error.
     - serious
     - Each flip is interpolated from the decision counts at the two codes around it, in
       sixteenths of a code, before the two flips are averaged.
     - Logic testbench case e (RTL on the model): ideal codes 5.03 and 9.51 with zero and half a
       code of offset of either sign, every chosen code within 0.6 code. The RDAC bench prints the
       chosen code's distance from the best one on transistors: 0.51 to 0.96 codes over its 16
       points (case 18), so the 0.6 code is missed at 11 points and listed.
   * - 29
     - The lane's 180 bits at 5.5 CPU s a bit and the other benches come to about 270 CPU
       minutes, about 70 minutes of wall time on a loaded machine.
     - serious
     - Faults run only on short benches, the lane sends about 170 bits in one transient, and the
       CPU time of every bench point is recorded from the whole CI run.
     - Run ``final`` at typical costs 16.9 CPU minutes a point (392 s of characterisation, 11 s of
       training, 609 s of lane transient), against 12. In the whole CI run at commit f478805, at the 1.5 ps
       step ceiling that the fast points need, a lane point cost 16.1 to 19.1 CPU minutes and the
       run took 34 minutes on 8 cores, so the budget is missed and listed. The CPU time of
       every bench point is recorded in the lane's failure notes. The flow's own fault reruns the
       flow, which is not a short bench: in the whole CI run at commit 1a156e2 it set the faults
       stage at 2,326 s, and the run took 128.5 minutes.
   * - 30
     - ``eye_sweep``, ``offset_trim`` and ``rdac_cal`` drop one word after a code change, while
       a code reaches the slicers' decisions about three clk1p5 cycles later, so half of the
       first counted word was decided with the old code. A ``vcode`` step of 64 adds about 2
       disagreements to a point.
     - serious
     - Every search and the sweep discard two words after a code change (``DISCARD_WORDS``), and
       the logic bench's model applies codes three clk1p5 cycles after they are written.
     - Logic testbench case l (RTL on the model, ``python -m riceye.logic_bench``): with words
       fixed by the codes that sliced them, every trim, both flips, ``icode`` and two sweep
       counts come out exactly. The RTL of commit 56c889b, and a copy with one discarded word
       (``tests/cases/logic_one_discarded_word.patch``, applied by
       ``tests/test_logic_one_discarded_word.py``), put every trim a code high, each flip a
       sixteenth high and the counts at 120 and 8 instead of 128 and 0.
   * - 31
     - The sequencer restarts its time-out only at a sweep point's start, so with
       ``SWEEP_WORDS`` at or above the time-out (20 with the reset value) every point times out
       and no frame is sent.
     - moderate
     - The time-out is held at zero while a point counts, so only the waits between points are
       timed.
     - Logic testbench case m (RTL): ``SWEEP_WORDS`` 20 at the reset time-out sends the point
       (0, 0, 32,768) in one good frame with no time-out, and a sweep with the line held low
       still times out in step 7, 2^12 words after its last count.
   * - 32
     - One missed or doubled divider pulse moves a stream's words by 166.7 ps, past the
       retiming's hold margin, and only a power cycle restores the phase.
     - moderate
     - While the lane is locked, ``cdr_filter`` counts edge samples that differ from their two
       equal data neighbours and sets the slip flag (STATUS bit 12, held until ``rst_n``) at 32
       in a 64-word block, so the system can retrain through ``rst_n``. It does not see a
       monitor-stream slip, which the sweep's partner choice absorbs.
     - Logic testbench case n (RTL on the model): the flag rises 20 words after the ``ee`` words
       slip by one bit and 19 after the ``de`` words do, within the stated 131, and stays down
       over a trained run with 4,096 more clean words. Case f keeps it down at +-300 ppm.
       ``tests/test_logic_slip_model.py`` checks the threshold on the model.
   * - 33
     - The model's CDR loop counts 4 words of latency from a word's first capture and leaves out
       the demultiplexer, while the RTL's latency from a slicer decision is about 5.4 words, so
       the model's jitter tolerance reads about 6% high.
     - moderate
     - The model takes its latency from an RTL trace through the demultiplexer.
     - Not built yet, and listed.
   * - 34
     - Random jitter enters the model through the mean slope over all patterns, while the
       patterns that fail at the eye's edges are the steeper transitions, so the 1e-12 width
       reads 0.817 UI against 0.777 UI from an independent computation.
     - moderate
     - The error ratio is averaged over the Gaussian spread of the sampling instant.
     - Not built yet, and listed.
   * - 35
     - The model assumes 1 mV rms of noise in all, while a ``.noise`` run at typical gives 1.18
       mV rms at the CTLE output alone, 87% of it above 12 GHz.
     - moderate
     - The model's noise is the measured CTLE output noise at the corner added to a stated
       slicer noise, and CTLE1 is band-limited just above Nyquist where that costs no eye.
     - Not built yet, and listed.
   * - 36
     - At a tie the model floors each calibration flip where the RTL rounds halves up, so it can
       calibrate one code from ``rdac_cal``.
     - minor
     - The model finds each flip exactly as the RTL does.
     - Not built yet, and listed.
   * - 37
     - The CTLE's zero follows the passives, so at ss, 0.665 V, 105 C with rscale 0.8 and cscale
       0.9 the peaking at 6 GHz falls from 10.7 to 6.8 dB and the lane's eye at the decision
       instant to 27.9 mVppd.
     - serious
     - A switched degeneration-capacitor bank under a peaking code of at least 2 bits, set after
       lock from the monitor's inner eye height, with a register override. The slow corners with
       low passives are rows of their own (``prbs_low_rc``, ``eye_height_low_rc``).
     - Not built yet, and listed.
   * - 38
     - The Q clock receiver's tail has 78 fins against I's 84, so Q swings 4.9 to 6.1% less and
       M against I spreads by 0.67 to 0.82 step.
     - serious
     - Q's tail as I's, and at least 0.25 Vpp on both outputs at slow_cold.
     - Not built yet, and listed.
   * - 39
     - The lane bench drives VREF from ``vmid`` through an ideal unity amplifier, and the clock
       and ``cml2cmos`` benches stand in for the real ``nbias`` line and the real slicer loads.
     - moderate
     - VREF is a DC source set from an operating point of ``vmid`` with its 2 mV tolerance at
       the worse sign, and the block benches take their bias and loads from the next stage.
     - Not built yet, and listed.
   * - 40
     - The data slicers decide 6 to 11 ps early in the eye at every corner, because the
       characterisation loads the clocks with small capacitors instead of the lane's slicers,
       dividers, demultiplexers and monitor core. Up to 14 mV of eye is lost at the slow
       corners.
     - serious
     - The characterisation drives the clock path with the lane's own loads.
     - Not built yet, and listed.
   * - 41
     - The monitor's decision kicks its threshold by 0.39 mV at typical against the 0.15 mV
       budget, through the clock-side dummies on ``refp`` and ``refn``.
     - serious
     - ``refp`` and ``refn`` held by a low impedance at the decision, and the kick measured in
       the lane.
     - Not built yet, and listed.
   * - 42
     - The monitor clock rises in 15.5 to 20.3 ps against 7.9 to 9.9 ps for the I clock and
       lands 1.3 to 2.1 interpolator steps later than characterised, since its buffer was sized
       for a smaller load.
     - moderate
     - The monitor's CML-to-CMOS output stage sized for its load, and the monitor clock
       characterised with the real monitor slicer, divider and demultiplexer.
     - Not built yet, and listed.
   * - 43
     - CTLE1's offset is neither trimmed nor reported, and the CTLE output sits -3.2 to -3.7 mV
       off centre in the lane.
     - serious
     - The eye is centred after lock with the monitor, whose inner-eye search moves the data and
       edge slicers' trims.
     - Not built yet, and listed.
   * - 44
     - The RDAC centre still drifts by -0.08 to -0.13 mV/ns while the lane compares words,
       following the 25 ns time constant of the ``vmid`` sense network after the mismatch draw
       goes in.
     - minor
     - The lane bench starts ``vmid`` at its settled value for the draw and prints the aux-to-main
       common-mode error at the end of the run.
     - Not built yet, and listed.
