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

Monitor-slicer kickback on the thresholds
-----------------------------------------

The aux pair of ``strongarm_mon`` kicks both outputs at every clock edge. At ``vcode`` 127 with the
calibrated ``icode`` and ``bias_gen``'s ``vmid`` of each corner, the threshold at the slicer's
decision instant was 5.00 mV low at typical, 2.73 mV at slow, 3.93 mV at slow_cold and 7.71 mV at
fast (``rdac_kickback.py``, all corners, after the wider pass device). The common-mode ripple over
a cycle was -35 to +32 mV at typical and -49 to +45 mV at fast. The architecture asks for at most
0.25 mV.

- Cause: each aux channel fills from its gate as the tail pulls ``taux`` down, and fills further
  as ``dp`` and ``dn`` fall and the device enters triode. Each takes about 0.8 fC a edge, and the
  device on ``refp`` takes 0.08 fC more than the one on ``refn`` at code 127 (gate currents of
  the two devices, typical), so the differential part grows with the threshold. The RDAC outputs
  hold only their 6 fF, the route and the gates against it, and the selector path of a few kohm
  lets them recover in about 50 ps. The charge goes back at the falling edge. The
  common-mode kick also turns into a differential one while it recovers, because the selector
  PMOS on ``refp`` sees 64 mV more gate drive than the one on ``refn``: an equal 0.7 fC taken
  from both outputs left 0.6 mV of differential after 10 ps and 4.9 mV after 80 ps (typical, code
  127, a current pulse on both outputs in place of the slicer). A capacitor on the string centre
  did not change that (3.7 mV with 100 fF, 3.2 mV with 300 fF), so the string's ends are not the
  cause.
- Attempt: simple decoupling of the outputs, with the threshold shift at typical and the settling
  to 0.5 LSB at slow, ``wire_scale`` 1 (``rdac_kickback.py --hold/--differential`` at typical,
  ``rdac_settle.py --hold/--differential`` at slow with ``icode`` 7, both with the 240-fin pass
  device that the cell had then):

  .. list-table::
     :header-rows: 1

     * - Output capacitors
       - Shift at the decision instant (mV)
       - Settling 0 to 127 (ps)
       - Settling 100 to 101 (ps)
     * - 6 fF to ground (the cell)
       - -4.99
       - 565
       - 205
     * - 15 fF to ground
       - -2.50
       - 860
       - 215
     * - 30 fF to ground
       - -1.10
       - 1340
       - 245
     * - 6 fF to ground and 20 fF between the outputs
       - -1.20
       - 1750
       - 335
     * - 6 fF to ground and 40 fF between the outputs
       - -0.65
       - 2590
       - 510
     * - 6 fF to ground and 80 fF between the outputs
       - -0.32
       - beyond the 3 ns window
       - 690

  A capacitor at each end of the string (200 fF at ``top`` and at ``iin``) only cut the shift at
  the clock edge from 1.75 to 1.07 mV (one trial of the kickback deck at typical with ``vmid`` at
  0.53 V). With 20 fF on each output in place of 6 fF a full-scale step takes 1185 ps at slow with
  ``wire_scale`` 2 and the step 31 to 32 takes 445 ps (``rdac_settle.py``), which would leave
  no margin in the word for the larger values.
- Attempt: wider selectors, so that a larger capacitor settles within the word. With every
  selector device twice as wide and 20 fF on each output, or three times as wide and 30 fF, the
  step 31 to 32 at slow with ``wire_scale`` 2 took 785 and 1125 ps against 445 ps before
  (``rdac_settle.py --codes 31 32``), because the 2-fin decoder gates charge the larger gates
  more slowly and the wrong taps are selected for longer. Not kept.
- Attempt: a measure of what the slicer applies. The instant that the datasheet gives is
  where a step at the input lands, but the slicer integrates its inputs over several ps, and the
  common-mode kick also changes the aux pair's gain (-0.054 % per mV of aux common mode at slow,
  from switching points of ``strongarm_mon`` with stiff aux inputs 10 mV above the main pair's
  common mode). ``rdac_kickback.py --switching`` therefore searches the main input at which the
  monitor flips, once on the RDAC and once on stiff sources at the RDAC's DC taps, after a decided
  0 and after a decided 1. The cell then had a switching shift of -3.83 mV at typical and -5.79 mV
  at fast, where the instantaneous shift was -5.00 and -7.71 mV.
