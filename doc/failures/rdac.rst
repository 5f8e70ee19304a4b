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

The monitor slicer's aux pair kicks ``refp`` and ``refn`` by about 55 mV of common mode at each
clock edge, and shifts the threshold at code 127 by -3.6 mV at the edge (``rdac_kickback.py``,
typical). We tried 100 fF on each output with 8-fin and 16-fin transmission gates. The shift fell
to 0.15 mV, but a full-scale step took 2.5 ns to settle at the slow corner (``rdac_settle.py``).

- Cause: two pass gates near 0.55 V and the string's own tap resistance leave a few kohm, and
  100 fF behind that is too slow for a 1.33 ns word.
- Fix: none yet. The cell keeps its 4-fin gates and no hold capacitor. The datasheet lists the
  options.
