CTLE stage
==========

Design
------

Each stage is a source-degenerated CML pair with a split tail. The two tails sit on their own
source nodes, and a resistor ``rs`` in parallel with a capacitor ``cs`` joins them, so no DC
current flows in the degeneration. The DC gain is about ``gm*rl/(1 + gm*rs/2)`` and the capacitor
restores the full ``gm*rl`` above the zero at ``1/(2*pi*rs*cs)``. The loads are resistors to
``vdd``. The input pair is ``nmos_slvt`` at about 4 uA per fin, which keeps its gate-source
voltage near 0.25 V, so the tail keeps more than 80 mV at an input common mode of 0.40 V. The
tails are ``nmos_rvt`` on the shared ``nbias`` line, and ``bias_gen`` is constant-gm, so
``gm*rl`` and with it the gain hold against the resistor spread.

The lane uses the cell twice with its own sizes (transistors):

.. list-table::
   :header-rows: 1

   * - Instance
     - Parameters
     - Tail current
     - Output common mode
   * - CTLE1
     - ``rl=300 rs=600 cs=450f mpair=18 mtail=8 msw=1``
     - 0.56 mA
     - 0.615 V
   * - CTLE2
     - ``rl=92 rs=220 cs=180f mpair=56 mtail=25 msw=16`` (the defaults)
     - 1.93 mA
     - 0.611 V

``mpair``, ``mtail`` and ``msw`` count units of four fins. CTLE1 carries the low zero (0.59 GHz)
that takes out the long tail of the channel's pulse response. CTLE2 has the higher zero (4.0 GHz)
and a low load, so the kickback of the five slicers on ``ctlep``/``ctlen`` decays within a few
picoseconds. CTLE1 runs at a third of CTLE2's current because it only drives CTLE2. The two stages
draw 2.50 mA (1.75 mW) at typical. At slow_cold they draw a third less than at slow, because the
constant-gm bias scales the current with absolute temperature while gm stays put. ``bias_gen`` holds a replica
of CTLE2's half circuit for ``vmid``, so a change of CTLE2's load or tail must be carried into it.

Calibration modes
-----------------

``mute`` high turns on a dummy pair of the same fin count as the input pair. Each tail feeds both
outputs through two half-size devices, so each load carries the mean of the two tails and the
outputs sit at the working common mode whatever the input does. The dummy gates at ``vdd`` lift
the source nodes to about 0.43 V, which turns the input pair off. ``short`` high closes an
``slvt`` transmission gate across the stage's own inputs. In the lane, ``cal`` mutes CTLE1 and
shorts CTLE2's inputs, so CTLE2 and the slicers keep their bias and the trims see CTLE2's offset
with their own. CTLE1's offset times CTLE2's DC gain (0.5) is left after trim.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - differential input (pads for CTLE1, CTLE1 outputs for CTLE2)
   * - ``outp``, ``outn``
     - out
     - differential output, ``outp`` follows ``inp``
   * - ``mute``
     - in
     - CMOS level, high steers the tails into the dummy pair
   * - ``short``
     - in
     - CMOS level, high shorts ``inp`` to ``inn``
   * - ``nbias``
     - in
     - tail gate line from ``bias_gen``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Results
-------

AC figures come from ``ctle_ac.py`` with the bench transmitter at 0.45 V through ``rx_term``, CTLE2
loaded by 7.5 fF (four slicer inputs and the monitor mux) and the 10 fF route per side.
Gains are differential, from the pads to each stage's output.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - CTLE1 gain at DC / 6 GHz (dB)
     - -4.5 / 2.5
     - -4.6 / 1.8
     - -4.7 / 2.3
     - -4.4 / 2.7
   * - CTLE2 gain at DC / 6 GHz (dB)
     - -5.9 / -2.3
     - -6.1 / -1.8
     - -5.9 / -1.4
     - -5.7 / -3.2
   * - Pair gain at DC / 6 GHz (dB)
     - -10.4 / 0.2
     - -10.7 / 0.0
     - -10.7 / 1.0
     - -10.1 / -0.5
   * - Pair peaking at 6 GHz over DC (dB)
     - 10.6
     - 10.7
     - 11.6
     - 9.6
   * - Pair gain maximum (dB at GHz)
     - 2.9 at 16.9
     - 1.6 at 13.4
     - 2.7 at 13.4
     - 3.5 at 21.2
   * - CTLE1 / CTLE2 output common mode (V)
     - 0.615 / 0.611
     - 0.568 / 0.562
     - 0.597 / 0.595
     - 0.657 / 0.652
   * - CTLE1 tail Vds at 0.45 V / 0.40 V input (mV)
     - 194 / 149
     - 192 / 150
     - 187 / 141
     - 195 / 149
   * - CTLE1 / CTLE2 tail current (mA)
     - 0.56 / 1.93
     - 0.54 / 1.86
     - 0.38 / 1.27
     - 0.65 / 2.25
   * - Front-end supply current with ``bias_gen`` (mA)
     - 2.62
     - 2.52
     - 1.74
     - 3.05
   * - CTLE1 / CTLE2 input capacitance per pin (fF)
     - 3.9 / 9.7
     - 3.5 / 9.6
     - 3.5 / 9.5
     - 4.2 / 9.9

