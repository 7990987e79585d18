rbias: the vsw bypass stayed closed at ss
=========================================

The transmission gate across Rf (Mby, Mbn) must close while the reference
core starts and open once it runs, so that Rf and Mcf filter vsw. Its gate
node nbyp is charged by Mbt (gate on nb) against the small sink Mbs (gate
on nc). With the quieter reference core nb sits higher, and at ss (105 C,
1.14 V) Mbt's source-gate voltage is only 0.36 V. There Mbs sank more than
Mbt delivered, nbyp stayed at 75 mV and the bypass stayed closed at the
operating point. The filter then did nothing at ss.

We took the operating point of the bias bench's deck at each corner (hand
.op runs with the ring balanced) and the DC currents of Mbt and Mbs at those
levels with nbyp at half the supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdda - nb (V)
     - Mbt before (nA)
     - Mbs before (nA)
     - Mbt after (nA)
     - Mbs after (nA)
   * - tt
     - 0.44
     - 179
     - 94
     - 549
     - 52
   * - ss
     - 0.36
     - 39
     - 67
     - 139
     - 38
   * - ff
     - 0.54
     - 974
     - 138
     - 2630
     - 74

The fix:

- Mbt is 1 um wide (was 0.3 um), so that it outruns Mbs at ss.
- Mbs is 20 um long (was 10 um). It only has to hold nbyp low against
  Mbt's leakage (below 0.1 nA) while nb sits at the rail.
- Cbt is 2.6 pF (42 um square, was 1.3 pF), so that the faster charge does
  not open the bypass within the power-up at ff.

From the currents above the bypass now opens about 0.7 us (ff), 3 us (tt)
and 15 us (ss) after the core has started. The spread over the corners
follows Mbt's subthreshold current. At the operating point nbyp now sits
at 1.194 V (tt), 1.124 V (ss) and 1.257 V (ff), so the bypass is open at
every corner.

Runs
----

``BENCH_WORKERS=1 signoff sim signoff/txpll.toml bias --corner C`` on the
schematic with the wire loads:

.. list-table::
   :header-rows: 1

   * - Corner
     - starts
     - start_error_max_pct
     - stuck_error_max_pct
     - spread_max_mv
     - pm_replica b0 / b31 (deg)
   * - ss, before
     - 1
     - 1.959
     - 1.419
     - 0.0003
     - 87.2 / 84.8
   * - ss
     - 1
     - 1.938
     - 1.418
     - 0.0003
     - 87.4 / 85.2
   * - ff
     - 1
     - 0.085
     - 0.336
     - 0.0003
     - 74.2 / 80.9
   * - tt
     - 1
     - 0.17
     - 0.61
     - 0.0002
     - 83.9 / 83.1

The stuck start begins with nbyp low (Mbt off, nb at the rail), and the
run ends within the tolerance at every corner, so the bypass stays closed
through it. The runs took 392 CPU s (ff, two workers), 334 CPU s (ss) and 349 CPU s (tt).

The band-step bench's power-up deck at ff (its own deck run by hand
through ``benches.bandstep.run_powerup`` with the bias bench's ff header,
359 CPU s), where the timer is fastest, settled to 0.5% at 761 ns against
2,560 ns and stayed there to the end of its 1,250 ns run.
