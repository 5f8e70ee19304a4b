# riceye

riceye is the receiver slice of a 12 Gb/s NRZ intra-panel link for a display source-driver chip, on the
ASAP7 predictive kit at 0.7 V. It takes the pad pair after a chip-on-film and glass channel of 16 dB loss
at 6 GHz, equalises it in a two-stage CTLE, and slices it at half rate with StrongARM data and edge
slicers clocked by CML phase interpolators. A fifth slicer with its own interpolator and a
range-calibrated threshold RDAC forms an on-chip eye margin monitor, so the lane can report its own eye.
Circuits are hand-written SPICE on the kit's BSIM-CMG devices, the logic is SystemVerilog, and the
statistical model is Python.

## Block diagram

```
 pads    rx_term   CTLE1    CTLE2            +--> strongarm data even (I)  --> demux14 --+
 inp --+--/\/\--+-->|>--+--o/o-->|>--+-------+--> strongarm data odd  (Ib) --> demux14 --+
 inn --+--/\/\--+   mute    short    |       +--> strongarm edge even (Q)  --> demux14 --+--> d<19:0>, clk1p5
       150 fF    vcm_ac (2 pF)       |       +--> strongarm edge odd  (Qb) --> demux14 --+
                                     +--> mon_mux --> strongarm_mon (M) --> demux14 -----+
                         vref --------------^           ^ refp/refn <-- rdac <-- idac <-- bias_gen (IREF)
 ckip/ckin, ckqp/ckqn --> clk_rx --> pi_core I, pi_core Q --> pi_core M (between I and Q)
                                     --> cml2cmos (I, Ib, Q, Qb, M) --> slicers and clk_div chain I, Q, Ib, Qb, M
 ctlep, ctlen --50k--+--50k-- vmid (1 pF) --> rdac centre and the vmid test pin
 d<19:0>, clk1p5 --> rx_logic: deser2, cdr_filter, offset_trim, rdac_cal, eye_sweep, prbs_check, sequencer,
                     regs, bc_serial --> Gray pi/pq/h codes, trims, icode, vcode, msel, cal_short, bc_pull
```

## Results

Figures below are from the runs named beside them. "Transistors" means the lane or block netlist of
kit devices in ngspice, "model" the statistical model on block tables measured on transistors at the
same corner, and "RTL" the logic in Icarus. Every model rate is an estimate that assumes 1 mV rms
slicer noise and 1 ps rms random jitter.

