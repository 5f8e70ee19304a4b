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
```

## Results

Figures below are from the runs named beside them. "Transistors" means the lane or block netlist of
kit devices in ngspice. No figure here comes from the model yet.

| figure | value | limit | from | run |
| --- | --- | --- | --- | --- |
| PRBS7 errors, typical | 0 in 144 bits compared (186 sent) | 0 errors, at least 127 bits | transistors | `make lane`, typical, run `full3` |
| inner eye height at the CTLE output, typical | 83.9 mVppd | at least 40 mVppd | transistors | `make lane`, typical, run `full3` |
| energy per bit with the monitor running, typical | 0.44 pJ/bit (7.6 mA from 0.70 V) | at most 1.5 pJ/bit | transistors | `make lane`, typical, run `full3` |
| PRBS7 and inner eye at every corner, wire loads 1x / 2x | 0 errors in 144 bits everywhere; eye 83.9 / 84.2 (typical), 87.9 / 90.8 (slow), 96.5 / 96.7 (slow_cold), 67.6 / 67.5 (fast) mVppd | 0 errors, at least 40 mVppd | transistors | `signoff run signoff/lane.toml` in CI at commit a24c03a |
| energy per bit at the other corners | 0.38 (slow), 0.29 (slow_cold), 0.55 (fast) pJ/bit | the row is set at typical | transistors | same CI run |
| sampling code, typical | `pi_code` 11, decision 4.07 ps after the clock pin, placed within 1.2 ps of the eye centre | | transistors | `make lane`, typical, run `full3` |
| devices in `rx_lane` | 2,668 | | netlist | count of `cells/` with every subcircuit expanded |
| channel loss at 6 GHz | 16.00 dB (2.49 dB at DC, 11.61 dB at 3 GHz) | 16 dB | model | `make channel` |
| interpolator quadrant crossings (15/16, 31/32, 47/48, 63/0, both ways, 8 launch times, 0 to 10 ps bit skew) | 0 added or lost clock edges, 0 divider slips | none | transistors | `make review-interpolator`, typical, run `quadrant_final` |
| monitor path, `hcode` 0 to 63 and back | partner moves one bit at a time (even n+1, odd n+1 from 12, even n+2 from 45, and back at 44 and 12), 4 changes, no jump; 0 data errors in 2,464 bits; smallest retiming margin 157.3 ps | retiming margin at least 150 ps | transistors | `make review-monitor`, typical, run `monitor_final` |

Run `full3` is the whole transistor lane at commit 01637a9, 186 bits at typical without mismatch,
and cost about 17 CPU minutes with its phase probe and the slicer's decision bench.
The slow, slow_cold and fast corners and the doubled-wire study run in CI through `signoff run`,
where the lane bench costs about 29 minutes of wall time for its eight points on 8 cores. These
first-cut figures carry no mismatch, and the sampling code comes from the stand-in described
below, not from a CDR. Block figures are in the block notes
listed below, each with its own bench and corners.

The eye at the CTLE output at typical, from run `full3` (written by `python -m riceye.lane --plot`):

![CTLE-output eye at typical](doc/eye_typical.png)

The channel's differential loss, written by `make channel`:

![Channel loss](doc/channel_loss.png)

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
| lane top | `rx_lane` | instantiates the blocks above, with the CTLE-to-slicer and RDAC route loads |
| channel | `channel/channel.sp` | [doc/channel.rst](doc/channel.rst), generated by `make channel` |

Design failures met so far, with cause and fix, are in `doc/failures/`. The review of the plan and
the test or run that covers each case are in `doc/design_review.rst`.

## Use

Two commands do all the set-up. Each creates the Python environment in `.venv` on first use.

| command | what it does |
| --- | --- |
| `make lane` | runs the transistor lane at typical (`CORNER=slow` and so on for others) and prints its PRBS result, eye height and energy |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`signoff` is a tool that the project needs, installed on the machine (`signoff help`). Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list
in `signoff/pending`, which CI prints.

Other targets: `make lane-behavioural` closes the lane on the behavioural test views of
`tests/behavioural/`, `make channel` regenerates the channel netlist and its loss plot, and
`make review-monitor` and `make review-interpolator` run the two review benches below (each takes
`CORNER=`). The monitor review bench simulates about 230 ns of the monitor path in four runs and
costs about 1.9 CPU hours at typical, so it is a make target outside CI.

The monitor words lie one 6 GHz cycle behind the data words, because the monitor divider starts
one cycle later in phase. The sweep's partner candidates are therefore even n+1, odd n+1 and
even n+2 of the words as captured. The logic that makes this choice is not written yet.

## Lane bench

The lane bench (`python -m riceye.lane`) sends PRBS7 at 12 Gb/s from a bench transmitter (500 mVppd
into a matched 100 ohm load from 50 ohm on each side, 25 ps edges, common mode 0.45 V) through
`channel/channel.sp` into `rx_lane`. Bench quadrature clocks at 6 GHz enter through 50 ohm with 25 ps
edges, IREF is 20 uA, and VREF is 63.5 mV through 1 kohm. The monitor runs at `hcode` 32 and
`vcode` 64 with `icode` 25. All trims sit at mid code, and the lane carries no mismatch yet.

Until the logic exists, the sampling code does not come from a CDR. The bench takes it from the
decision instant measured on the slicer at the same corner (`benches/slicers/decision.py`) and from
the CTLE's pulse response, which a short run of the same lane at code 0 gives by a least-squares fit
to the bits sent. The code puts the data slicers' decision instants at the widest peak-distortion
eye of that pulse response. The lane run then compares the demultiplexer words of both data
streams, retimed on `clk1p5`, with the bits sent, and reports the inner eye height of the CTLE
output at the decision instants and the supply energy per bit over the compared window.
