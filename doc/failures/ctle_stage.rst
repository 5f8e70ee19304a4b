CTLE stage
==========

Weak input short
----------------

The first short switch was an ``lvt`` transmission gate of 8 fins a side. Under ``cal`` it left
60% of a CTLE1 output offset at CTLE2's input: 20 uA forced into one CTLE1 output gave 5.93 mV
in operation and still 3.59 mV with the switch closed (``ctle_cal.py``, typical).

- Cause: at the 0.6 V input common mode only the PMOS conducts, with about 0.6 V of gate drive, so
  the switch was near 900 ohm against CTLE1's 600 ohm differential load.
- Fix: an ``slvt`` gate of 64 fins a side (``msw=16``). The same case now leaves 0.94 mV (16%),
  and the CTLE output under ``cal`` matches CTLE2's own offset within 0.26 mV rms over eight
  mismatch seeds (``ctle_cal_mismatch.py``, typical).
