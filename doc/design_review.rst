Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
specification, the plan and the limits. A second reading of the plan and the specification added
cases 13 to 16. Each row gives the failing case in short, its severity, the fix that the design
carries, and the run or test that covers it. Where that run or test does not exist yet we say so,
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
     - Monitor-path bench ``make review-monitor`` at typical (transistors, run ``monitor_final``):
       from ``hcode`` 0 to 63 and back the partner moves one bit at a time (even n + 1, odd n + 1
       at 12, even n + 2 at 45, back at 44 and 12), with no jump and at least 157 ps of retiming
       margin. The monitor words lie
       one cycle behind the data words, so the logic's candidates must shift by one even bit; the
       logic is not written yet. Other corners and the logic-bench case are not built yet.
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
     - Not built yet (RDAC and monitor-slicer bench, logic-bench cases).
   * - 4
     - First-past-threshold searches rounded half up bias the calibrated code by up to 1.5 codes
       (+1.64% span at rscale 1.2).
     - moderate
     - The calibrated code is (c1 + c2 - 1) / 2 rounded to the nearest code, and INL is taken
       against (k - 63.5) mV.
     - Not built yet (``rdac_cal`` unit case).
   * - 5
     - Mismatch drawn in netlist order gives a slicer one offset in its bench and another in the
       lane, so the model's trims leave 11.3 mV sigma.
     - serious
     - Each device's ``delvtrand`` comes from the seed and its instance path in ``rx_lane``, and
       the model takes the lane's own offsets from a ``cal_short`` run.
     - Not built yet. The first-cut lane runs without mismatch.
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
       this case is still open and listed. The model sweep at 300 ppm is not built yet.
   * - 8
     - 2^16 words of 8 bits give 524,288 comparisons, and a 16-bit count wraps.
     - moderate
     - The count saturates at 65,535 in ``eye_sweep`` and in the model.
     - Not built yet.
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
       typical). The CDR's Gray output is not written yet.
   * - 15
     - The ``cal_short`` trim moves the monitor to cancel CTLE2's offset, and range calibration
       with ``mon_mux`` on the bench reference then sees that offset, which pushes a search out
       of the current DAC's range.
     - serious
     - ``mon_mux`` has a fourth state tying both monitor inputs to the reference common mode, so
       the monitor is trimmed on its own before range calibration and the ``cal_short`` trim is
       restored afterwards.
     - Built into ``mon_mux``. The sequence is in the logic, which is not written yet.
   * - 16
     - Back-channel slots counted from each chip's own reset overlap, and one parity bit misses an
       even number of corrupted bits.
     - serious
     - The controller drives a start marker on the shared line, each chip restarts its slot count
       on it and stays silent until it has seen one.
     - Not built yet (``bc_serial`` and a two-chip bench with different reset times).
