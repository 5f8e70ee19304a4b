Channel model
=============

The channel is a chip-on-film tail followed by glass routing, each a symmetric coupled pair. We model
both as coupled RLGC ladders with skin and dielectric loss, put 150 fF of pad and ESD on each of the four
pins, and scale the glass length so that the differential insertion loss SDD21 is 16 dB at 6 GHz. The model
lives in ``riceye/channel.py`` and is built with scikit-rf as a 4-port with ports tx_p, tx_n, rx_p, rx_n, each
referred to 50 ohm. The statistical model takes its network, SDD21 and pulse response from there, and
ngspice takes the vector-fitted netlist ``channel/channel.sp``.

Line model
----------

Each section is a ladder of symmetric T sections, short enough that the ladder cut-off sits above 500 GHz.
Per metre, the series impedance is ``Rdc + Rs (1 + j) sqrt(f / 1 GHz) + j w L`` with a 2 x 2 inductance
matrix, so the skin term carries its own internal inductance and stays causal. The shunt admittance is
``j w C eps(f)``, where ``eps`` is a wideband Debye permittivity normalised to 1 at 6 GHz. Its loss tangent
is nearly flat from 1 kHz to 1 THz, so G rises in proportion to f, and the line stays causal.

We chose a copper trace of 25 um x 8 um on 38 um polyimide for the film, and thin-film copper of
40 um x 2.5 um on alkali-free glass over the panel's common electrode for the glass. The skin term of the glass
includes the resistive return in that electrode.

.. list-table:: Per-metre values (model)
   :header-rows: 1

   * - value
     - chip-on-film tail
     - glass routing
   * - L11, L12 (nH/m)
     - 305, 25
     - 371, 29
   * - C11, C12, Maxwell (pF/m)
     - 105.05, -6.95
     - 127.85, -8.95
   * - odd / even impedance (ohm)
     - 50 / 58
     - 50 / 58
   * - odd / even delay (ps/mm)
     - 5.60 / 5.69
     - 6.84 / 6.90
   * - Rdc (ohm/m)
     - 85
     - 200
   * - Rs at 1 GHz (ohm/m)
     - 250
     - 300
   * - loss tangent at 6 GHz
     - 0.008
     - 0.008
   * - length (mm)
     - 40 (fixed)
     - 149.00 (solved)
   * - ladder sections
     - 400
     - 2000

Channel figures
---------------

All figures below are from the model, printed by ``.venv/bin/python -m riceye.channel`` (pad to pad, 50 ohm
per pin, on a 10 MHz grid from DC to 50 GHz). The glass length is found by a root search on the loss at
6 GHz.

.. list-table:: SDD21 and delay (model)
   :header-rows: 1

   * - figure
     - value
   * - loss at DC
     - 2.49 dB
   * - loss at 3 GHz
     - 11.61 dB
   * - loss at 6 GHz
     - 16.00 dB
   * - loss at 12 GHz
     - 22.96 dB
   * - group delay at 6 GHz
     - 1265.9 ps
   * - earliest arrival (odd mode at 1 THz), put in the T lines
     - 1227.9 ps

.. image:: channel_loss.png
   :alt: SDD21 of the channel in dB from DC to 24 GHz, 16 dB at 6 GHz

The plot above is generated and committed together with its generator: ``plot_loss`` in
``riceye/channel.py``, called by ``.venv/bin/python -m riceye.channel``. It shows the model's SDD21 and
the vector fit of the netlist with the RX pad added (model).

The pulse response for a 1 UI pulse of 1 V, as it would measure on a matched 100 ohm load, with 25 ps linear
edges, peaks at 0.298 V, 1347 ps after the pulse starts to rise. The cursors one UI apart are 0.018 V before
the main cursor, then 0.298, 0.119, 0.061, 0.038, 0.027 and 0.021 V (model, ``pulse_response`` with a 1 ps step).
``pulse_response(ui, step)`` builds it from an inverse FFT of SDD21 times the pulse spectrum, with the
transfer interpolated onto the FFT grid after its delay is taken out.

Export to ngspice
-----------------

