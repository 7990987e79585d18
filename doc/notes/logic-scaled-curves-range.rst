Logic bench: scaled curves beyond the quiet ring's range
========================================================

The logic bench runs its lock cases at N = 10, 11 and 12 on each corner's ring
curves (tests/cases/ring_curves_*.csv) and on the same curves scaled by 0.7
and 1.25, which the plan took as the bounds of an extracted ring against the
schematic with its wire loads. Commit 668411b made the curves anew from the
quiet ring's extraction (make curves), and in the clean-clone CI run of commit
8b498f5 four of the 46 cases failed (logic_bench 12, at most 0):

.. list-table::
   :header-rows: 1

   * - Case
     - Scaled range (MHz)
     - Target (MHz)
     - Where the search ends
   * - lock_tt_x1.25_n10
     - 535 to 1165
     - 500
     - band 0, cal_fail
   * - lock_ff_x1.25_n10
     - 600 to 1330
     - 500
     - band 0, cal_fail
   * - lock_ff_x1.25_n11
     - 600 to 1330
     - 550
     - band 0, cal_fail
   * - lock_ss_x0.7_n12
     - 262 to 562
     - 600
     - band 31, cal_fail

In each the search visits the model's bands in the model's order and raises
cal_fail, which is what the logic must do when the ring can't reach the
target. What fails is the case's demand for lock: the quiet ring spans 2.2 to
1 (428 to 932 MHz at tt), where revision A spanned 3.3 to 1 (350 to 1138
MHz), because its fixed loads and tails are a larger share of the band
(fits.B0 = 13 against 31 switched units) and its frequency follows the band
with an exponent near 0.54 rather than 0.85. Revision A's curves met the
scaled cases, and the logic bench read those curves until commit 668411b,
so the CI run of commit 55ac147 passed logic_bench on curves that no longer
matched the ring.

The four cases stay in, and logic_bench stands in signoff/pending. Because
lordet_level's fault is caught by logic_bench, that fault can't be judged
until the cases pass, and it is listed too. A wider range needs a smaller
fixed part of the cell and a ring that starts in band 31 at ff, 1.14 V, 105 C
(doc/notes/crossings-open.rst), so both belong to a redraw of the dcell.
