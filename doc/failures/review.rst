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
  clock edge at ``hcode`` 0 coincides with I and its release hop from the Qb divider costs the
  extra cycle. Its word boundaries, and so the bits of each monitor word, lie one cycle later than
  the data words'. The data streams are aligned with each other (the odd bit n follows the even
  bit n in the same word), and no partner jumped by more than one bit between steps.
- The fix belongs to the logic or to the divider chain, not to the monitor path: either the sweep
  compares the monitor word with the data delayed by one even bit (candidates even n + 1,
  odd n + 1 and even n + 2 in terms of the words as captured), or the monitor divider starts on
  the same count as the I divider.
- The three runs of that bench were built minutes apart while ``pi_core``, ``clk_div`` and
  ``demux14`` were still being edited, so they used different versions of those cells. All three
  show the same one-cycle offset.
