clk_rx
======

Design
------

``clk_rx`` receives the bench quadrature clocks at 6 GHz and buffers them for
the I and Q interpolator cores. Each of the two channels (I on ``ckip/ckin``,
Q on ``ckqp/ckqn``) is one CML stage: an ``nmos_slvt`` nfin=40 input pair, an
``nmos_rvt`` nfin=84 tail on ``nbias`` and 400 ohm loads to ``vdd``.

The input pair is wide so that its common source stays about 0.17 V above
``vss`` at the bench common mode of 0.5 V. Each output carries 48 fF to ``vss``
on purpose. It turns the output into a near sine with edges of about 40 ps,
which the interpolators need to mix two phases into a ramp rather than a step.
The outputs drive the ``ip/in/qp/qn`` inputs of two ``pi_core`` instances.

Ports
-----

============  =========  ==================================================
port          direction  function
============  =========  ==================================================
ckip, ckin    in         bench I clock pair, 0.3 Vpp single-ended at 0.5 V
ckqp, ckqn    in         bench Q clock pair, 41.67 ps after I
ip, in        out        CML I clock to the I and Q cores
qp, qn        out        CML Q clock to the I and Q cores
nbias         in         tail gate line from ``bias_gen``, 10 uA/fin
vdd, vss      supply
============  =========  ==================================================

Results
-------

Transistors, schematic with 0.15 fF on every local net. The bench drives each
clock pin through 50 ohm with 25 ps edges, ``nbias`` through 1 kohm from the
diode replica voltage, and loads every output with a second core input
(1.5 fF) next to the real I core.

=============================  ==================  ==========================
figure                         value               bench, corner
=============================  ==================  ==========================
output swing, single-ended     0.275 Vpp           ``pi_phase.py``, typical
output common mode             0.55 V              ``pi_phase.py``, typical
largest output slope           16.8 mV/ps diff.    ``pi_phase.py``, typical
supply current                 1.45 mA (1.01 mW)   ``pi_phase.py``, typical
input capacitance (``ckip``)   1.47 fF at 6 GHz    ``input_capacitance.py``, typical
=============================  ==================  ==========================

The same bench was run once at slow and fast on codes 0 to 16
(``pi_phase.py --first-quadrant``) to see that the stage works there.

==========  ============  ============  ==============  ===================
corner      swing         common mode   supply current  ``ckip`` capacitance
==========  ============  ============  ==============  ===================
slow        0.253 Vpp     0.503 V       1.34 mA         1.35 fF
fast        0.246 Vpp     0.614 V       1.50 mA         1.63 fF
==========  ============  ============  ==============  ===================

The swing is at the low end of the 0.25 to 0.35 V range at both corners, and
the common mode falls to 0.50 V at slow, which takes headroom from the
interpolator tails (see ``pi_core``). Slow cold and the mismatch run were not
done.

Benches are run from the project root:

- ``.venv/bin/python benches/clocks/pi_phase.py --corner typical``
- ``.venv/bin/python benches/clocks/input_capacitance.py --corner typical``