| figure | value | limit | from | run |
| --- | --- | --- | --- | --- |
| PRBS7 errors, typical, data streams | 0 in 128 bits compared (170 sent) | 0 errors, at least 127 bits | transistors | lane bench at typical, seed-1 draw, trained codes, run `final` |
| PRBS7 and eye at every corner, wire loads 1x / 2x | 0 data and 0 edge errors in 128 / 64 bits at all eight points; eye 81.6 / 80.7 (typical), 80.0 / 78.0 (slow), 88.7 / 89.3 (slow_cold), 66.4 / 67.2 (fast) mVppd | 0 errors, at least 127 bits, at least 40 mVppd | transistors | whole CI run at commit c02c07d, seed 1, trained codes |
| PRBS7 and eye at the slow corners with rscale 0.8 and cscale 0.9 | 0 data errors in 128 bits at both; eye 27.9 (slow) and 38.8 (slow_cold) mVppd, under the 40 and listed | 0 errors, at least 40 mVppd | transistors | same run |
| model against transistors at every corner, wire loads 1x / 2x | 0.8 / 0.7, 3.3 / 3.4, 0.2 / 0.04, 2.9 / 3.0% | at most 20% | model and transistors | same run |
| slicer residual offset after the logic's trim, worst of 32 seeds, wire loads 1x / 2x | data 0.61 / 0.62, 0.48 / 0.48, 0.48 / 0.57, 0.73 / 0.70; edge 0.62 / 0.54, 0.57 / 0.58, 0.48 / 0.50, 0.82 / 0.75; monitor 0.59 / 0.51, 0.49 / 0.42, 0.47 / 0.45, 1.13 / 1.13 mV (typical, slow, slow_cold, fast) | at most 12 mV | transistors | `slicer` bench in the whole CI run at commit 1ead7af |
| trim range over untrimmed offset sigma, smaller side, smallest of the data, edge and monitor slicers over the lane's 32 seeds, wire loads 1x / 2x | 5.01 / 5.01, 4.16 / 4.15, 4.19 / 4.17, 6.09 / 6.08; largest trim step 1.13, 0.95, 0.93, 1.47 mV. Over more draws the monitor's trim covers less than 4 sigma at slow_cold | at least 4 (the specification's +-4 sigma is for the data and edge slicers); steps at most 1.5 mV | transistors | same run |
| kickback on the CTLE net, all five slicers clocking, wire loads 1x / 2x | 0.35 / 0.32, 0.26 / 0.24, 0.26 / 0.24, 0.47 / 0.43 mV | at most 3 mV | transistors | same run |
| RDAC span error, INL and DNL after calibration, worst of 32 seeds, 16 points (four corners, rscale 0.8 and 1.2, wire loads 1x and 2x) | at most 1.00%, 0.70 LSB and 0.015 LSB; calibration 0.50 to 1.02 codes from the best code, every calibrated code inside codes 3 to 57 with at least 2 codes to spare | 2%, 1 LSB, 0.5 LSB | transistors | `rdac` bench in the whole CI run at commit 1ead7af (RDAC bench notes and doubled-wire study) |
| energy at the other corners | 0.41 (slow), 0.32 (slow_cold), 0.60 (fast) pJ/bit | the row is set at typical | transistors | same run |
| edge and monitor streams, typical | edge 0 errors in 64 where the neighbours agree; monitor 1 in 64 against the even data bits at `hcode` 0 | printed only | transistors | run `final` |
| inner eye height at the CDR's decision instants, typical | 81.0 mVppd | at least 40 mVppd | transistors | run `final` |
| model against transistors, eye height on the same bits and instants, typical | 81.8 against 81.0 mVppd, 1.0% | at most 20% | model and transistors | run `final` |
| energy per bit with the monitor running, typical | 0.47 pJ/bit | at most 1.5 pJ/bit | transistors | run `final` |
| codes found by training on the model, typical | `pi_code` 61, trims 39, 31, 38, 31, 39 (de, do, ee, eo, m), `icode` 25, no calibration flag | | RTL on the model | run `final` |
| reported eye against statistical eye, height | +1.17, -0.17, -0.17, -1.34% (typical, slow, slow_cold, fast) | within 10% | model | model bench in the whole CI run at commit 1ead7af |
| reported eye against statistical eye, width | -0.044, -0.045, -0.028, -0.075 UI | within 0.12 UI | model | same run |
| jitter tolerance at 4 MHz, +300 ppm, estimated 1e-9 | 0.508, 0.492, 0.508, 0.531 UIpp | at least 0.3 UIpp | model | same run |
| eye width at an estimated 1e-12 (stretch) | 0.817, 0.818, 0.804, 0.812 UI | at least 0.3 UI | model | same run |
| logic testbench | 14 of 14 cases pass, 10.1 CPU minutes | 0 failures | RTL on the model | `logic` bench in the whole CI run at commit c02c07d |
| reset test, clk1p5 stopped in reset and started only after `rst_n` rises | 0 unknown bits of 90 outputs in either order | 0 | RTL | same run |
| RTL lint and synthesis | Verilator `-Wall` clean, Yosys `check -assert` clean, 7,139 generic cells, 921 flops | | RTL | `make rtl-lint` at commit c02c07d |
| worst setup and hold slack after routing, slow / fast corner, 5% derate | setup 0.029 / 0.245, hold 0.033 / 0.013 ns | at least 0 | flow | `flow` bench in the whole CI runs at commits c02c07d and 1a156e2, which gave the same figures (OpenROAD, asap7, 4 threads, 4,432 CPU s and 3,398 s of wall time under the load of the run at 1a156e2) |
| detailed-route violations | 0 | 0 | flow | same runs |
| routed logic: standard cells, area, power from the flow's report (slow / fast) | 9,209 cells, 1,110 um2, 0.51 / 0.82 mW | | flow | same runs |
| planted faults caught | 4 of 4: the CDR vote sign in the RTL, the interpolator's decode swap, the slicer trim's polarity, the `bc_line` bound written in ns in the SDC | 4 of 4 | RTL, transistors, flow | faults stage of the whole CI run at commit 1a156e2 (2,326 s) |
| interpolator INL at `clki` and least swing | 0.43, 0.85, 0.46, 0.98 steps; 0.388, 0.330, 0.334, 0.399 V | 1 step, 0.3 V | transistors | `benches/clocks/pi_phase.py` at each corner |
| interpolator INL in the model bench's tables | 0.36, 0.94, 0.42, 0.89 steps (its decks take the lane's clocks and run at a 5 ps step ceiling, 3 ps at fast) | 1 step | transistors | model bench in the whole CI run at commit 1ead7af |
| monitor path, `hcode` 0 to 63 and back | partner even n, odd n, even n + 1 at every corner, no jump; smallest retiming margin 158.9, 155.4, 156.2, 160.4 ps | at least 150 ps | transistors | `make review-monitor` at each corner |
| held demultiplexer output excursion | 1.7, 1.2, 1.3, 2.4 mV | at most 10% of the supply | transistors | `benches/digital/streams.py` at each corner |
| current DAC current sigma over 32 seeds | at most 0.95% | at most 1% | transistors | `benches/rdac/idac_mismatch.py` at each corner |
| channel loss at 6 GHz | 16.00 dB (2.49 dB at DC, 11.61 dB at 3 GHz) | 16 dB | model | `make channel` |

