rbias: the replica amplifier's mirrors set its noise
====================================================

The replica amplifier's share of the random jitter was 3.98 ps at tt, most
of it from the flicker of its 0.5 um mirrors (Mo4 to Mo9), which reaches
vbp undivided. We lengthened all six mirror devices to 0.75 um at the same
W/L (12 um in four fingers, 2.25 times the area).

The replica loop's margin, from the bias bench's broken-loop AC decks run
by hand at each corner (about 30 CPU s a corner):

.. list-table::
   :header-rows: 1

   * - Mirrors
     - tt b0 / b31 (deg)
     - ss b0 / b31 (deg)
     - ff b0 / b31 (deg)
   * - 0.5 um (before)
     - 83.9 / 83.1
     - 87.4 / 85.2
     - 74.2 / 80.9
   * - 0.75 um
     - 79.6 / 81.2
     - 84.7 / 83.9
     - 67.6 / 78.2
   * - 1 um, all six
     -
     -
     - 59.3 / 74.5
   * - PMOS 1 um, NMOS 0.75 um
     -
     -
     - 60.6 / 75.1
   * - PMOS 0.75 um, NMOS 1 um
     -
     -
     - 66.2 / 77.5
   * - PMOS 0.75 um, NMOS 1.5 um
     -
     -
     - 62.7 / -
   * - PMOS 0.75 um, NMOS 2 um
     -
     -
     - 59.3 / -

The PMOS mirrors' poles cost most of the margin at ff in band 0, and the
NMOS pair (Mo8, Mo9) can go to 1 um for 1.4 deg. Only the 0.75 um step
was run through the noise bench.

``BENCH_WORKERS=2 signoff sim signoff/txpll.toml model --corner tt``
(schematic with the wire loads, vbn decap Mkn at 4 pF, 294 CPU s) gave:

- random_jitter 12.04 ps against 12.27 ps before (ring cells 6.23, bias
  lines 10.16 ps).
- Replica amplifier 3.30 ps (was 3.98). Reference core 6.28, replica cells
  4.67, V-I 4.05, tail diode 2.68, Mfix 2.51, vsw 0.88 ps.
- vctrl's fit: right-half-plane zero 22.9 MHz, pole 14.5 MHz, excess phase
  6.4 deg at the 1.0 MHz crossover (was 6.9 deg with Mkn at 8 pF).
- bandwidth 1.71 MHz, phase margin 57.7 deg.
