Statistical model
=================

The model in ``model/`` predicts the lane's eye, its clock recovery and its monitor sweep from the
blocks' measured behaviour at one corner. It is NumPy with the scikit-rf channel of ``riceye/channel.py``,
and it reads one tables file per corner (see Tables). Every ratio it gives is an estimate that
assumes Gaussian slicer noise (``slicer.noise_mv`` of the tables, 1 mV rms in the test tables) and
Gaussian random jitter of 1 ps rms on every sampling instant, with equiprobable independent bits.

Pulse response
--------------

The transmitter launches 500 mVppd into a matched 100 ohm load from 50 ohm a side, with 25 ps linear
edges. We take the channel's TX pad and line (``export_network``, the part that ``channel/channel.sp``
holds) as a differential two-port at 100 ohm, load it with the measured input impedance Zin of the
termination and pad, and multiply by the measured CTLE transfer H from pad to CTLE output:

.. math::

   \Gamma = \frac{Z_{in} - 100}{Z_{in} + 100}, \qquad
   T(f) = S_{dd21} \frac{1 + \Gamma}{1 - S_{dd22}\,\Gamma}\, H(f)

T is the pad voltage over the voltage that the same source would put on a matched load, so a matched
flat front end returns the channel's own pulse. ``transfer_pulse`` of the channel module multiplies T
by the trapezoid spectrum and takes the inverse FFT, with the line delay taken out for the
interpolation and put back. Above the last tables frequency H is taken as zero. The result p(t) is the
response to one bit (a one against a zero), on a grid of UI/128 (a quarter interpolator step) over
6 ns, and a bit stream gives

.. math::

   v(t) = \sum_k \left(b_k - \tfrac{1}{2}\right) p(t - k\,\mathrm{UI})

The eye centre is the instant with the widest worst-case eye, :math:`p_0 - \sum_{k \ne 0} |p_k|`.

Statistical eye
---------------

At each phase the cursors :math:`p_k` are read one UI apart. The ISI pdf is the convolution of the
two-point distributions :math:`\pm p_k / 2` of every cursor but the main one, on a grid of 4,097 bins,
each shift split linearly between two bins. The noise is Gaussian with