Run `final` is one lane point as sign-off runs it (`python -m riceye.lane` at typical): the block
characterisation for the corner and the seed-1 draw (392 CPU s), training on the model (11 CPU s) and
one transient of 170 bits (609 CPU s, 6,177 time points), 16.9 CPU minutes in all on a loaded
machine, against 12 planned. In the whole CI run at commit 1a156e2 (2 ps step ceiling, 1.5 ps at
fast) a lane point cost 21.9 to 30.1 CPU minutes, a slicer point 8.2 to 10.1, an RDAC point 3.9 to 4.7,
a model point 6.9 to 8.8 and the flow 73.9, and the run took 128.5 minutes of wall time on 8 cores
(86.5 in the spec stage, 38.8 in the faults stage, whose flow fault reruns the flow), against the 60
of the plan and the 30 aimed at. Every point's CPU time is in the lane's failure notes. Block figures are in the block notes listed below, each with its own bench
and corners. The rows still open, with their reasons, are in `signoff/pending`.

The eye at the CTLE output at typical, from run `final` (drawn by `riceye.plots.eye`):

![CTLE-output eye at typical](doc/eye_typical.png)

The statistical eye with its bathtub at 0 mV, on the tables of run `final` (model, written by
`python -m model.report TABLES --plot`):

![Statistical eye and bathtub at typical](doc/statistical_eye.png)

Training from reset on the model of the same corner and draw, run `final` (written by
`python -m riceye.plots training`):

![Training trace at typical](doc/training_typical.png)

The channel's differential loss, written by `make channel`:

![Channel loss](doc/channel_loss.png)

Eye height, slicer residual offsets and RDAC span error, INL and DNL with wire loads 1x and 2x at
every corner, from the whole CI run at commit 1ead7af (transistors, drawn by `make wire-study`,
discussed in `doc/wire_study.rst`):

![Doubled-wire study](doc/wire_study.png)

## Blocks

| block | cell | note |
| --- | --- | --- |
| termination | `rx_term` | [doc/blocks/rx_term.rst](doc/blocks/rx_term.rst) |
| CTLE stage (used twice) | `ctle_stage` | [doc/blocks/ctle_stage.rst](doc/blocks/ctle_stage.rst) |
| bias | `bias_gen` | [doc/blocks/bias_gen.rst](doc/blocks/bias_gen.rst) |
| clock receiver | `clk_rx` | [doc/blocks/clk_rx.rst](doc/blocks/clk_rx.rst) |
| interpolator | `pi_core` | [doc/blocks/pi_core.rst](doc/blocks/pi_core.rst) |
| CML to CMOS | `cml2cmos` | [doc/blocks/cml2cmos.rst](doc/blocks/cml2cmos.rst) |
| slicer | `strongarm` | [doc/blocks/strongarm.rst](doc/blocks/strongarm.rst) |
| monitor slicer | `strongarm_mon` | [doc/blocks/strongarm_mon.rst](doc/blocks/strongarm_mon.rst) |
| monitor input mux | `mon_mux` | [doc/blocks/mon_mux.rst](doc/blocks/mon_mux.rst) |
| divider | `clk_div` | [doc/blocks/clk_div.rst](doc/blocks/clk_div.rst) |
| demultiplexer | `demux14` | [doc/blocks/demux14.rst](doc/blocks/demux14.rst) |
| RDAC | `rdac` | [doc/blocks/rdac.rst](doc/blocks/rdac.rst) |
| current DAC | `idac` | [doc/blocks/idac.rst](doc/blocks/idac.rst) |
| lane top | `rx_lane` | instantiates the blocks above, with the CTLE-to-slicer and RDAC route loads and the `vmid` sense network |
| logic | `rx_logic` | [doc/blocks/rx_logic.rst](doc/blocks/rx_logic.rst), testbench in [doc/logic_bench.rst](doc/logic_bench.rst), OpenROAD flow in [doc/flow.rst](doc/flow.rst) |
| model | `model/` | [doc/model.rst](doc/model.rst) |
| channel | `channel/channel.sp` | [doc/channel.rst](doc/channel.rst), generated by `make channel` |

