CML-to-CMOS clock buffer
========================

Replica bias left too much mismatch
-----------------------------------

The first cell biased both AC-coupled gates from a diode-connected replica of the first-stage
inverter. Nominal duty-cycle errors were within 0.6 ps at every corner, but we found that with mismatch the
replica and each first-stage inverter trip at different points. With 60 ps input edges and 16-fin
devices, 20 seeds at typical gave 1.0 ps sigma on the rising-edge spacing and 1.4 ps sigma on the
``clkb`` high time (``bench.py --mismatch-seeds 20``, interpolator-like source, typical).

- Cause: the threshold offset between two separate inverters is divided by the gate slew, which is
  only about 4 mV/ps for a sine-like interpolator output.
- Fix: each first-stage inverter is biased by a resistor from its own output, so its own trip
  point sets the threshold. The mean of a clipped output lies at ``vdd/2``, so the P to N ratio was
  raised to 18:16 to put the trip point there. The same case now gives 0.36 ps sigma on the
  spacing and 0.42 ps on the ``clk`` high time. The nominal spread over the corners grew from 0.5
  to 0.9 ps.

Skew pairing at the end of the run
----------------------------------

A mismatch run stopped with "clk and clkb are not complementary" (seed 3, 60 ps edges, typical).
The last ``clk`` fall lay within a picosecond of the stop time, so its ``clkb`` partner was
missing and the nearest ``clkb`` rise was a whole period back.

- Cause: the skew search paired every edge in the window, including one whose partner falls after
  the run.
- Fix: edges in the last quarter period are left out of the skew, and a unit test holds the case.
