Channel export: failed attempts
===============================

Whole 4-port fit with the delay on the RX side
----------------------------------------------

We first fitted the whole TX-pad-and-line 4-port with the line delay taken out of every term that touches
an RX port, and put a T line per conductor after it. The RX-end reflections then had to be advanced by twice
the delay. Their early part, which includes the line's series resistance seen from the RX end, became
non-causal, and no stable fit could follow it. A scratch fit of order 24 in the channel build folder left an
rms error of 0.51 on S33.

We now fit the reflections without any delay and only the transmissions with the delay taken out. One T line
per conductor, matched at both ends, carries the incident waves both ways, and the transmission states are
driven by the delayed waves.

DC-enforced fit with the TX pad inside
--------------------------------------

With the TX pad in the fitted network and the DC point enforced on the constant term, the S11 fit was wrong
across the band (rms error 0.89 to 0.96 in scratch runs of order 18 to 26), while the other terms fitted well.
The pad drives S11 towards -1 at high frequency, and the enforced constant pulled the whole response off.

We now write the TX pad as two real 150 fF capacitors, fit the bare line without DC enforcement, and then
move the reflection constants onto the exact DC point. This also keeps the largest singular value below 1,
which the unenforced fit missed by 0.3 to 0.8% at DC.
