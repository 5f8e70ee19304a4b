rx_logic
========

Design
------

``rx_logic`` is the synthesisable SystemVerilog of the lane, one module a file in ``rtl/``. It takes
the five 4-bit demultiplexer words on clk1p5, runs the loops and searches on a 16-bit word at
750 MHz and holds the code registers that drive the analog. A flop on clk1p5 divides it by two
to make clk750, and ``deser2`` pairs two clk1p5 cycles into one word, the first cycle in the
low half. The word changes as clk750 falls, so the 750 MHz registers take it a whole clk1p5
cycle after it settles.

The word registers are clocked by clk1p5 with an enable, and clk750 comes out of a flop on the
same clock, so a timing flow sees paths from clk1p5 into clk750. Setup is checked against the one
clk1p5 cycle (667 ps) from a falling clk750 edge to the next rising one. The word never changes
on a clk1p5 edge where clk750 rises, so a hold check on that edge pair is a false path and must be
removed by a constraint rather than by delay cells.

=============== ============================================================================
module          job
=============== ============================================================================
``deser2``      clk750 and the 2:1 stage, 16 data, 16 edge and 8 monitor bits a word
``cdr_filter``  Alexander votes, majority, proportional and integral paths, 6-bit ``pi_code``,
                slip flag
``offset_trim`` 6-bit successive approximation of the four data and edge trims, then the monitor
``rdac_cal``    straight and crossed searches over ``icode``, interpolated flips, failure flag
``prbs_check``  self-synchronising PRBS7 checker with a saturating error count
``eye_sweep``   partner choice per column and disagreement count per point
``sequencer``   reset, trims, calibration, lock, check and sweep, each with a time-out
``regs``        register port, control and configuration registers, registered read data
``bc_serial``   marker detection, slot timing and one buffered frame on the open-drain line
``rx_logic``    the top, with the analog code registers and their Gray outputs
=============== ============================================================================

Reset
-----

``rst_n`` is the power-on reset and never reaches the dividers. The analog code registers
(``pi_code``, ``hcode``, ``vcode``, ``icode``, the five trims, ``msel`` and ``cal_short``), their
Gray outputs, the back-channel driver ``bc_pull`` and the clk750 flop are reset asynchronously by
``rst_n`` itself, so a chip in reset never pulls the shared line. Every other register is reset
by a two-flop synchroniser on clk750 that asserts with ``rst_n`` and releases on the second clk750
edge after it, so ``reg_rdata`` and ``status`` are known while clk1p5 is stopped too. The code
registers take their loads from logic that is still in reset for those two edges, so a release
close to a clock edge cannot move a code. Register writes are accepted from the third clk750
edge after the release of ``rst_n``.

In the chip ``rst_n`` rises while clk1p5 is still stopped, and the dividers start it afterwards.
No register relies on a clock edge during reset, so every output is known in that order as well as
with clk1p5 running before the release.

Code changes
------------

A code that the logic writes (``vcode``, ``hcode``, the trims, ``icode``, ``msel`` or
``cal_short``) reaches the slicers' decisions about three clk1p5 cycles after its register, through
the RDAC's settling and the demultiplexer. The first word that the 750 MHz logic takes wholly with
the new code is then the third after the change. ``offset_trim``, ``rdac_cal`` and ``eye_sweep``
therefore discard two words (DISCARD_WORDS) after every code change and count only the words after
them. With one discarded word the first counted word is sliced entirely with the old codes, which
moves a sweep point by up to 8 disagreements and a trim or a flip by a code or a sixteenth.

``hcode`` moves one code a word towards its goal and never wraps, whether the goal comes from the
sweep, from the reset step or from a register write in manual mode. At a new column of the sweep it
moves on the same clk750 edge as the column's first ``vcode``, so the same two words cover both.

CDR
---

Each word gives up to 16 Alexander votes, with the next word's first data bit closing the last
pair. The majority sets ``dir`` to +1 (early, so the code must rise), -1 or 0. The phase register
P holds 16 bits in units of 1/1024 step and wraps every 64 steps, and ``pi_code`` is its top six
bits.

