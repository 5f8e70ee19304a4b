Review benches
==============

These notes cover the monitor-path and quadrant-crossing benches, which run the transistor cells
of the clock, slicer, divider and demultiplexer paths together.

Monitor words one cycle behind the data words
---------------------------------------------

In the monitor-path bench at typical (transistors, ``hcode`` held one 750 MHz word a step, run
``build/review/monitor_typical_transistor_h1``), every captured monitor bit at ``hcode`` 0 matched
the even bit n + 1 of the data word captured on the same clk1p5 edge, not the even bit n. Stepping
up, the partner moved to the odd bit n + 1 at ``hcode`` 14 and to the even bit n + 2 at ``hcode``
46, and it stayed on the even bit n + 2 from 63 down to 48. So from ``hcode`` 14 upwards none of
the sweep's three candidates (even n, odd n, even n + 1) is the bit that the monitor sampled, and
each of them disagrees with two to seven of the eight monitor bits of a word. The sweep would read
the odd eye and the right half eye as closed, which is the failure that the partner choice was
meant to remove.

- Cause: the monitor divider's count starts one 6 GHz cycle after the data dividers', because its
  clock edge at ``hcode`` 0 follows I by the M core's delay, less than a cycle, and its release
  hop from the Qb divider costs the extra cycle. Its word boundaries, and so the bits of each
  monitor word, lie one cycle later than the data words'. The data streams are aligned with each
  other (the odd bit n follows the even bit n in the same word), and no partner jumped by more
  than one bit between steps.
- Fix: the monitor divider now starts on the same count as the I divider. The lane releases it
  from ``rst_qb | b`` of the Qb divider, one cycle before ``rst_qb`` (the divider design notes,
  monitor words one cycle behind the data words). The sweep below shows the result.
- The three runs of that bench were built minutes apart while ``pi_core``, ``clk_div`` and
  ``demux14`` were still being edited, so they used different versions of those cells. All three
  show the same one-cycle offset.

Monitor path after the release fix
----------------------------------

The same bench, with the cells of the fix, stepped ``hcode`` from 0 to 63 and back to 0 one code
at a time at each corner (transistors, runs ``build/digital/monitor_<corner>``). In every run the
partner moved from the even bit n to the odd bit n and then to the even bit n + 1 on the way up,
and back on the way down, one bit at a time.

======================================  ===========  ===========  ===========  ===========
figure                                  typical      slow         slow_cold    fast
======================================  ===========  ===========  ===========  ===========
partner changes going up (hcode)        10, 42       5, 35        5, 35        7, 39
partner changes going down (hcode)      39, 7        34, 3        34, 3        34, 4
largest partner step (bits)             1            1            1            1
partner jumps                           0            0            0            0
codes outside the three candidates      0            0            0            0
data errors (bits)                      0 of 544     0 of 544     0 of 544     0 of 672
smallest retiming margin (ps)           158.9        155.4        156.2        160.4
stream and side of that margin          de hold      de hold      de hold      de hold
monitor setup margin, smallest (ps)     315.2        308.3        307.1        304.7
M clock after I at hcode 0 (ps)         34.1         36.6         36.4         34.3
transient runs                          1            1            1            2
CPU time, probe and sweep (s)           2053         1984         2075         3618
======================================  ===========  ===========  ===========  ===========

The smallest retiming margin over the four corners is 155.4 ps (slow), so every corner keeps
the 150 ps. It is the hold side of the data words (de hold), the time from the clk1p5 rising
edge at the retiming flops to the next I word change, which the divider's clk1p5 delay sets
whatever the ``hcode``. The monitor's setup side is smallest at ``hcode`` 63 and stays above
300 ps. The fast figures include its first transients, which stopped on a collapsed time step
and were rerun (see below), and the second release and ramp of its two runs. The sweep covers
544 to 672 data bits against the bits sent, with no error.

Monitor-path bench cost
-----------------------

The bench first held each code for one 750 MHz word (8 monitor bits a code) and cost about
1.9 CPU hours at typical in two runs. It now holds each code for two 6 GHz cycles, so each code
gives two monitor bits and the sweep gives 254 scored bits in 127 steps of one code. The partner
at each code is judged over a window of four codes either side, about 18 bits, and a jump is
still caught as a move of more than one bit between neighbouring codes. The retiming margins are
taken at every clk1p5 capture of the run on the data even, data odd and monitor streams, so
``hcode`` 0 and 63, where the window is tightest, are covered. The data streams are still
compared with the bits sent. By default the whole sweep runs as one transient of 51 ns, about
34 CPU minutes at typical, and the corners run as separate processes, two at a time. The fast
corner ran as two transients of 34 ns side by side (``--segments 2 --jobs 2``), which costs more
CPU time for the second release and ramp but ends sooner. At fast the transient first stops
about 0.5 ns into the run with a collapsed time step at the bias node ``nbias``, and the bench
then reruns it with a 2 ps step ceiling instead of 3 ps.

The per-code column of the logic's own choice now rests on two bits a code and mostly holds
the previous choice. It is for reading only and takes no part in the figures above.

The bench can also pass the codes where the partner cannot change at one code a cycle and score
only codes near the predicted changes (``--zone-codes``), predicted from the M clock's offset
against I in the probe run. At typical that prediction (codes 2.9 and 34.9) missed the changes
found (10 and 42) by seven codes, more than the five-code zone we had planned, because the
monitor slicer's decision instant and the data edges at the slicers differ from the clock
edges. Scoring every code at two bits also costs less than scoring zones at four bits (51 ns
against 55 ns of transient), so every code is scored by default.