The channel loses 13.2 dB more at 6 GHz than at DC, and the pair gives back 10.6 dB of it at
typical. The pair's response keeps rising past 6 GHz to a maximum between 13 and 21 GHz, because
CTLE2's output pole lies near 50 GHz (estimated from its 92 ohm load and about 35 fF). We kept
CTLE2's load low for the slicer kickback rather than pull its pole down towards 6 GHz. The slow
and cold corners have the most peaking, because the RC product of the degeneration is largest
there.

Eye figures come from ``ctle_tran.py``: PRBS7 at 12 Gb/s from the bench transmitter (500 mVppd,
25 ps edges), through the project's channel netlist (15.9 dB at 6 GHz and 2.8 dB at DC between
50 ohm ports without the RX pad), three periods with the first one discarded (244 bits compared).
The inner eye is the lowest one less the highest zero against the bits sent, at the best sampling
instant. The runs are noiseless.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Inner eye at CTLE output (mVppd)
     - 87.0
     - 94.1
     - 99.0
     - 71.2
   * - Inner eye at CTLE output, 0.40 V input common mode (mVppd)
     -
     - 90.9
     - 97.4
     -
   * - Inner eye at CTLE output, 0.50 V input common mode (mVppd)
     - 87.3
     -
     -
     - 72.2
   * - Inner eye at CTLE output, route doubled (mVppd)
     - 86.7
     - 93.8
     -
     -
   * - Eye open at 0 mV (ps)
     - 79
     - 79
     - 79
     - 81
   * - Inner eye at CTLE1 output (mVppd)
     - 114.5
     - 107.8
     - 113.0
     - 108.6
   * - Inner eye at the pads (mVppd)
     - 9.4
     - 7.2
     - 7.2
     - 11.2
   * - Pulse response main cursor at CTLE output (mV)
     - 93.4
     - 100.8
     - 104.9
     - 78.0
   * - Common mode at pads / CTLE1 / CTLE output (V)
     - 0.450 / 0.615 / 0.611
     - 0.450 / 0.568 / 0.562
     - 0.450 / 0.597 / 0.595
     - 0.450 / 0.657 / 0.652

The doubled route (``wire_scale = 2``, 20 fF a side) costs less than 0.5 mV of eye, so CTLE2's
output pole does not limit it. At the CTLE output the first post-cursor is within 3 mV of zero at
every corner.

The fast corner has the least equalisation, because the degeneration zero moves up with the 0.8
resistor and 0.9 capacitor scales.

Calibration checks come from ``ctle_cal.py`` (operating points) and ``ctle_cal_mismatch.py``
(threshold mismatch of 15 mV for one fin on every device of both stages, seeds 1 to 8, typical).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - CTLE1 output common-mode shift under mute (mV)
     - -10.5
     - -14.0
     - -7.1
     - -10.1
   * - CTLE output common-mode shift under cal (mV)
     - 0.4
     - 0.7
     - 0.1
     - 0.3
   * - CTLE output for +250 mV held at the pads, normal / cal (mV)
     - 68.5 / 0.33
     - 71.4 / 2.34
     - 64.9 / 0.60
     - 63.8 / 0.02
   * - CTLE output for 20 uA into one CTLE1 output, normal / cal (mV)
     - -3.02 / -0.48
     - -3.52 / -0.67
     - -3.60 / -0.56
     - -2.46 / -0.36

With mismatch at typical, the CTLE output offset under ``cal`` matches CTLE2's own offset in
operation within 0.27 mV rms (1.22 mV rms against 1.40 mV rms). The offset in operation is
2.15 mV rms, and the difference is CTLE1's offset through CTLE2.

Under ``cal`` at the slow corner a long run held at the pads still leaks 2.34 mV to the CTLE
output, through CTLE1's input pair at 105 C. With PRBS data during trim this averages out, and
an idle transmitter leaves none.

Rerun
-----

From ``benches/frontend`` with the project's Python::

   python ctle_ac.py CORNER          # AC, operating point, input capacitance, channel loss
   python ctle_ac.py CORNER 0.40     # the same at 0.40 V input common mode
   python ctle_tran.py CORNER        # pulse response and PRBS7 eye
   python ctle_tran.py CORNER eye 0.40
   python ctle_cal.py CORNER         # mute and short operating points
   python ctle_cal_mismatch.py CORNER

The eye measurement has its tests in ``tests/test_frontend_bench.py``. Waveforms and eye plots
land in ``build/frontend/CORNER``.

Not done
--------

- Noise. The transient runs are noiseless.
- The real slicer and monitor-mux input loads, which stand in as 1.5 fF each, and the slicers'
  kickback on the CTLE output.
- The mismatch run at corners other than typical.
- Supply rejection.
