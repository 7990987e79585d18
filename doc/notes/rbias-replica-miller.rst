rbias: replica loop margin at ss, -40 C in band 0
=================================================

The clean-clone CI run on commit 55ac147 read 32 deg of phase margin for the
vbp replica loop at ss, -40 C in band 0, with an 82 MHz crossover
(bias_cold_margin, at least 45). With the larger swing reference of
ring-swing-band31-ss.rst it fell to 17 deg at 99 MHz on the schematic.

In band 0 the replica's loads are saturated, so nrep sees their output
resistance rather than the swing over the current. Its pole, with two cells'
drains and Mo1's gate on it, lands near the crossover. At ss, 105 C the loads
sit in triode and the same loop crosses at 8 to 14 MHz with 75 deg or more.
The loop's gain is highest where vbp carries fewest load gates, in band 0, and
at -40 C.

Each try below was run through bias_cold at ss (margin in band 0 and band 31)
and, where it passed, through bias at ss (start and the band-31 crossover that
the vctrl path sees). All on the schematic with the wire loads, signoff sim.

.. list-table::
   :header-rows: 1

   * - Change
     - Band 0, -40 C
     - Band 31, -40 C
     - Band 31, 105 C
     - Result
   * - none (swing reference 0.47 V)
     - 17 deg, 99 MHz
     - 60 deg, 52 MHz
     - 77 deg, 14 MHz
     - fails
   * - Mkp three times wider, Rkp a quarter
     - 49 deg, 59 MHz
     - 64 deg, 34 MHz
     - 78 deg, 9.9 MHz
     - power-up 2.5% off at 400 ns at 105 C
   * - 1.3 kOhm in each source of Mo1, Mo2
     - 30 deg, 72 MHz
     - 66 deg, 35 MHz
     - 79 deg, 10.6 MHz
     - fails
   * - 2 kOhm in each source
     - 36 deg, 62 MHz
     - 68 deg, 29 MHz
     - 80 deg, 9.3 MHz
     - fails
   * - mirrors Mo4 to Mo9 at 0.5 um
     - no result
     - no result
     -
     - the AC run's operating point did not converge in 12 CPU minutes
   * - Cm 18 um square (0.45 pF) from vbp to nrep
     - 48 deg, 50 MHz
     - 64 deg, 35 MHz
     - 78 deg, 11.6 MHz
     - thin
   * - Cm 26 um square (0.9 pF)
     - 58 deg, 33 MHz
     - 68 deg, 26 MHz
     - 79 deg, 9.8 MHz
     - below the 60 deg of the plan
   * - Cm 34 um square (1.5 pF)
     - 65 deg, 23 MHz
     - 72 deg, 20 MHz
     - 81 deg, 8.0 MHz
     - kept

Cm across the replica loads splits the poles: it slows vbp and speeds nrep.
With 1.5 pF the loop reads 63 deg in band 0 at ff, 105 C and 64 deg at ff, -40 C.
The least margin of the three rbias loops at ss, -40 C is now the V-I
converter's, 47.8 deg. The crossover in band 31 at 105 C is back where it was
on the extraction before these changes (8.4 MHz).
