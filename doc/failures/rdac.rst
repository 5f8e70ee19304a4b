RDAC
====

String centre 4.4 mV below vmid
-------------------------------

The first centre-hold loop had a 48-fin ``pmos_lvt`` pass device. At typical with ``icode`` 25 the
string centre sat 4.4 mV below ``vmid`` (first operating point of the RDAC bench), against 1 mV
allowed.

- Cause: the pass device ran at five times the current density of the amplifier's PMOS load, so
  its gate had to sit 67 mV below the load's diode voltage. The amplifier's gain of about 15
  turned that into 4.4 mV at its input.
- Fix: 240 fins, the load's density. The error is now at most 0.35 mV at the calibrated code at
  every corner. The tail resistor scales with rscale like the calibrated string current, so the
  pass device keeps that density after calibration.

Slow selector with doubled route load
-------------------------------------

With 2-fin ``rvt`` transmission gates a full-scale step settled to 0.5 LSB in 0.95 ns at the slow
corner. With 2-fin ``lvt`` gates it was 0.77 ns, and 1.2 ns once the route load was doubled
(``rdac_settle.py`` at slow, ``wire_scale`` 2), which left 10 % of a 1.33 ns word.

- Cause: two gates in series, near 0.55 V where the NMOS half barely conducts, into about 12 fF.
- Fix: 4-fin ``lvt`` gates on both levels. The doubled-route case now settles in 0.73 ns.

Code sweep too slow in DC
-------------------------

A ``.dc`` sweep of the code through bit sources took about 5 s a point, because every code
change made the operating point fall back to gmin stepping (about 600 iterations). One point
ran 20 s, and an operating point at the fast corner did not converge in 10 minutes.

- Cause: the decoder outputs jump by a full supply between codes, and the kit's devices leave
  the off stack and decoder nodes nearly floating.
- Fix: the bench reads all 128 taps from one operating point per current code, because the taps
  do not depend on ``vcode``. The selectors are checked at codes 0 and 127, where their error is
  largest, and the deck sets ``rshunt`` to 10 Gohm. A corner with three rscale values now takes
  about one CPU minute.

Hold capacitors too slow for a word
-----------------------------------

With the two-level transmission-gate selectors, the monitor slicer's aux pair kicked ``refp`` and
``refn`` by about 55 mV of common mode at each clock edge, and shifted the threshold at code 127
by -3.6 mV at the edge (``rdac_kickback.py``, typical). We tried 100 fF on each output with 8-fin
and 16-fin transmission gates. The shift fell to 0.15 mV, but a full-scale step took 2.5 ns to
settle at the slow corner (``rdac_settle.py``).

- Cause: two pass gates near 0.55 V and the string's own tap resistance leave a few kohm, and
  100 fF behind that is too slow for a 1.33 ns word.
- Fix: none at that time. The cell kept its 4-fin gates and no hold capacitor.

Kickback grew with the PMOS-only selectors
------------------------------------------

The cell was cut from 833 to 313 transistors with PMOS-only switches, one selector per string
half and an output crossbar. Without any added capacitance the threshold shift at code 127 grew
from -3.6 mV to -4.8 mV at the clock edge's midpoint (``rdac_kickback.py``, typical).

- Cause: the old selectors hung 32 transmission gates on each output, and their junctions held
  the outputs against the kick. The crossbar leaves two devices there.
- Fix: 6 fF on each output and 16-fin group and crossbar devices. The shift is now -1.95 mV at the
  midpoint. 15 fF cut it to 0.06 mV but a full-scale step took 1.39 ns at the slow corner with
  ``wire_scale`` 2, and 30 fF took 2.06 ns (``rdac_settle.py``).

Crossbar leakage at the slow corner
-----------------------------------

With ``pmos_slvt`` group and crossbar devices the selector error at the slow corner was 152 uV with
``vmid`` at 0.53 V and 372 uV at 0.563 V (``rdac_dc.py --quick``), against 68 uV before.

- Cause: an off crossbar device has the full 64 mV half span across it and only 0.1 V of gate
  margin at 105 C, and its leakage flows through the on path.
- Fix: ``pmos_lvt`` for the group and crossbar devices, ``pmos_slvt`` kept in the first level. The
  error is 71 uV at 0.563 V.

Current DAC table diverged in the calibration bench
---------------------------------------------------

The current DAC's code sweep inside ``rdac_dc.py`` failed its operating point at the slow corner
with the output held at 0.4896 V, and at the fast corner it diverged from code 15 on with the
output at 0.4924 V. The same deck ran at nearby voltages.

- Cause: not found. The same shunt had cured failing operating points in the RDAC benches.
- Fix: the current DAC bench sets ``rshunt`` to 10 Gohm like the RDAC benches, which moves the DNL
  from 0.0001 to 0.0015 LSB, and the calibration bench retries a failed table 2 mV away.

Open: monitor-slicer kickback on the thresholds
-----------------------------------------------

The aux pair of ``strongarm_mon`` kicks both outputs at every clock edge. With the 313-transistor
cell and its 6 fF output capacitors the common-mode ripple is -29 to 27 mV and the threshold at
code 127 is 1.95 mV low at the clock edge's midpoint and 4.6 to 5.4 mV low 10 ps later
(``rdac_kickback.py``, typical, ``icode`` 25). Before the cut it was 55 mV of common mode and
-3.6 mV. The shift scales with the threshold, so it reads as a gain loss of about 3 %. Options:

- A lower-impedance output, such as a source follower or a unity-gain buffer per output, at the
  cost of its offset and supply current.
- Less kick from the aux pair, with smaller aux devices or a neutralizing pair cross-coupled to
  the aux drains, in the monitor slicer.
- Larger hold capacitors with a longer wait after full-scale code steps during calibration. One
  code step of the sweep settles far faster than a full-scale step.
- Calibrating through the monitor slicer itself, which absorbs the gain loss but uses current DAC
  range.

Corners other than typical have not been run.