=========================== ====================================================
figure                      value
=========================== ====================================================
proportional gain KP        128/1024 step a word (1/8 step)
integral gain KI            1/1024 step a word, each word
integral range              +-2047/1024 step a word (300 ppm needs about 0.15)
update order                I = sat(I + KI dir), then P = P + KP dir + I
latency                     4 words
=========================== ====================================================

The latency is counted from the clk1p5 edge that takes the first half of a word to the edge at
which its vote reaches ``pi_gray`` and ``pq_gray``, eight clk1p5 edges later. The votes are
registered one word after the word (they need the next word), the phase one word later and the
code with its Gray outputs one word after that. The loop runs from the lock step on and keeps
tracking after the sequence ends. While it is open, P follows ``pi_code`` and I is cleared.
CDR hold freezes both.

Slip flag
---------

The five dividers are aligned only by ``rst_n``. A missed or doubled pulse moves that stream's
words by one 6 GHz cycle (one bit of its 4-bit word) for good, so the logic flags it and the system
retrains the lane through ``rst_n``.

An edge sample between two equal data bits must equal them. While the loop tracks a locked lane
(locked set, the loop closed, neither manual mode nor CDR hold), ``cdr_filter`` counts the edge
samples of each word that differ from two equal neighbours, over the same 16 pairs as the votes.
It sums them over blocks of 64 words and sets the slip flag (STATUS bit 12) once a block reaches
32. Only ``rst_n`` clears the flag, since only a power-on release realigns the dividers.

- The flag rises within 131 words of the first slipped word. A slipped data or edge stream breaks
  the rule on about two samples a word, so a block holding 16 or more slipped words reaches 32,
  and the next whole block does in any case. That is 128 words, and the vote, flag and read
  registers add 3. The model's words at typical gave 1.95 to 2.05 a word for each of the four
  streams slipped, 4 steps either side of lock (``tests/test_logic_slip_model.py``).
- The flag never rises on clean data, because at lock an edge sample between two equal bits lies
  half a bit away from the transitions, where the two equal bits hold the signal well clear of
  the threshold. The same test found no such sample in 150 words at each ``pi_code`` within 6
  steps of lock, and the flag needs one in 16 of the samples between equal bits. The logic bench
  saw no flag in 5,120 clean words after training and none at +-300 ppm (cases n and f).

The flag catches a slip of ``de``, ``do_``, ``ee`` or ``eo`` against the other three. It does not
catch a slip of the monitor stream, which the votes never read (the sweep's partner choice absorbs
or shows it), a slip while the lane is not locked, in manual mode or in CDR hold, or a slip on
data that has no two equal bits in a row. A slip of the I divider also moves clk1p5 and has not
been simulated.

Sequencer
---------

A write of CONTROL with the start bit runs the steps below in order. A step that runs 2^TIMEOUT
words (2^20 after reset, 1.4 ms) sets the timeout flag and the step's number, puts the step's own
codes back to their reset values and ends the sequence. In the sweep the count is held at zero
while a point counts, from the clk750 cycle that applies its codes to its last word, so a point
never times out however long it is. The waits between points (for the frame buffer and for
``hcode`` to return) are timed from the end of the last count, so a sweep whose frames cannot go
out still times out. The sequence never touches the dividers, and the logic has no output that
could. Whenever it ends, ``msel`` and ``cal_short`` return to 0 and ``vcode`` to 64, and the done
flag is set.

==== ============= ================================================== =======================
step name          codes and action                                   words
==== ============= ================================================== =======================
1    reset         flags cleared, trims 32, icode 25, vcode 64,       1 + hcode
                   msel 0, cal_short 0, hcode stepped down to 0
2    trim          cal_short 1, msel 0, four trims searched at once   290
3    monitor trim  cal_short 0, msel 3, vcode 64, trim_m searched     290
4    calibration   msel 1 with vcode 127, then msel 2 with vcode 0    590
5    lock          cal_short 0, msel 0, CDR closed                    1024 or more
6    check         PRBS7 over 2^CHECK_WORDS words after 2 seed words  2^CHECK_WORDS + 3
7    sweep         when CONTROL bit 1 is set                          per point, see below
==== ============= ================================================== =======================

The state field and the timed-out step use these numbers, and 0 is idle.

