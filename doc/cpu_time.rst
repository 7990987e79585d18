CPU time of the benches
=======================

Every ngspice run is single-threaded. The figures below are from the
clean-clone run of .ci/run on commit 47e0525 with an empty HOME on this 8-core
machine (make test: pytest, then signoff run on signoff/txpll.toml and
signoff/vco.toml). make test runs each command bench with one ngspice job at a
time (BENCH_WORKERS=1) and gives signoff every core, so no more ngspice jobs ran
than there are cores. From minute 56 of the run, make crossings ran beside it on
the same machine (up to eight more ngspice jobs), so the band-step, bias,
bias_cold, pfdcp and lor figures and everything in the faults and vco groups
were taken on an oversubscribed machine and are high.

Wall time is from the start of a bench run's command to the end of its log, and
CPU is the bench's own ngspice CPU time (cpu_s, read from the child processes).
The deck benches print no CPU time; a deck is one ngspice run, so its CPU time
is close to its wall time.

Whole run
---------

.ci/run took 1 hour 41 minutes of wall time and 482 CPU minutes (28,763 s of
user and 173 s of system time for the whole process tree, from /usr/bin/time).
The txpll configuration's spec group took 4,480 s and its faults group 1,010 s;
the vco configuration's spec group took 510 s. This is above the 60 minutes and
400 CPU minutes that we hold CI to. The ring sweep, the spur bench, the
band-step bench, the lor bench and the loop bench take 266 of the 482 CPU
minutes.

Benches of the txpll configuration
----------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Longest wall (min)
     - Wall, all runs (min)
     - CPU, all runs (min)
   * - ring (32 bands, 102 points)
     - tt, ss, ff
     - 60
     - 26.5
     - 75.7
     - 65.5
   * - spur
     - tt, ss, ff, 10 samples
     - 20
     - 6.8
     - 80.0
     - 65.9
   * - bandstep (five band steps, power-up until settled)
     - tt, ss, ff
     - 80
     - 28.3
     - 77.1
     - 63.2
   * - lor (two runs of 0.53 us)
     - tt, ss, ff
     - 60
     - 18.6
     - 44.8
     - 42.2
   * - loop (two-run form)
     - tt, ss, ff
     - 40
     - 11.8
     - 32.0
     - 29.8
   * - quad
     - 20 samples at tt
     - 10
     - 1.6
     - 29.2
     - 26.2
   * - bias
     - tt, ss, ff
     - 40
     - 10.4
     - 26.8
     - 26.1
   * - pfdcp (deck)
     - tt, ss, ff
     - 40
     - 8.3
     - 23.0
     - about the wall time
   * - model
     - tt, ss, ff
     - 20
     - 6.2
     - 16.9
     - 16.7
   * - supply
     - tt, ss, ff
     - 15
     - 5.1
     - 15.1
     - 14.2
   * - bias_cold
     - tt, ss, ff
     - 30
     - 4.7
     - 12.8
     - 12.2
   * - flow (OpenROAD, two threads)
     - no corners
     - 30
     - 7.9
     - 7.9
     - 12.4 (the flow's own)
   * - div (deck)
     - tt, ss, ff
     - 30
     - 2.7
     - 7.5
     - about the wall time
   * - div_hot (deck)
     - tt, ss, ff at 105 C, 1.14 V
     - 30
     - 0.9
     - 2.4
     - about the wall time
   * - start
     - tt, ss, ff
     - 10
     - 0.9
     - 2.3
     - 2.2
   * - pfd, cgate, div4, c2c, pump, filter (decks)
     - tt, ss, ff each
     - 30
     - 0.8
     - 5.5
     - about the wall time
   * - logic (cocotb on Icarus)
     - no corners
     - 15
     - 0.6
     - 0.6
     - 0.6

Every bench's longest run took under half of its minutes.

Faults and the vco configuration
--------------------------------

The faults group reruns the start bench under the latch-width fault and the
model bench under the filter fault at tt, ss and ff, and the logic bench under
the lordet fault, one after the other: 1,010 s in all. The vco configuration's
ring bench (every band at both ends of the window, two workers a run) took 8.0,
7.3 and 8.4 minutes of wall time and 13.3, 11.7 and 14.4 CPU minutes at tt, ss
and ff, against 40 minutes; its DRC took 28 s and LVS 5 s.

Hand runs
---------

These were taken with signoff sim at one corner, with other runs beside them
(doc/notes/ci-time.rst, doc/notes/loop-two-runs.rst).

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
