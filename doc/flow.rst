rx_logic through OpenROAD
=========================

Flow
----

``flow/run.sh RUN_FOLDER`` takes ``rx_logic`` from the SystemVerilog in ``rtl/`` through the stock
OpenROAD flow scripts for asap7 (``make -f $FLOW_HOME/Makefile finish`` with ``flow/config.mk``) and
then times the routed block once for each corner. Yosys reads the sources with its built-in
``read_slang`` (``SYNTH_HDL_FRONTEND = slang``). Everything the flow writes stays in the run folder.
The sign-off bench ``python -m riceye.flow_bench`` runs the script in ``$SIGNOFF_DIR`` and prints
``setup_slack_ns``, ``hold_slack_ns`` and ``route_violations`` for the rows ``flow_setup``,
``flow_hold`` and ``flow_route``. It fails when the flow stops or a report section that it reads is
missing or garbled. ``make flow`` runs the same bench into ``build/flow``, and ``--run FOLDER`` reads a
finished run instead.

We keep the platform's settings apart from those below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``CORNER``
     - WC
     - the platform defaults to the fast library, so synthesis maps against the slow one
   * - ``CORNERS``
     - slow fast (``WC_NLDM`` and ``BC_NLDM`` libraries)
     - the stock flow repairs only the corners it is given
   * - ``ADDER_MAP_FILE``
     - empty
     - the platform's map makes ripple carries, which left 1.5 ns chains at the slow corner
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.60
     -
   * - ``HOLD_SLACK_MARGIN``
     - 10 ps
     - the last repair works on global-route estimates, and the extracted parasitics come later
   * - ``TNS_END_PERCENT``
     - 5
     - a path that cannot close otherwise keeps repair running for hours
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree exists, so the port budgets count from the mean register
       arrival before repair
   * - ``BUFFER_PORTS_ARGS``
     - ``-inputs``
     - an output buffer on ``clk750`` hides the clock net from the tree builder
   * - ``POST_FLOORPLAN_TCL``
     - ``flow/floorplan.tcl``
     - moves the gates that use ``clk750`` as data onto a copy of its inverter, removes the buffers
       ahead of the tree and fixes the inverter and its input net
   * - ``NUM_CORES``
     - 4 in the bench
     - sign-off starts the flow beside the last lane points, and the detailed route alone takes about
       48 CPU minutes

Constraints
-----------

``flow/rx_logic.sdc`` is in ps and fF, as the asap7 Liberty is, and carries the 5% derate on both
sides (``set_timing_derate -early 0.95`` and ``-late 1.05``). The port budgets of the 750 MHz pins
count from the mean clock arrival at the registers (``at_mean_arrival`` of the sign-off command's
SDC helpers).

.. list-table::
   :header-rows: 1

   * - pins
     - constraint
     - reason
   * - ``clk1p5``
     - clock, 666.667 ps
     - the I divider's 1.5 GHz clock as the analog delivers it
   * - ``clk750``
     - generated, divide by 2, on the inverter after the divider flop
     - the tree builder stops on a generated clock at a flop's own output
   * - ``de``, ``do_``, ``ee``, ``eo``, ``mon``
     - input delay 11.6 ps (min) to 53.4 ps (max) from ``clk1p5``
     - the demultiplexers' launch window over their four corners, which holds the 13 to 34 ps seen
       in the lane waveforms
   * - code outputs (``pi_gray``, ``pq_gray``, ``h_gray``, ``vcode``, ``icode``, trims, ``msel``,
       ``cal_short``)
     - output delay 1,000 ps (max) and 0 (min) from ``clk750``, 3 fF load
     - a code must reach the analog within a quarter word, so that the two discarded words cover
       the RDAC's settling
   * - register port, ``reg_rdata``, ``status``
     - input and output delay of half a ``clk750`` cycle
     - the register master runs on ``clk750``
   * - ``bc_pull``
     - as the codes
     - a line bit lasts 64 cycles, so this is not binding
   * - ``bc_line``
     - max delay 1,333 ps, no hold check
     - asynchronous into a two-flop synchroniser
   * - ``rst_n``
     - max delay 500 ps, no hold check
     - ``clk1p5`` stands still while ``rst_n`` is low and first rises more than five 6 GHz cycles
       after the release
   * - ``chip_id``
     - false path
     - strapped
   * - ``clk1p5`` to ``clk750``
     - no hold check
     - the word registers load only on the ``clk1p5`` edges where ``clk750`` falls