- Trims count the ones of each slicer over 32 words (256 decisions) after the two discarded
  words, keep a bit when the count is above 128, and then compare the final code c with c + 1. A
  tie keeps c.
- Calibration finds the last unflipped code c - 1 of each search by successive approximation
  and measures the counts at c - 1 and c again. The flip is interpolated in sixteenths as
  round(16 a / d) with halves up, where a is the count at c - 1 beyond 128 and d the count step
  to c, limited to 0 and 16. The two flips go to CAL_C1 and CAL_C2 and ``icode`` becomes
  (F1 + F2 + 16) / 32 in sixteenths. A search that ends on code 0 or 63 sets cal_fail, ``icode``
  stays at 25 and the sequence goes on to lock.
- Lock is declared at the end of a 256-word block, counted from the first word of the step, once
  the loop has run 1024 words, the sum of ``dir`` over that block lies within +-16 and at least 64
  of its words carry a majority. A loop that tracks a frequency offset dithers, so its block sum
  stays near zero, while a loop still pulling in gives one sign on nearly every word. Data without
  transitions gives no votes at all, and the last condition keeps it from passing for lock.
- The sweep steps ``hcode`` from 0 to SWEEP_HLAST. The monitor clock follows I by 34 to 37 ps at
  ``hcode`` 0, the M core's delay (monitor-path bench, transistors, runs
  ``build/digital/monitor_<corner>``), and by 2.6 ps more a code, so the data clock's phase lies
  near ``hcode`` 50 to 51 of the map. At each column it first counts the monitor against the three
  partner candidates at ``vcode`` 64 and keeps the one with the fewest disagreements (the
  earlier one in a tie), unless all three exceed a quarter of the comparisons. It then counts
  every ``vcode`` from 0 in steps of 2^SWEEP_VSTEP over 2^SWEEP_WORDS words and hands each point
  to the back channel, waiting while the frame buffer is full. Each count, the partner choice's
  included, takes 2^SWEEP_WORDS + 5 words from its codes to its decision. The candidate counts
  hold 24 bits, so the quarter test is exact up to SWEEP_WORDS 20. The sweep ends with ``hcode``
  stepped back to 0 and its last frame sent.

Manual mode (CONTROL bit 2) stops the sequence and the loop, and the code registers then take
writes. A write to HCODE sets the goal of the stepper. Outside manual mode those writes are
ignored.

Back channel
------------

A bit lasts 64 clk750 cycles. ``bc_line`` passes a two-flop synchroniser, and a low of 768 cycles
(12 bit times) or more is a marker. Slot k (``chip_id``) starts 4 + 64 k bit times after the
marker's rising edge, and the chip is silent until it has seen its first marker. A frame goes out
in the slot when the buffer holds one:

======================= ====
field                   bits
======================= ====
start (0)               1
chip_id                 4
hcode                   6
vcode                   7
count                   16
CRC-8, 0x07 from 0xFF   8
======================= ====

Each field is sent MSB first, and a release bit (1) follows every eight frame bits, so a frame
takes 47 bit times of its 64. A 0 pulls the line. The buffer empties only when the whole frame
has gone out, so a frame cut by a marker is sent again in the next slot.

Ports
-----

=============================================== ===== ===== ====================================================
port                                            dir   width function
=============================================== ===== ===== ====================================================
clk1p5                                          in    1     word clock from the I divider, stopped in reset
rst_n                                           in    1     power-on reset, asynchronous assert
de, do\_, ee, eo, mon                           in    4     demultiplexer words, index 0 first in time
chip_id                                         in    4     back-channel slot
bc_line                                         in    1     shared line as seen here, 1 released
bc_pull                                         out   1     pulls the shared line low, reset to 0
reg_addr                                        in    8     register address, on clk750
reg_wdata                                       in    16    write data
reg_we                                          in    1     write strobe, one clk750 cycle
reg_rdata                                       out   16    read data of reg_addr, registered
pi_gray, pq_gray, h_gray                        out   6     Gray codes of pi_code, pi_code + 16 and hcode
vcode                                           out   7     RDAC code, binary
icode                                           out   6     current DAC code, binary
trim_de, trim_do, trim_ee, trim_eo, trim_m      out   6     slicer trims, binary
msel                                            out   2     monitor input select
cal_short                                       out   1     CTLE2 input short for offset trim
clk750                                          out   1     clk1p5 / 2
status                                          out   8     sweep_done, locked, timeout, cal_fail, done, state
=============================================== ===== ===== ====================================================

