Ring: delay cell sized for low noise
====================================

The first drawn ring gave 9.9 ps of random jitter from its own cells at tt,
and its free-running phase noise was 19.1 dB above Abidi's bound. Its loads and
tails were 0.26 um long at 20 uA a tail unit. We doubled the unit current to
40 uA, lengthened the loads and tails, and kept the band structure (13 fixed
units plus band 0 to 31 in binary groups, loads switched with the tails).

The final cell has:

.. list-table::
   :header-rows: 1

   * - Devices
     - Length (um)
     - Fingers
   * - Input pair Min1, Min2
     - 0.26
     - 27 of 2 um
   * - Latch Mlat1, Mlat2
     - 0.26
     - 9 of 2 um
   * - Loads Mldf*, Mld*
     - 0.75
     - one of 3 um a unit
   * - Tail sources Mtsf, Mts*
     - 1
     - two of 2 um a unit
   * - Tail cascodes Mtcf, Mtc*
     - 0.5
     - two of 4 um a unit
   * - Tail diode Mds (rbias)
     - 1
     - six of 2 um, at 120 uA
   * - Its cascode Mdc (rbias)
     - 0.5
     - six of 4 um

Steps
-----

Every row below is ``signoff sim signoff/txpll.toml model --corner tt`` on the
schematic with 88 fF of wire load on each ring output. rbias's replica half
cell was scaled to the new fingers and lengths for these runs only, so that vbp
stayed near its design value (0.35 V at the lock point). The held ring is at
the lock point of N = 12 (600 MHz). The first row is the extracted ring of the
clean-clone CI run of 3b8ee55, for reference.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lock band
     - Held ring (mW)
     - rj_ring (ps)
     - Ring at 1 MHz (dBc/Hz)
     - Above bound (dB)
     - d ln f / d vbn (/V)
     - vctrl excess phase (deg)
   * - Before: 0.26 um loads and tails, 20 uA a unit (extracted)
     - 9
     - 2.17
     - 9.9
     - -93.9
     - 19.1
     - -11.4
     - 3.7
   * - 40 uA a unit, loads and tails 0.5 um, pair 72 um
     - 13
     - 5.09
     - 6.27
     - -97.47
     - 19.2
     - -18.0
     - 6.7
   * - Pair 54 um, latch 18 um
     - 9
     - 4.34
     - 6.85
     - -96.64
     - 19.3
     - -18.1
     - 6.6
   * - Tail sources 1 um long, 8 um a unit
     - 7
     - 3.95
     - 6.88
     - -97.29
     - 18.3
     - -12.7
     - 10.2
   * - Loads 0.7 um
     - 13
     - 5.21
     - 5.76
     - -99.23
     - 17.6
     - -10.1
     - 10.6
   * - Pair 42 um, latch 14 um
     - 11
     - 4.70
     - 6.02
     - -98.72
     - 17.6
     - -10.4
     - 10.4
   * - Tail sources 2 um long, 8 um a unit
     - 9
     - 4.32
     - 6.81
     - -98.84
     - 17.1
     - -5.8
     - 19.5
   * - Tail sources 1 um long, 4 um a unit
     - 7
     - 3.99
     - 6.54
     - -98.66
     - 17.0
     - -4.4
     - 8.6
   * - Loads 0.8 um
     - 12
     - 4.91
     - 5.89
     - -99.66
     - 16.9
     - -4.0
     - 9.2
   * - Final: loads 0.75 um, pair 54 um, latch 18 um
     - 12
     - 4.90
     - 5.72
     - -99.87
     - 16.7
     - -4.3
     - 9.1

What sets the ring's noise
--------------------------

We split the cell's noise by mode and kind with the model bench's own kicked run
and cell .noise at tt, band 11, vctrl 0.6 V (loads 0.7 um, pair 42 um, tails
1 um at 8 um a unit). At 1 MHz the differential white noise gave -100.3 dBc/Hz,
the common-mode white noise -112.0 and the common-mode flicker -113.4, and the
differential flicker is negligible, because the differential sensitivity
averages near zero over the cycle. The thermal noise of the pair, latch and
loads during the crossings therefore sets the ring. Longer devices help only
through the common mode, and the ring's jitter otherwise follows its power.
At the same band, a smaller latch (a quarter of the pair) or a smaller pair
(36 um) raised the phase noise, taken relative to the frequency, by 0.6 and
1.0 dB.

- The loads' length sets the speed. Their gate capacitance scales with the
  band, and at 1 um (4 um a unit) the ring ran 28% slower than at 0.7 um. At
  0.75 um band 12 holds 600 MHz at tt.
- The pair's gate load is the same in every band, so it slows band 0 more than
  band 31. At 54 um band 0 at the window's bottom at ff is 422 MHz and band 31
  at its top at ss is 714 MHz (hand runs of the ring bench's deck).
- The tails at a W/L of 4 a unit run at a lower gm/I, so the ring follows vbn
  at -4.3 /V instead of -10.4 /V at 8 um a unit, and the tail diode's share of
  the jitter is 5.5 ps, against 10.2 ps with 0.5 um tails. At 2 um long the tails' gates on vbn brought the vctrl
  response's pole down to 4.8 MHz and the phase margin to 45 deg, so they stay
  at 1 um.

The held ring spends 4.90 mW at tt on the schematic. The extraction ran 7 to 8%
faster than the schematic, so it should lock two or three bands lower at about
4.3 mW, with a little more ring jitter.

Open
----

- rj_ring is 5.7 ps against 5. Since white differential noise dominates, the
  rest needs more power or a larger swing.
- The vctrl response's excess phase at the crossover is 9.1 deg on these runs,
  against 5. The 1 um tails add gate capacitance on vbn, and their diode's
  lower gm/I raises vbn's impedance. More current in the diode (with more
  fingers at the same density) would raise that pole.