Timing after routing is taken by ``flow/timing.tcl`` in one OpenROAD session for each corner, with
that corner's libraries and the routed parasitics (``6_final.spef``), because a session that holds
both corners gives the divided clock the slow latency at the fast corner too. The libraries are the
kit's ``WC_NLDM`` and ``BC_NLDM`` lists, read apart from the flow's own corner settings. The report's
``check_setup`` lists the inputs without a clock (``rst_n``, ``bc_line``, ``chip_id``), the
``clk750`` output and the first flop of the ``bc_line`` synchroniser, which is bounded by its
maximum delay alone. The skew between the bits of a Gray output is not constrained, while the
interpolator's quadrant-crossing review bench tried no more than 10 ps of it (at typical).

clk750
------

``clk750`` comes out of a flop on ``clk1p5`` inside ``deser2``, and ``deser2`` also uses it as the
enable of its word registers. Two hooks make the stock flow build and time it as one clock tree
(the attempts that failed are in the failure notes of the flow):

- ``flow/floorplan.tcl`` runs after the floorplan. It moves every load of the ``clk750`` net that
  is not a register clock pin (46 enable gates) onto a copy of the ``clk750`` inverter driven from
  the divider flop, so the enable is data launched by ``clk1p5``. It removes the buffers between
  the divider flop and the inverter and between the inverter and the registers, sizes the inverter
  to INVx4 and marks it and its input net ``dont_touch``, since the tree step would clone it and
  the resizer crashes OpenSTA when it rebuffers that net with two corners loaded.
- ``flow/post_cts.tcl`` runs after the tree. It sets ``::clock_tree_built``, reads the SDC again,
  so that the ``clk750`` port budgets count from the mean register arrival, and then repairs setup
  and hold and legalises the placement.

A ``deser2`` that drives its word-register enable from its own flop would make the netlist edit of
the floorplan hook unnecessary.

Results
-------

Run ``flow4``: ``NUM_CORES=4 flow/run.sh build/check/flow4`` on the RTL and flow files of commit
c02c07d, read by ``python -m riceye.flow_bench --run build/check/flow4``. The flow takes
``rx_logic`` to a routed layout on asap7.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 0.0289
     - 0.245
   * - worst hold slack (ns)
     - 0.0329
     - 0.0130
   * - total power from the flow's final report (mW)
     - 0.51
     - 0.82

The routed block holds 9,209 standard cells in 1,110 um2 with 0 detailed-route violations. The flow
took 1,473 s of wall time on 4 threads on a machine with other work, 48 CPU minutes of it in the
detailed route. The ``flow`` bench of the whole CI run at commit c02c07d gave the same slacks,
violations, cells, area and power, in 5,088 CPU s and 3,511 s of wall time on 4 threads, most of
it beside the lane, slicer, RDAC and model points.

Fourth fault
------------

The fault ``flow_line_bound_in_ns`` (``tests/faults/flow_line_bound_in_ns.patch``) writes the
``bc_line`` bound of the SDC in ns (1.333) where the SDC is in ps. The path from ``bc_line`` to its
synchroniser then has to settle within 1.3 ps, which the synchroniser flop's setup time alone
exceeds, so the ``flow_setup`` row must fail. We ran the bench on a copy of the project's tracked
files with the patch applied (``python -m riceye.flow_bench --cores 3`` from the copy, work tree of
commit c02c07d with the changes described here). It printed:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack (ns)
     - -0.0564
     - -0.0252
   * - worst hold slack (ns)
     - 0.0329
     - 0.0132

The worst setup path at both corners is the one from ``bc_line``, the route was clean, and the run
took 4,449 CPU s and 1,950 s of wall time on 3 threads on a machine with other work. Note that
while that path cannot be repaired, ``TNS_END_PERCENT`` of 5 leaves the repair after the tree one
endpoint of 16, so a single unmeetable path also keeps the others from being repaired.

In the faults stage of the whole CI run at commit 1a156e2 the fault's flow gave the same setup and
hold slacks as the table above, 0 route violations and 9,195 cells, so ``flow_setup`` failed and the
fault was caught. That flow took 4,334 CPU s and 2,321 s of wall time on 4 threads, and set the
length of the faults stage (2,326 s).

Not counted
-----------

``make lvs`` of the flow fails as installed. On run ``flow4`` it stopped writing the CDL netlist
with ``can't read "::env(CDL_FILE)": no such variable``, because the asap7 platform gives no CDL
view of its cells. A copy of the CI run's flow folder of commit c02c07d stopped at the same line
(make exit code 2). No LVS is claimed for the routed logic, and no DRC beyond the router's own.
