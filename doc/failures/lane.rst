Lane integration
================

Operating point of the whole lane
---------------------------------

The first transistor lane at typical spent six minutes in gmin and source stepping and then
stopped with "Transient op failed, timestep too small".

- Cause: dynamic storage nodes in the demultiplexers, switched-off trim capacitors in the slicers
  and MOS capacitors with every terminal on one net leave nodes with no DC conductance, so the
  matrix was singular (ngspice named ``xdmx_de.w3``, ``xsa_de.nbase1#di`` and
  ``xsa_m.xdn1.line``).
- Fix: the lane deck sets a shunt on every node. With ``rshunt=1e10`` the operating point
  converged in 20 s on the first lane, but failed again after the interpolator and divider
  cells changed (gmin and source stepping both failed). ``rshunt=1e9`` converges in 7 s on the
  later lane. A 1 Gohm shunt on a 0.5 fF node has a time constant of 0.5 us, and its 0.5 nA
  at the RDAC taps is 0.1% of the string current, so it does not disturb the lane within a run.

CPU cost of the whole lane
--------------------------

The first whole lane held 5,638 BSIM-CMG devices after expanding every subcircuit and cost about
100 CPU seconds per simulated ns at typical (2 ns run with KLU, 1,506 time points, 5,457 Newton
iterations, 38 ms an iteration). A lane run of 186 bits with its phase probe would have taken
about 40 minutes, against about 3 minutes planned.

- Cause: ngspice evaluates every OSDI device at every iteration, whether it switches or not, at
  about 6.7 us a device. Static code registers and decoders in ``pi_core`` (786 devices an
  instance), the two 128-way selectors of ``rdac`` (833) and the flip-flops of ``demux14`` (228)
  and ``clk_div`` (126) made up most of the count.
- Fix: device budgets per block that bring the lane to about 2,500 devices, and solver settings
  that cut the cost per device. KLU in place of Sparse 1.3 cut a 4 ns run of the front end with
  five slicers from 106 s to 77 s, and a 2 ps step ceiling with ``reltol=2e-3`` cut its time points
  by 37%. The phase probe was shortened to 60 bits by starting from a converged operating point,
  so the bias needs no start-up time in the run.