``channel/channel.sp`` holds ``.subckt channel txp txn rxp rxn vss``: the TX pad as two 150 fF capacitors
and the fitted line. The RX pad is not in it, since it sits in ``rx_term``, so the lane's channel and
``rx_term`` together make the full pad-to-pad channel. The file is written by
``.venv/bin/python -m riceye.channel`` and must not be edited by hand.

We fit the line with ``skrf.VectorFitting`` in two parts. The reflections at each end are fitted as they
are, with a constant term. The transmissions are fitted with the earliest arrival of 1227.9 ps taken out as
linear phase, without a constant term, so that they vanish at high frequency. One lossless T line per
conductor (``Z0=50 TD=1227.9p rel=10``) restores the delay. It is matched at both ends, so it carries the
incident wave of each end to the other in both directions at once, and each end node holds its own
launched wave plus the far wave delayed by TD. We do not put the T line after a fit of the whole 4-port,
since the RX-end reflection would then have to be advanced by twice the delay, which no causal fit can
follow. The states are scaled by the size of their pole, so that every state node swings like its input. The
last digits of the fit depend on the BLAS thread count, and the committed netlist was made with
``OPENBLAS_NUM_THREADS=2``.

.. list-table:: Vector fit (model)
   :header-rows: 1

   * - figure
     - value
   * - fit samples
     - DC, 300 log spaced from 100 kHz to 1 GHz, 491 linear to 50 GHz
   * - order, reflection / transmission
     - 22 / 18 (2 real and 10 or 8 complex pairs)
   * - transmission error, rms / worst
     - 0.00024 / 0.00095
   * - reflection error, rms / worst
     - 0.0036 / 0.013
   * - SDD21 error pad to pad, rms / worst
     - 0.00030 / 0.00075
   * - poles
     - all in the left half plane
   * - largest singular value of S, DC to 1 THz and at infinity
     - 0.99986, so no passivity scaling was applied
   * - netlist
     - 918 lines: 162 C, 172 R, 552 G, 4 F, 2 T

At DC the line is a bare series resistance, so one singular value of S is exactly 1 there. The least-squares
fit left a few mV/V at DC, which broke passivity, so we move the reflection constants onto the exact DC
point. ``line_fit`` then scales the whole model below 1 if the check still finds a singular value above 1.

How the export is checked
-------------------------

``.venv/bin/python -m pytest tests/test_channel.py`` runs the known-answer test in about 2 s. It sends the
same pulse through ``channel/channel.sp`` in ngspice, with 50 ohm sources, 50 ohm loads and the RX pad, and
compares it with the inverse FFT of the model's pad-to-pad SDD21.

.. list-table:: Pulse response, ngspice netlist against model FFT (model)
   :header-rows: 1

   * - figure
     - result
     - test limit
   * - peak ratio
     - 0.9992
     - within 3%
   * - peak time shift
     - -1 ps
     - at most 3 ps
   * - worst residual over 4 ns, of the peak
     - 0.12%
     - below 3%
   * - rms residual over 4 ns, of the peak
     - 0.023%
     - below 1%

The same test drives tx_p alone and compares all four pin voltages with the model, which covers both modes and
the reflections. The worst errors are 17 mV at tx_p for a 1 V incident wave, where the reflection fit error
shows, and under 0.5 mV at the RX pins. Further cases check that the comparison rejects a halved, inverted or
10 ps late response, that the loss at 6 GHz is 16 dB, that the netlist's T line delay matches the model, and
that a missing, truncated, corrupted or renamed netlist raises an error.

The channel alone costs about 55 us of ngspice analysis time per time point: 0.22 to 0.30 s for 4 ns at a
1 ps step and 0.84 s for 16 ns (ngspice 45, one thread).

Limits of the model
-------------------

- The TX pad is fixed at 150 fF and does not follow ``cscale``, since it belongs to the bench transmitter.
- The RX pad of ``rx_term`` follows ``cscale``. ``channel_network(rx_pad=...)`` gives the model the same pad,
  at the solved glass length: 165 fF gives 16.02 dB at 6 GHz and 135 fF gives 15.98 dB (model).
- The reflection fit is the weakest part. Its worst error is 0.013 at 2.9 GHz, where the echo from the far end
  of the line ripples, and 0.006 below 2 GHz.
- The fit and the netlist were checked up to 50 GHz in the frequency domain and for 1 ps steps in ngspice.
