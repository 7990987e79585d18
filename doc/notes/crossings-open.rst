Crossings: cases found and mended
=================================

make crossings ran each block's shortest bench and the model at the four
crossings of the ranges (doc/crossings.rst). The ring's rows hold at all four.
The bias case below has since been mended:

- bias at ss, -40 C stuck with nb at the rail, at ss with best-case passives it
  did not reach its levels within the bench's 400 ns start-up run, and its worst
  loop margin at ss, -40 C was 34.9 deg against 45 on the extracted vco (40.3 deg
  on the schematic). The start-up held itself on, and the replica loop lacked a
  zero (doc/notes/rbias-startup-cold.rst). The bias bench now starts and meets
  its margins at all four crossings.

make crossings was run again on the code of commit 47e0525, with the start-up
change and the reordered divider (doc/crossings.rst, with eight more ngspice
jobs of a CI run beside it). Every block's rows hold at all four crossings, the
ring's with at least 40.0% band overlap (ss, -40 C) and a range from 288.4 to
1,022.7 MHz at its narrowest. Only random_jitter misses there, as at the
corners (18.5 to 24.2 ps against 12 ps), and it stands in signoff/pending.

These were mended, and the benches were rerun at all four crossings with
signoff sim signoff/crossings/txpll.toml and at tt, ss and ff with
signoff/txpll.toml:

- div at ff, 1.14 V, 105 C gave 9.4 for modulus 9, 11 for 10 and 12.5 for 11.
  A stack node in div23 lifted a floating xq (doc/notes/div-hot-charge-sharing.rst).
  The divider now gives exact moduli 8 to 15 at every crossing, from 450 to
  830 MHz.
- pfdcp's operating point did not converge at ss, -40 C, because the stopped
  divider's dynamic nodes have no DC level there
  (doc/notes/pfdcp-cold-operating-point.rst). The static offset at mid-window
  is now -7.97 ps at ss, -40 C, the largest of the crossings.
- The model's filter fit departed 32% (ss, -40 C) and 47% (ff, 1.14 V, 105 C)
  from R + C1 beside C2. Both came from the bench's operating point, not from
  the filter (doc/notes/filter-fit-crossings.rst). The model now gives its
  figures at all four crossings.

With the reordered divider the loop bench locks at N = 10 at ff, 1.14 V, 105 C
(signoff sim signoff/crossings/txpll.toml loop_n10 --corner ff_hot_low, on
commit 47e0525): the settling run locks, and the ten transistor cycles hold 100
ring cycles and correct the 499.6 ps step by -448.3 ps. The model's step response
differs from the transistors' by 23.8% of the step there, above the 20% that
model_agreement holds at the three corners. Before the divider was reordered the
same run failed: the divider alternated 12 and 4 ring cycles, so no reference
edge could be placed.


Revision B at the crossings
---------------------------

make crossings was run on the design of commit fd935c9 (the quiet ring with
its Miller cap, swing reference, cascode gate line and vbp decap), and again
on the same circuit with a fifth crossing, ff_hot_high (ff, 1.26 V, 105 C);
doc/crossings.rst holds the second run (make -j4 crossings on commit
0425ab0, extracted vco and c2c, model figures from the model bench). The bias bench starts and keeps at
least 45.2 deg in every loop at all five crossings, and random_jitter, which
the specification states at tt, reads 9.6 to 10.2 ps at three of them. These
are open:

- The ring at ff, 105 C, at 1.14 V and at 1.26 V (ring_starts 0). In bands
  22 to 31 the ring grows so slowly from the bench's balanced start that it
  has not reached a full swing when the run ends. A hand run of band 31 at 0.35 V showed vbp at
  0.357 V and nrep at the swing reference (0.742 against 0.759 V), so the
  replica holds its level. The ring's swing grew from about 10 mV to 0.1 V in
  11 ns. The input pair and the latch do not scale with the band, so in band
  31 each pair carries 3.4 times band 0's current and its gain is lowest, and
  at 105 C and 1.14 V it is close to one. The gap-free range there is 397 to
  870 MHz from the bands that start, and the search picks bands 4 to 10 for
  500 to 600 MHz. A pair that scales with the band, or a wider one, is the
  fix. It was not made, because it redraws the dcell.
- phase_margin at ff, 105 C, 45.1 deg at 1.14 V and 45.3 deg at 1.26 V (the
  crossing ff_hot_high, added for this row), and 54.3 deg at ss with
  best-case passives. The replica loop is slow at 105 C, so vbp lags the
  tail current. doc/notes/rbias-vctrl-path-hot.rst has the cause and four
  failed fixes; the row stands in signoff/pending.
- random_jitter at ff, 105 C reads 14.5 ps at 1.14 V and 14.1 ps at 1.26 V.
  The specification states it at tt, where it is 10.04 ps (clean-clone CI
  run of commit 5757efc), so this is a design figure, not a row.