- Attempt: dummy channels in ``strongarm_mon`` that empty as the aux channels fill, so the charge
  comes back from the same gates. Their source and drain sit on a node that rises at the edge.
  All trials at ``vcode`` 127, the calibrated ``icode``, ``wire_scale`` 1, 20 ps clock edges,
  with the two figures after a decided 0 and a decided 1 (``rdac_kickback.py`` on the trial cell,
  instantaneous at the decision instant unless marked switching):

  .. list-table::
     :header-rows: 1

     * - Dummies on each input
       - typical (mV)
       - fast (mV)
     * - 16 fins on ``clk``
       - -1.38, -1.88
       -
     * - 24 fins on ``clk``
       - +0.10, -0.39
       - -0.53, -1.07
     * - 32 fins on ``clk``
       - +1.51, +1.03
       -
     * - 24 fins on ``clk``, 0.3 fF from each input to the opposite integrating node
       - -0.48, -0.61
       -
     * - 24 fins on ``clk``, 0.8 fF to the opposite node
       - -1.42, -0.99
       -
     * - 28 fins on ``clk``, 0.35 fF to the opposite node, switching
       - +0.24, +0.30
       - -1.04, -0.99
     * - 32 fins on ``clk`` through two inverters
       - -2.30, -2.75
       -
     * - 32 fins on an inverter of ``taux`` (4 and 6 fins)
       - -2.72, -3.18
       -
     * - 16 ``slvt`` fins on ``clk``, 8 on inverters of ``dp`` and ``dn``, 0.35 fF
       - -1.09, -1.12
       - -1.73, -1.80
     * - 24 fins on ``clk``, 8 on inverters of ``dp`` and ``dn``, 0.35 fF, switching
       - +1.11, +1.15
       - +1.04, +1.09
     * - 16 fins on ``clk``, 8 on inverters of ``dp`` and ``dn``, 0.35 fF, switching
       - -0.16, -0.12
       - -0.18, -0.13

  The clocked dummies alone empty before the tail has turned on, so they over-correct early in
  the integration and under-correct late, and the balance moves with the corner (+0.24 mV at
  typical and -1.04 mV at fast for 28 fins). A buffered clock or an inverter of ``taux`` came too
  late, because it has to lift some 3 fF of dummy channel within a few ps. Dummies on inverters
  of ``dp`` and ``dn`` follow the aux devices into triode. The capacitors to the opposite
  integrating node take out the part that follows the decision in progress (0.49 mV between the
  two histories at typical with 24 clocked fins alone, 0.05 mV with the capacitors and the late
  dummies).
- Attempt: the last set on the aux pair alone, as a cell. The switching shift was -0.164,
  +0.141, +0.059 and -0.094 mV at typical, slow, slow_cold and fast with ``wire_scale`` 1, and at
  most 0.18 mV with ``wire_scale`` 2 (``rdac_kickback.py --switching``). But the aux pair then
  lost no gain to its kick while the main pair still lost its own through ``mon_mux``, and the
  aux-to-main gain ratio went from 0.976 to 0.990 over the corners to 1.040 to 1.056 (the
  monitor slicer's threshold bench at the lane's CTLE output common mode and output resistance,
  all corners).
  That would move the calibrated code down by four to six codes and clip the searches at
  rscale 1.2, where the ideal code is 5.2 to 9.3. Not kept.
- Attempt: the same set on both pairs, so that their gains match whatever drives them, with
  the inverters of ``dp`` and ``dn`` doubled for twice the dummies. Switching shifts at
  ``wire_scale`` 1 (``rdac_kickback.py --switching`` on the trial cell):

  .. list-table::
     :header-rows: 1

     * - Clocked fins, late fins, on each gate
       - typical (mV)
       - slow (mV)
       - slow_cold (mV)
       - fast (mV)
     * - 16, 8
       - -0.18
       -
       -
       - -0.39
     * - 14, 10
       - -0.20
       - -0.21
       - -0.33
       - -0.08
     * - 16, 9
       - +0.02
       - +0.04
       - -0.15
       - -0.07

  The late dummies act about twice as strongly at fast as at typical (0.32 against 0.14 mV a
  fin), the clocked ones about equally, which fixes both sizes.