.. math::

   \sigma^2 = \sigma_n^2 + \sigma_t^2 \sum_k \left(\frac{p'_k}{2}\right)^2

so jitter enters as the rms slope of the signal times the rms jitter. With G the lower CDF of ISI plus
noise, the ratio at threshold v is

.. math::

   \mathrm{BER}(v) = \tfrac{1}{2}\left[G(v - p_0/2) + G(-v - p_0/2)\right]

This counts both bits, so a contour far from the centre carries only one of them. A lone main cursor
with noise sigma gives a height of :math:`p_0 - 2 \times 5.89\,\sigma` at 1e-9 (one side at 2e-9),
where the conditional ratio of one bit alone would give :math:`6.0\,\sigma`.

The map spans one UI either side of the centre. ``eye_height_at(ber)`` is the largest vertical opening
at or below the ratio over all phases, ``eye_width_at(ber)`` the largest horizontal opening over all
thresholds, in UI, with both edges interpolated in log BER. ``bathtub()`` gives the ratio against
phase at 0 mV. Tails below about 1e-19 are cut by the noise kernel's 9 sigma reach and read as zero.

Clock recovery in time
----------------------

``model.cdr.run_loop`` runs the ``cdr_filter`` word by word on PRBS7. Each 6 GHz cycle gives a data
sample at the I instant of the measured interpolator table (``i_instant_s`` at ``pi_code``), an edge
sample at the Q instant (``pi_code + 16``) and the complementary pair one UI later. Bit n is centred
at :math:`n\,\mathrm{UI}(1 - \mathrm{ppm}\cdot 10^{-6}) + (A/2)\,\mathrm{UI} \sin 2\pi f_{sj} t`, so a positive
offset means faster data. A sample returns the later of its two bits once it passes their crossing,
whose offset from mid-bit is taken for every transition of the PRBS7 period from the noise-free
waveform. Every sampling instant carries its own random jitter.

The filter is the RTL's exactly: Alexander votes with the next word's first bit, a majority,
``I += dir`` saturating at +-2047 and ``P += 128 dir + I`` in 1/1024 step, with ``pi_code = P[15:10]``.
A word's vote takes effect four words after the word's first sample, as the first line of
``rtl/cdr_filter.sv`` states.

Jitter tolerance is found at 4 MHz with +300 ppm. A run of 6,000 words (seed 1) records the phase
error of every data sample from its bit's eye centre after the first 2,000 words, without the random
jitter, since the bathtub already carries it. The estimated ratio is the mean of the statistical eye's
bathtub over those errors. The amplitude is bisected in eight fixed steps between 0 and 2 UIpp, so
the answer is a passing amplitude within 0.008 UIpp of the edge.

Sweep emulation
---------------

``model.sweep.emulate`` follows the ``eye_sweep`` at +300 ppm. A loop run at that offset gives pairs
of the code in force and the I sample's phase error, and the monitor decides ``m_offset`` later, read
from the interpolator tables at that ``pi_code`` and ``hcode``. Its threshold is the RDAC's tap at the
calibrated ``icode`` times ``aux_gain``, plus the monitor's residual offset. A point's disagreement
probability is the statistical eye's ratio at that instant from the partner bit and that threshold,
averaged over all the pairs, so a 64 x 128 map costs about a second. Counts are drawn binomially over
2^16 words x 8 comparisons with a fixed seed and saturate at 65,535. At ``vcode`` 64 each column keeps
the candidate with the fewest disagreements and holds the previous choice where all three exceed 25%.

The reported eye is the region where the count is at most 8, a ratio of 2^-16 (1.5e-5). Its height is
the longest run of open ``vcode`` in any column at the nominal 1 mV a code, and its width the longest
run of open ``hcode`` in any row at 1/32 UI a code. Both are compared with the statistical eye at the
same ratio, which gives ``report_height_error_pct`` and ``report_width_error_ui``. The ``icode`` comes
from the ``rdac_cal`` searches on expected counts (``calibrated_icode``).

Lane model for the logic bench
------------------------------

``model.behaviour.LaneModel`` gives one clk1p5 cycle of slicer decisions a call for the codes that the
logic drives. It sums the precomputed pulse over the bits in flight at each of the 20 sampling
instants, which takes about 0.25 ms a cycle. The even eye centre sits at code 16, so reset code 0
starts half a UI off.

.. list-table:: Decisions of the lane model
   :header-rows: 1

   * - slicer
     - input
     - decides one when
   * - data and edge
     - CTLE output, or the CTLE2 offset alone under ``cal_short``
     - input - threshold(trim) + noise > 0
   * - monitor, ``msel`` 0
     - CTLE output, or the CTLE2 offset under ``cal_short``
     - input - aux_gain x RDAC(vcode, icode) - threshold(trim) + noise > 0
   * - monitor, ``msel`` 1, 2, 3
     - +VREF, -VREF, 0
     - the same

A slicer's threshold against trim code is linear between the measured codes. ``offsets_mv`` can
replace a draw at code 32 (keys ``de``, ``do``, ``ee``, ``eo``, ``m``) or the CTLE2 offset (key
``ctle2``) while keeping the measured trim steps. ``rscale`` scales the RDAC unit by
``rscale / tables.rscale`` as resistor spread does before calibration. ``planted_errors`` inverts the
data decisions of chosen sent bits.

Agreement with the transistor lane
----------------------------------

``model.agreement.height_on_bits`` sends the lane's PRBS7 bits through the pulse response, samples at
the lane's decision instants and takes the lowest one less the highest zero. In the lane bench's form
each instant is counted from the launch of its own bit, and the bits before the first decided one are
recovered by running the PRBS7 recurrence backwards. ``height_error_pct`` gives the difference in
percent of the transistor height.

Sign-off figures
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - function
   * - ``model.report_height_error_pct``
     - ``sweep.emulate(...).report_height_error_pct``
   * - ``model.report_width_error_ui``
     - ``sweep.emulate(...).report_width_error_ui``
   * - ``model.jtol_uipp``
     - ``cdr.jitter_tolerance(...)[0]``
   * - ``model.eye_width_1e12_ui``
     - ``eye.statistical_eye(...).eye_width_at(1e-12)``
   * - ``lane.model_height_error_pct``
     - ``agreement.height_on_bits`` against the transistor height

``python -m model.report TABLES`` prints them all for one corner as ``name = value`` in about 17 CPU
seconds, and ``--plot`` writes the statistical eye.

Results on the test tables
--------------------------

The tables in ``tests/cases/model_tables_typical.json`` are a hand-made test input and not a
characterisation run. The front end is a pole-zero CTLE (zeros at 0.59 and 4.0 GHz, poles at 1.4, 9
and 50 GHz, -10.4 dB at DC and +0.3 dB at 6 GHz) behind 100 ohm in parallel with 75 fF. The
interpolator is linear with no INL, the RDAC is ideal (1 mV a code at ``icode`` 25, the unit scaling
with the current DAC's 0.75 to 1.33 range) and the slicers carry made-up offsets with a 1.2 mV trim step.
The figures below come from the model, run
``python -m model.report tests/cases/model_tables_typical.json --plot doc/statistical_eye.png``,
with 1 mV rms noise and 1 ps rms random jitter.

.. list-table:: Model estimates on the hand-made typical tables
   :header-rows: 1

   * - figure
     - value
   * - pulse main cursor at the CTLE output
     - 102.7 mV
   * - eye height at 1e-9 / 1e-12
     - 77.5 / 74.6 mVppd
   * - eye width at 1e-9 / 1e-12
     - 0.827 / 0.802 UI
   * - jitter tolerance at 4 MHz, +300 ppm, 1e-9
     - 0.523 UIpp
   * - reported / statistical height at 2^-16
     - 84 / 83.4 mV (+0.77%)
   * - reported / statistical width at 2^-16
     - 0.844 / 0.872 UI (-0.029 UI)

.. image:: statistical_eye.png
   :alt: Statistical eye at the CTLE output with its bathtub at 0 mV, hand-made typical tables

The plot is written by ``model.plots.statistical_eye`` through ``python -m model.report``.

The loop loses lock between 0.523 and 0.531 UIpp, where the estimate jumps from below 1e-19 to 2e-2.
At that amplitude the jitter's slope (0.54 A steps a word) with the 0.15 steps a word of the offset
outruns the proportional path and the integral can no longer catch up within the half period.

Tests
-----

``.venv/bin/python -m pytest -q tests/test_model_*.py`` runs 78 known-answer cases in 11 to 16 s. They
cover a pulse with a known ISI sum, a Gaussian eye with a known height at 1e-9, a triangle eye of one
UI, the loop's first reversal under a frequency step with the integral's ramp (both signs, latency 4
and 6), the vote, gains, saturation and wrap of the filter, crossings that follow a shifted centre,
calibration against offset and resistor spread, count saturation, partner choice, an interpolator
fault that narrows the report, and a missing or garbled table. Every function that picks a worst or a
best is tried with unequal values in both orders.

Limits
------

- Jitter enters through the rms slope at each phase, not pattern by pattern, so the width at low
  ratios is slightly optimistic where transitions are steep.
- The loop's data and edge samples take their bit from the noise-free crossings, and slicer noise is
  left out of the votes.
- The sweep takes the data decisions as the sent bits.
- Duty-cycle error of the half-rate clocks is not modelled, so Ib and Qb sit exactly one UI after I and Q.

Model-bench fault
-----------------

``tests/faults/circuit_pi_decode_swap.patch`` swaps the two data inputs of the select multiplexer
``Xm14`` in ``pi_core``, a slip that is easy to make when copying the decode lines. The select ``s14``
then takes ``s12`` where it should take ``h`` and the other way round, cells 13, 14 and 15 are steered
from the wrong selects, and codes 12 to 15 of every quadrant come out in reverse order, about 3 steps
from their places at both ends. The fault is aimed at ``report_width``. The core's output swing moves
by 1% or less, so every block table is still found.

We ran the two interpolator decks on transistors with the patch at each corner and replaced only the
``pi`` section of that corner's tables. The other sections are those of the unpatched
characterisation, since no other deck holds ``pi_core``. The model then ran on those tables as the
model bench runs it. The width figures without the fault come from the same unpatched tables.

.. list-table:: Model estimates with the fault, interpolator tables from transistors
   :header-rows: 1

   * - corner
     - INL
     - reported width error
     - without the fault
     - reported height error
     - jitter tolerance
   * - typical
     - 3.07 steps
     - -0.263 UI
     - -0.075 UI
     - -3.9%
     - 0.453 UIpp
   * - slow
     - 3.73 steps
     - -0.327 UI
     - -0.045 UI
     - -10.5%
     - 0.414 UIpp
   * - slow_cold
     - 3.21 steps
     - -0.247 UI
     - -0.028 UI
     - -8.6%
     - 0.422 UIpp
   * - fast
     - 2.98 steps
     - -0.231 UI
     - -0.044 UI
     - -1.4%
     - 0.430 UIpp

The reported width error reaches -0.23 UI or beyond at every corner, well past the 0.12 UI limit.
The height limit is missed too at slow, and the jitter tolerance stays above its limit.

At fast and slow_cold, the two corners nearest the limit, the whole model bench also ran on a copy
of the project with the patch applied (``SIGNOFF_CORNER=fast .venv/bin/python -m
riceye.model_bench`` and the same for slow_cold). Both runs printed every figure finite and exited
with 0, and their widths equal those in the table (451 and 339 CPU seconds).
