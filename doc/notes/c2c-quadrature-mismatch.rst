c2c: mismatch sets the quadrature error
=======================================

The quad bench (signoff sim quad at tt with 20 mismatch samples, schematic)
starts the ring from a balanced state at 600 MHz and compares the rising edges
of the c2c outputs on s1 and s3, which become clk_i and clk_q. Every sample
started, within 0.86 to 1.61 ns. The quadrature error is +0.24 deg on average
with a sigma of 5.57 deg, so mean +- 3 sigma runs from -16.5 to +16.9 deg
against the stretch row's 4 deg. Without mismatch it reads 0.005 deg.

The ring is not the cause. Between the differential zero crossings of s1 and s3
the same samples give -0.42 deg on average with a sigma of 0.80 deg. The two
buffers differ instead. In sample 3 of the same run c2c1 takes 272 ps from its
input crossing to its output and c2c3 221 ps, and their duties are 46.6% and
50.9%. The c2c devices are 1 to 3 um wide at 0.13 um, each buffer has its own
bias from R1 and M10, and its delay of about 240 ps is a seventh of the period.
Every 4.6 ps of delay difference between the two buffers is one degree.

Nothing was changed, since the row is a stretch row and the c2c is not this
bench's cell. Larger devices in the pair and the mirrors (four times the area
halves the sigma) and a shorter delay would both help. Note that the c2c bench
judges duty without mismatch.
