Band-step bench: shorter runs
=============================

In the clean-clone run of commit 47e0525 the band-step bench took 1,256 CPU s
at tt and 1,387 s at ff. Each of its five band steps was a fixed run of 300 ns
with the band changed at 40 ns, and the power-up was judged every 200 ns from
1.0 us. The tables of that run show where the time went:

- Every step had settled about 100 ns after the band change. The rest of the
  run only read the final frequency.
- Two steps never set the longest settling (table below). The same order holds
  in the hand runs of "Band step: settling of the ring and its bias", taken on
  an earlier rbias.
- The power-up meets its stop rule (clk_r4 within 0.5% for the last 300 ns,
  under 0.1% between the two halves of that span) at 1.45 us at tt, 1.65 us at
  ss and 1.3 us at ff when judged every 50 ns, but ran to 1.6, 1.8 and 1.4 us.
- Every accepted time step of the power-up sat at the maximum step (2,114
  steps every 100 ns at tt), so its CPU time follows the steps a ring cycle.

Settling in the run of 47e0525, in ns:

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - 15 to 16
     - 65.2
     - 78.8
     - 54.2
   * - 16 to 8
     - 61.1
     - 74.6
     - 49.3
   * - 16 to 24
     - 51.1
     - 61.7
     - 42.2
   * - 0 to 31
     - 67.3
     - 87.7
     - 58.2
   * - 31 to 0
     - 17.4
     - 21.5
     - 12.3

What we changed
---------------

- The steps 16 to 24 and 31 to 0 are no longer run. 15 to 16 stays because it
  flips all five bits and comes within 2 ns of the longest at tt. 16 to 8 stays
  because the power-up's final frequency is compared with its start.
- Each step runs in chunks like the power-up. It is first judged 130 ns after
  the band change and then every 10 ns, and stops under the power-up's rule
  with a final span of 100 ns, which is the span its final frequency was
  already read from. A step that has not settled 260 ns after the change fails
  as before.
- The power-up is judged every 50 ns.
- Both kinds of run take 24 steps a guessed ring cycle instead of 30. Settling
  is read against the run's own final frequency, and the power-up and step 16
  to 8 use the same step, so the comparison of the two is unchanged.

Results
-------

signoff sim bandstep at tt, ss and ff, one ngspice run at a time, with other
runs on the machine. CPU times on this machine moved by up to a third between
runs of the same deck under different load, so the before and after figures
are only roughly comparable.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - settle 15 to 16 (ns)
     - 65.2
     - 65.5
     - 78.8
     - 85.0
     - 54.2
     - 54.4
   * - settle 16 to 8 (ns)
     - 61.1
     - 61.4
     - 74.6
     - 67.2
     - 49.3
     - 49.5
   * - settle 0 to 31 (ns)
     - 67.3
     - 67.6
     - 87.7
     - 83.7
     - 58.2
     - 58.4
   * - band_settle_ns (at most 320)
     - 67.3
     - 67.6
     - 87.7
     - 85.0
     - 58.2
     - 58.4
   * - powerup_settle_ns (at most 2,560)
     - 996.3
     - 919.0
     - 1,113.4
     - 1,163.7
     - 800.6
     - 811.8
   * - step runs (ns)
     - 300
     - 210
     - 300
     - 220 to 230
     - 300
     - 190 to 200
   * - power-up run (ns)
     - 1,600
     - 1,450
     - 1,800
     - 1,600
     - 1,400
     - 1,300
   * - cpu_s
     - 1,255.9
     - 594.1
     - 1,147.9
     - 742.6
     - 1,386.5
     - 685.0

At ss the step 15 to 16 now sets band_settle_ns, 2.7 ns under the old figure,
with 235 ns of margin.

Against the old runs the power-up figure moves by up to 77 ns, under 6% of its
margin of at least 1,396 ns. The power-up's clk_r4 is still creeping up by about 0.05% every
100 ns after 1.2 us (vctrl rises by about 1 mV every 100 ns on the preset's
tail), so the point where it enters the 0.5% band moves by tens of ns for a
shift of a few hundredths of a percent. Read at the ends of the new runs
(1.45, 1.6 and 1.3 us) under the same rule, the recorded runs of 47e0525 give
975, 1,048 and 801 ns, so the coarser step moves the figure by -56, +116 and
+11 ns, at most 8% of its margin.
