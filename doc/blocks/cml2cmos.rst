CML-to-CMOS clock buffer
========================

Design
------

The cell turns the CML clock of an interpolator core into a rail-to-rail pair. ``clk`` follows
``inp - inn`` and ``clkb`` is its complement. Each input is AC-coupled by 12 fF onto the gate of an
inverter (``nmos_lvt`` 16 fins, ``pmos_lvt`` 18 fins) that is biased by 30 kohm from its own output.
The gate therefore sits at that inverter's own trip point, mismatch included, and the P to N ratio
places the trip point near ``vdd/2``, where the clipped output's mean lies at 50 % duty. The input
common mode does not matter, and the bias settles within 1.5 ns of the clock starting.

Three inverter stages follow on each side and bring the edge up to the output stage (12 N and 15 P
fins), which drives 9 fF. Weak cross-coupled inverters between the two sides, after the second stage
and at the outputs, pull ``clk`` and ``clkb`` into antiphase, so a rise-fall imbalance of one side is
shared by both and the crossings line up. The rising edges of ``clk`` and ``clkb`` pass through the
same devices of their own sides, so their spacing, which sets the even and odd sampling phases, is
exactly half a period without mismatch.

Every device is ``lvt``. Apart from switching, the cell draws the crowbar current of the two
first-stage inverters, whose gates swing only about 0.14 V either side of the trip point.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - CML clock from ``pi_core``, any common mode, run from 0.15 to 0.35 V peak to peak on each side
   * - ``clk``
     - out
     - CMOS clock in phase with ``inp - inn``
   * - ``clkb``
     - out
     - complement of ``clk``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

From ``bench.py`` (transistors). The source is an ideal differential trapezoid at 6 GHz, 0.30 V
peak to peak on each side around 0.55 V with 20 ps edges, through 700 ohm (times ``rscale``) on
each side. Each output carries 4 fF for the StrongARM clock pin, 1.5 fF each for ``clk_div`` and
``demux14`` and 2 fF of wire (times ``cscale``). Figures are means over the last ten periods of a
5 ns run. The duty-cycle error is the high time less half a period. The rising-edge spacing error
is the time from a ``clk`` rise to the next ``clkb`` rise less half a period. The skew is a ``clk``
edge less the nearest opposite ``clkb`` edge, all at ``vdd/2``. Delays run from the zero crossing of
``inp - inn`` at the pins to ``clk`` at ``vdd/2``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Duty-cycle error of ``clk`` (ps)
     - 0.02
     - -0.58
     - -0.03
     - 0.30
   * - Duty-cycle error of ``clkb`` (ps)
     - 0.02
     - -0.58
     - -0.03
     - 0.30
   * - Rising-edge spacing error (ps)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Skew, ``clk`` rise to ``clkb`` fall (ps)
     - -0.02
     - 0.58
     - 0.03
     - -0.30
   * - Delay, rising / falling (ps)
     - 20.2 / 20.2
     - 29.6 / 29.0
     - 26.3 / 26.3
     - 13.5 / 13.8
   * - ``clk`` rise / fall time, 20-80 % (ps)
     - 10.4 / 10.3
     - 15.3 / 14.6
     - 12.9 / 12.8
     - 7.4 / 7.5
   * - Supply current (uA)
     - 182
     - 166
     - 139
     - 224
   * - Power (uW)
     - 127
     - 111
     - 92
     - 165
   * - Input capacitance per side, 6 GHz, in operation (fF)
     - 2.7
     - 2.3
     - 2.2
     - 3.2
   * - Input capacitance per side, 6 GHz, small signal at rest (fF)
     - 8.0
     - 6.4
     - 8.0
     - 8.5
   * - First-stage gate bias (mV)
     - 346
     - 331
     - 329
     - 361

The in-operation input capacitance is taken from the 6 GHz component of the current through the
source resistor, so it is what the interpolator sees. The small-signal figure holds while the first
stage sits at its trip point, where Miller gain is highest, and bounds the load before the clock
starts. Three instances draw 0.38 mW at typical.

The figures hold over the input range. At every corner we ran the weakest source (0.25 V, 0.52 V
common mode, 1 kohm, 40 ps edges), the strongest (0.35 V, 0.58 V, 500 ohm, 20 ps) and a source
like the interpolator output (500 ohm with 18 fF on each pin and 60 ps edges). The duty-cycle
error stayed between -0.74 ps (slow, interpolator-like source) and 0.37 ps (fast), and the
rising-edge spacing error within 0.01 ps. Doubling the slicer load to 8 fF at typical and slow
moved the duty-cycle error by less than 0.15 ps and slowed the edges to 14 and 21 ps. At 0.15 V
and 0.20 V of swing from 1 kohm with 40 ps edges the cell still switched cleanly at the slow and
slow_cold corners, with duty-cycle errors of -0.91 and -0.12 ps at 0.15 V.

Mismatch
--------

With a threshold shift on every device (sigma 15 mV / sqrt(fins), seeds 1 to 20, injected by the
bench into a copy of the netlist) and the interpolator-like source:

.. list-table::
   :header-rows: 1

   * - Case
     - ``clk`` duty error, mean / sigma / worst (ps)
     - Rising-edge spacing error, mean / sigma / worst (ps)
   * - typical, 20 ps source edges
     - -0.11 / 0.29 / -0.59
     - -0.12 / 0.25 / -0.53
   * - typical, 60 ps source edges
     - -0.17 / 0.42 / -0.86
     - -0.17 / 0.36 / -0.70
   * - slow, 60 ps source edges
     - -0.99 / 0.52 / -1.88
     - -0.22 / 0.43 / -0.91

The rising-edge spacing stays within the 2 ps timing budget (Receiver lane architecture, Budgets)
at three sigma in every case. The high time of ``clk`` at the slow corner with slow input edges
reaches -2.6 ps at three sigma, so there the budget is met for the sampling phases but not for the
high time itself.

Rerun
-----

From the project root::

   .venv/bin/python benches/cml2cmos/bench.py --corner typical --corner slow --corner slow_cold --corner fast --plot
   .venv/bin/python benches/cml2cmos/bench.py --corner typical --source-ohms 500 --source-farads 18e-15 --edge 60e-12 --mismatch-seeds 20 --tag _pi60
   .venv/bin/python -m pytest -q tests/test_cml2cmos_clocks.py

Each transient takes about 10 s. Results go to ``build/cml2cmos/results*.json``.

Not done
--------

- The loads are capacitors at the estimated input capacitance of the slicer, divider and
  demultiplexer clock pins, not those cells.
- No run with the real ``pi_core`` driving the cell, and no code step of the interpolator.
- Mismatch was run at typical and slow only, with 20 seeds and 0.30 V of swing. A smaller swing
  lowers the slew at the gate and raises the mismatch figures in proportion.
- Supply noise and jitter were not simulated.