Design failures met so far, with cause and fix, are in `doc/failures/`. The review of the plan and
the test or run that covers each case are in `doc/design_review.rst`. The doubled-wire study is in
`doc/wire_study.rst`, and the runs of every block's shortest bench at crossed corners (slow and cold,
fast and hot at low supply, passives against transistors) are in `doc/crossed_corners.rst`.

## Use

Two commands do all the set-up. Each creates the Python environment in `.venv` on first use.

| command | what it does |
| --- | --- |
| `make lane` | runs one transistor lane point at typical (`CORNER=slow` and so on for others): characterisation, training and the lane transient, and prints its figures |
| `make rdac-bench` | runs the RDAC and monitor-slicer bench at one point (`CORNER`, `RSCALE`, `WIRE_SCALE`) over its 32 seeds, as sign-off runs it at its 16 points |
| `make crossed-corners` | runs the blocks' shortest benches at the crossed corners of `benches/crossed/corners.toml` |
| `make test` | runs the unit tests, lints the RTL, then `signoff run` on each configuration in `signoff/` |

`signoff` is a tool that the project needs, installed on the machine (`signoff help`). Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list
in `signoff/pending`, which CI prints. The logic needs Icarus Verilog, Verilator and Yosys with
`read_slang`, cocotb from PyPI, and OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`) and KLayout, whose merge ends the
flow.

| command | what it does |
| --- | --- |
| `python -m riceye.model_bench` | the `model` bench: characterises the blocks at `SIGNOFF_CORNER` and prints the model's figures |
| `python -m riceye.logic_bench` | the `logic` bench: every testbench case and the reset test |
| `python -m riceye.characterise --corner C --folder F` | the block tables of one corner and draw |
| `python -m riceye.train --tables T --out codes.json` | the codes that `rx_logic` finds on the model of those tables |
| `make rtl-lint` | Verilator lint and Yosys synthesis of `rx_logic` |
| `python -m riceye.flow_bench` (`make flow`) | the `flow` bench: `rx_logic` through the stock OpenROAD flow for asap7, timed at the slow and fast corners |

Other targets: `make lane-behavioural` closes the lane on the behavioural test views of
`tests/behavioural/`, `make channel` regenerates the channel netlist and its loss plot, and
`make review-monitor` and `make review-interpolator` run the two review benches (each takes
`CORNER=`). The monitor review bench steps `hcode` 0 to 63 and back in one transient and costs
about 34 CPU minutes at typical, so it is a make target outside CI.

## Lane bench

The lane bench (`python -m riceye.lane`) is one sign-off point. It first measures the blocks at the
corner with the lane's own mismatch draw (seed 1, `delvtrand` from each device's instance path in
`rx_lane`, sigma 15 mV / sqrt(fins)): the front end's response, each slicer's threshold against trim
code, the slicers' decision instant, the interpolators' instants and the RDAC. It then runs
`rx_logic`'s sequence (trims, monitor trim, range calibration and lock at 0 ppm) in Icarus on the
model of those tables, and one transient of the whole lane with the codes found and the same draw.

The bench transmitter sends PRBS7 at 12 Gb/s (500 mVppd into a matched 100 ohm load from 50 ohm on
each side, 25 ps edges, common mode 0.45 V) through `channel/channel.sp` into `rx_lane`. Bench
quadrature clocks at 6 GHz enter through 50 ohm with the slope of a 25 ps edge at their crossings,
IREF is 20 uA, and VREF (63.5 mV) is centred on the `vmid` pin. `rst_n` rises before clk1p5 runs, with
`hcode` at 0 and `vcode` at 64. The bench compares the data and edge words, retimed on `clk1p5`, with
the bits sent (an edge sample counts where its two neighbours agree), checks the monitor words
against the even data bits, and measures the inner eye of the CTLE output at the data slicers'
decision instants, the supply energy per bit and the model's eye on the same bits and instants.