Registers
---------

All registers are 16 bits wide and a read returns the live value one clk750 cycle later.

===== ============= ======= ==========================================================================
addr  name          access  bits
===== ============= ======= ==========================================================================
0x00  CONTROL       RW      0 start (clears itself), 1 sweep after check, 2 manual, 3 CDR hold
0x01  STATUS        RO      2:0 state, 3 done, 4 cal_fail, 5 timeout, 6 locked, 7 sweep_done,
                            11:8 step that timed out, 12 slip (held until ``rst_n``)
0x02  PI_CODE       RW/RO   5:0, written in manual mode only
0x03  HCODE         RW/RO   5:0, the stepper's goal in manual mode, data phase near 50 (Sequencer)
0x04  VCODE         RW/RO   6:0
0x05  ICODE         RW/RO   5:0
0x06  TRIM_DE       RW/RO   5:0, then TRIM_DO, TRIM_EE, TRIM_EO and TRIM_M up to 0x0A
0x0B  ANALOG        RW/RO   1:0 msel, 2 cal_short
0x0C  PRBS_ERRORS   RO      mismatches of the last check, saturating
0x0D  SWEEP_WORDS   RW      4:0 log2 of words a sweep point, reset 16
0x0E  TIMEOUT       RW      4:0 log2 of words a step may take, reset 20
0x0F  CHECK_WORDS   RW      4:0 log2 of words of the check, reset 12
0x10  CAL_C1        RO      straight flip in sixteenths of a code
0x11  CAL_C2        RO      crossed flip in sixteenths of a code
0x12  SWEEP_HLAST   RW      5:0 last hcode of the sweep, reset 63
0x13  SWEEP_VSTEP   RW      2:0 log2 of the vcode step, reset 0
0x14  PARTNER       RO      1:0 partner of the current column, 0 even n, 1 odd n, 2 even n + 1
===== ============= ======= ==========================================================================

Results
-------

We ran these on the RTL as described here (two discarded words, the sweep's time-out held while a
point counts and the slip flag). The synthesis is the generic Yosys mapping, not the kit's cells,
and it gives no timing.

================================================================ ==========================================
check                                                            result
================================================================ ==========================================
Verilator 5.046 ``--lint-only -Wall`` (``make rtl-lint``)          no warning, one waiver (unused write data)
Yosys 0.69 ``read_slang``, ``proc`` and ``check -assert``          0 problems
Yosys ``synth -top rx_logic``                                    7,102 cells, 914 flip-flops
reset test in Icarus 13 (``python -m riceye.logic_reset``)         0 of 90 output bits ever unknown, in
                                                                 both orders of clock and reset
logic testbench on the model (``python -m riceye.logic_bench``)    14 of 14 cases pass, 11.5 CPU minutes
================================================================ ==========================================

The reset test runs twice, each time from a fresh simulation. Both runs hold ``rst_n`` low for
10 ns with clk1p5 stopped and sample every output bit 20 times. The first run then starts clk1p5
and releases ``rst_n`` four cycles later. The second runs in the chip's order: it releases
``rst_n`` with clk1p5 still stopped, samples 20 more times and only then starts clk1p5, as the
dividers do. Each run then samples every output bit at each falling clk1p5 edge for 4,000 cycles,
with PRBS7 on every stream, a start of the sequence (with TIMEOUT 9, so lock times out within the
window) and a read of every register address. The test counts an output bit that is ever x or z
in any window of either run (unknown_outputs). Its own tests show that a Gray output register left
without its reset is counted (6 bits), that a clk750 flop reset only by a clock edge is counted in
the chip's order and not in the other, and that a missing testbench, a report without its figures
or a broken build fails the command.

The sequence, the searches, the sweep and the back channel are checked by the logic testbench,
which closes the loops around the lane model in Icarus. Its run above used the RTL as described
here. The place-and-route flow and its timing are not covered here.
