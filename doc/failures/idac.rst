Current DAC
===========

Local reference without a source
--------------------------------

The first draft copied ``nref`` with a 2-fin NMOS and fed that copy straight into a local stacked
diode. Both devices sink current, so nothing sourced it, and the local gate line sat at 0 V in
the first characterisation run (typical).

- Cause: a sink-to-sink connection, with no PMOS mirror to turn the copy around.
- Fix: a PMOS mirror was added for the next attempt, which then failed as below.

Second mirror drifted with the corner
-------------------------------------

With the PMOS mirror in place the chain ran ``nref`` copy, PMOS mirror, local eight-high diode and
branches. The LSB current moved by -9.4 % at the slow_cold corner and +5.0 % at the fast corner
against typical (characterisation run, all four corners). Such a drift uses up the calibration
range kept at each end.

- Cause: the 20 nm copy device's drain sits at the PMOS diode voltage, which follows ``vdd`` and
  the PMOS threshold. It was 94 mV below ``nref`` at slow_cold, and the copy loses about 4 % per
  0.1 V of Vds.
- Fix: the branches take ``nref`` directly on their eight-high stacks. The gain against IREF now
  moves by +3.6 % (slow) and -2.8 % (fast), set by how a stack follows a single device
  (``idac_dc.py``, all corners). That drift is still reported as a limit of the calibration range.

Single reference diode spread more than calibration can absorb
--------------------------------------------------------------

The reference was an 8-fin ``nmos_rvt`` diode in ``bias_gen``, mirrored straight into the
eight-high stacks. One sigma of its threshold (5.3 mV) moved the DAC current by 10 % at typical
and 12 to 13 % at fast (``idac`` at code 37 with the diode's ``delvtrand`` at plus and minus one
sigma). At fast with rscale 0.8 the ideal code was about 55, so a draw of half a sigma already
pinned both calibration searches at code 63.

- Cause: a single 8-fin device sets the current of stacks with 20 times its gate area, and it
  does not track a stack over the corners either (+3.6 % at slow, -2.8 % at fast).
- Fix: the reference is a copy of a branch, an always-on switch over an eight-high stack with
  36 LSB of fins, and every device grew until the current sigma over 32 seeds stayed below 1 %
  at every corner and code (``idac_mismatch.py``, all corners). The attempts, with the sigma at
  fast for code 25 (code 0 in brackets):

  .. list-table::
     :header-rows: 1

     * - Fins per LSB
       - Reference stack device
       - Sigma at fast (%)
       - Ideal code at typical, rscale 1.0
     * - 4
       - 144 fins
       - 1.39 (1.58)
       - 23.72
     * - 10
       - 360 fins
       - 1.04
       - 23.43
     * - 14
       - 504 fins
       - 0.92 (1.05)
       - 23.33
     * - 18
       - 648 fins
       - 0.83 (0.95)
       - 23.25, 24.99 after the unit resistor moved to 8.38 ohm

  The sigma fell only as about the 0.35 power of the fin count, because the current density fell
  with it and the stacks went deeper into weak inversion, where the current's sensitivity to
  threshold is larger. The gain against IREF now moves by less than 0.7 % over the corners, and
  the ideal code stays 2.2 codes or more inside codes 3 to 57 for every seed. The exact fin ratio
  raised the code 25 current from 58.7 to 59.7 uA, so the RDAC's unit went from 8.52 to 8.38 ohm
  to keep rscale 1.0 at code 25.
