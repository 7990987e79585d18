CI: the clean-clone run past its time
=====================================

A clean clone of commit 724deeb took 169 minutes of wall time through .ci/run
on this 8-core machine and 843 CPU minutes for the txpll configuration alone,
and 16 items of the spec group gave no value. The loop bench passed its 60
minutes of wall time at every corner, and the spur and lor benches passed their
20 minutes. Run alone, the whole transistor loop at tt passed 45 CPU minutes at
1.84 of its 2.12 us.

There were three causes:

- signoff counts a command bench as one core, but most of our command benches
  ran two ngspice jobs, so signoff's 8 jobs became 12 to 14 processes on 8
  cores and every bench's wall time stretched.
- The whole transistor loop takes more than the 30 CPU minutes a corner that
  the specification allows it on this machine.
- Long fixed runs and repeated sweeps: the band-step power-up ran 3.5 us, the
  lor runs 0.81 us each, the spur bench at a 5 ps step with probes of 8 periods,
  and both the latch-width fault and the vco configuration reran the 32-band
  ring sweep at three corners.

What we changed:

- Every command bench takes its ngspice worker count from BENCH_WORKERS. make
  test sets it to 1 and gives signoff every core, so no more ngspice jobs run
  than there are cores. The vco configuration has only three bench runs, so
  there each takes two workers on half the cores. Hand runs take two.
- The lock rows moved to the specification's two-run form
  (doc/notes/loop-two-runs.rst): 739, 681 and 710 CPU s at tt, ss and ff in
  hand runs, against over 2,700 s for the whole loop at tt. The whole loop
  stays as make loop-whole.
- The latch-width fault now moves a block row of a four-point start check
  (bench start: bands 0 and 31 at both ends of the window, and the
  pair-to-latch ratio), 74 CPU s at tt. The vco configuration's row reads the
  bands' window ends only (ring --edges), which is all that the gap-free range
  uses.
- The ring bench measures 6 cycles a point instead of 10: 1,527 CPU s at tt,
  with range_high 1,137.5 MHz against 1,138.2 MHz.
- The band-step bench runs 30 steps a cycle, steps the band 40 ns after the
  start and runs 260 ns after it, and drives the power-up in 200 ns chunks
  until clk_r4 has held within 0.5% for 300 ns with under 0.1% of drift: at tt
  the power-up stopped at 1.6 us with a settling time of 1,012.9 ns (1,018.2 ns
  from a fixed 2.0 us run), and the bench took 1,533 CPU s against 1,979 s.
  After the clean-clone run of 47e0525 (1,256 CPU s at tt), the bench runs
  three of the five steps, stops each once settled, judges the power-up every
  50 ns and takes 24 steps a ring cycle: 594 CPU s at tt and 685 s at ff
  ("Band-step bench: shorter runs").
- The lor runs stop the reference in cycle 16, four cycles after out_en rises,
  and run 10 cycles after it: 1,105 CPU s at tt for both runs, flag after 3.29
  periods.
  After the clean-clone run of 47e0525 (846 CPU s at tt), each run starts from
  the operating point, runs the reset and register writes at four times the
  reference rate, stops the reference three cycles after out_en rises and ends
  10 ns after the outputs must have stopped: 343 CPU s at tt and 513 s at
  ff ("lor bench: start from the operating point").
- The spur bench runs at a 20 ps step with probes of 5 periods, 294 CPU s at
  tt against 658 s, with the same spur (doc/notes/spur-bench-start.rst).
- The quad bench's operating point stops within 3% of 600 MHz instead of 0.3%,
  which saves two to four ring runs a sample.

All figures above are from signoff sim at tt on this machine with other runs
beside it. The clean-clone run of the result is in doc/cpu_time.rst.

After the clean-clone run of commit 47e0525 three more benches were cut (note
"Quad, spur and pfdcp benches: shorter runs"):

- The quad bench's search runs its own quad runs of 20 cycles in one ngspice
  session, from band 9, and stops a run at 20 ns when its frequency is more
  than 3% off: 28 CPU s a sample against 60 s in runs side by side, for
  samples that need two runs, with the quadrature error within 0.02 deg.
- The spur bench fits the ring on three points of the nominal ring's band and
  stops the loop at 5% of change in place of 1%: 8 periods instead of 16 to 22,
  about 65% of its CPU time a run, with the spur within 0.05 dB.
- The pfdcp deck sweeps three offsets at mid-window and stops its first run at
  65 ns: 121 to 171 CPU s a corner against 367 s at tt, with the offset within
  0.08 ps. The window's ends moved to make pfdcp-window.

The same run showed where its wall time went. signoff starts the benches in
the order of the rows that read them, locked rows first, and our block rows
ended with the band-step bench's. Its three runs started 43 to 46 minutes in
and ran until minute 74, with the other five cores idle from minute 50 (the
timeline is read from each run's command.log.cmd and command.log). The rows of
the longest block benches (band-step, bias, bias_cold, pfdcp) now come first
among the block rows. Two cuts apply to every bench that measures the ring:

- The ring runs measure 3 cycles a point instead of 6. From the CI run's tt
  header, bands 0, 11 and 31 at both ends of the window read within 0.05% of
  the 6-cycle figures (range_high 1,137.3 against 1,136.7 MHz) for 59.4
  against 73.8 CPU s. A run at 35 steps a cycle instead of 50 was as cheap but
  read 0.25% low, so the step stays.
- The ring bench runs the middle of the window only in bands 0, 11, 16 and 31,
  whose gain and trace it prints: 74 points instead of 102. At tt it took
  594.7 CPU s with two workers (signoff sim, with other runs beside it), with
  range_low 349.3 MHz, range_high 1,137.3 MHz and the least overlap 54.66%.
- The PFD run of the model and loop benches takes a 5 ps step in place of 2 ps:
  14.0 against 33.3 CPU s, with the reset pulses within 0.2 ps and the edge
  rate within 2%.

Hand runs
---------

Taken with signoff sim at one corner, with other runs beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
   * - Whole transistor loop at tt (make loop-whole), the review's run alone on this machine
     - over 2,700 s at 1.84 of its 2.12 us
   * - Loop bench in the two-run form at tt, ss and ff
     - 739, 681 and 710 s
   * - Loop bench at N = 10 at ff, 1.14 V, 105 C (loop_n10), one worker
     - 722 s
   * - Spur bench at tt at a 5, 10 and 20 ps step
     - 658, 416 and 294 s
   * - Band-step bench at tt, power-up to a fixed 2.0 us and until settled
     - 1,979 and 1,533 s
   * - One ring point (25 ns, band 9) alone, and each of eight copies side by side
     - 6.7 and 9.0 s
