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