- Attempt: more hold capacitance on top of the dummies (aux pair only). 12 fF and 40 fF on each
  output left the switching shift at slow at +0.21 and +0.20 mV (+0.19 with 6 fF), and even 200 fF
  without the dummies left +0.25 mV, because with a slow recovery each output sits half a kick
  above its DC level when the edge comes. The cell keeps 6 fF.
- Fix: 16 clocked and 9 late dummy fins on every input of ``strongarm_mon`` and 0.35 fF to the
  opposite integrating node (see the monitor slicer's failure notes), nothing in the RDAC. The
  switching shift and the instantaneous differential at every corner are in the RDAC datasheet.
  The settling is unchanged. The outputs are not held still: the dummies balance the charge,
  not the node, so the instantaneous differential at the datasheet's decision instant stays near
  1 mV with a ripple of a few mV over the cycle.

Common-mode error at slow_cold with the real vmid
-------------------------------------------------

With ``vmid`` at the 0.595 V that ``bias_gen`` gives at slow_cold, the string's output common mode
sits 2.23 mV from ``vmid`` at rscale 0.8, 1.79 mV at 1.0 and 1.48 mV at 1.2 (``rdac_dc.py --quick
--vmid 0.595``, slow_cold), against 1 mV allowed. The bench's 0.53 V source had hidden it (0.35 mV).

- Cause: the string's top sits at ``vmid`` plus 32 mV, 38 mV below the 0.665 V supply, so the
  pass device runs in triode and the amplifier needs a large input error to pull its gate down.
- Fix: the pass device and the amplifier's PMOS load were made four times wider at the same
  current (960 and 32 fins, about 0.06 uA per fin), which takes them deeper into weak inversion,
  where a PMOS saturates at a smaller Vds. The worst error is now 0.53 mV at slow_cold and at
  most 0.32 mV at the other corners (``rdac_dc.py --quick`` with each corner's ``vmid``). Twice
  the width gave 0.91 mV at slow_cold (trial of the same deck). Settling after a code step did not
  change by more than 10 ps (``rdac_settle.py``, all corners).

Open: centre-hold mismatch moves the aux common mode
----------------------------------------------------

Once ``vmid`` was taken from the CTLE outputs, it followed the CTLE output common mode within 2 uV
for every seed, but the aux inputs did not. Over seeds 1 to 32 on CTLE1, CTLE2 and the RDAC, the
aux common mode less the CTLE output common mode has a sigma of 6.77 to 6.84 mV and a worst seed
of -20.5 to -21.1 mV at codes 0, 64 and 127 (``rdac_vmid.py``, all corners). The architecture
allows 1 mV. With the CTLE stages drawn alone the sigma is 0.006 mV (``rdac_vmid.py --paths
xlane.xctle1 xlane.xctle2``, typical), so the RDAC's own devices give it all.

- Cause: the amplifier's 16-fin sense pair has 5.3 mV of offset sigma and its 32-fin PMOS
  mirror about 3.8 mV more, referred to the input with a gm ratio near one, since both run in
  weak inversion. The offset shifts the string centre away from ``vmid``. The replica's own
  7 mV had hidden it until now.
- Attempts, all at typical with the RDAC drawn alone (``rdac_vmid.py --paths xlane.xrdac``):

  .. list-table::
     :header-rows: 1

     * - Centre hold
       - No mismatch (mV)
       - Sigma (mV)
       - Worst seed (mV)
     * - 16-fin pair, 32-fin mirror, 960-fin pass device (the cell)
       - 0.02
       - 6.8
       - -20.8
     * - 256-fin pair
       - 1.18
       - 3.90
       - -8.74
     * - 256-fin pair, 128-fin mirror, 3840-fin pass device
       - 0.63
       - 2.40
       - -6.15

  The wider pair also moves the balance, because its smaller Vgs raises the tail current and
  takes the mirror away from the pass device's density. Scaling on, 1 mV over 32 seeds needs a
  sigma near 0.4 mV, which means about 5,600 fins a device in the pair and the mirror, and a
  pass device near 170,000 fins to keep the density. Neither trial was kept.
- Fix: none yet. The options are an offset-cancelled amplifier (auto-zeroed against ``vmid``
  while the monitor is idle, or chopped), a second gain stage so that the pass device no longer
  has to match the mirror's density, or a wider calibration range so the searches absorb the
  aux-to-main gain error that the shift causes.
