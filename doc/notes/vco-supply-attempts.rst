Ring: three attempts on supply-induced jitter
=============================================

The schematic misses supply_jitter (see the note on the supply jitter miss). We
ran three changes of the bias decoupling through the supply bench on copies of
dcell and rbias, with the old 88 fF wire loads on every stage output so that the
figures compare with the schematic baseline. Each run is ``signoff sim`` of a
scratch configuration at tt (bench ``supply``, ``-j 1``). None reached 30 ps at
tt, so ss and ff were not run.

Where the gain comes from
-------------------------

Hand runs at tt in band 11 split the ring's gain from vdda into its parts. With
ideal bias lines, static steps give the ring's frequency sensitivity to each
line, and an AC run of the whole vco (vctrl 0.574 V, 1 V on vdda) gives how far
each line follows vdda. Their products add up to the gain at each frequency.

.. list-table::
   :header-rows: 1

   * - Path
     - Sensitivity (MHz/V)
     - Ripple at 21.9 MHz (of vdda)
     - Gain at 21.9 MHz (MHz/V)
   * - vdda - vbp (load VSG)
     - +4,544
     - 0.130
     - 592
   * - vbn
     - -7,013
     - 0.052
     - 364
   * - vbc
     - -1,442
     - 0.097
     - 139
   * - vdda, every line held
     - -62
     - 1
     - 62

The sum is 203 MHz/V at 21.9 MHz and peaks at 396 MHz/V near 44 MHz, against
29 MHz/V at 1 MHz (16 MHz/V static). The VSG and vbn parts partly cancel near
20 MHz, and without the VSG part the rest sums to 422 MHz/V. This explains why a
50 pF probe from vbp to vdda raised the gain to 421 MHz/V. Note that a raised
vbn or vbc slows the ring while VSG is held, because the swing grows with the
tail current.

vbn is a diode node of about 0.8 kOhm, and above 10 MHz it carries the mirror
currents' share of vdda. vbc sits behind Rbc with about 1 pF, so the tails'
overlap capacitance to their common node, which follows vdda by 0.88, moves it
by several percent. The ring's own part is small. With the tail cascodes at
0.52 um (width doubled) the held-line gain was -53 MHz/V, and with vbc 60 mV
higher it was -62 MHz/V, so no dcell change was taken to the bench.

Attempt 1: four times the vbp decap
-----------------------------------

Mkp went from 50 um by 8 um to 200 um by 8 um (ng = 40, about 20 pF), so that
vbp follows vdda capacitively above the replica loop's crossover. The run
(``signoff sim build/work/supply7/attempt1.toml supply --corner tt -j 1``) read
116.1 ps and 301 MHz/V, worse than the baseline's 93.0 ps and 81 MHz/V. Holding
VSG removes the part that was cancelling vbn, as the breakdown predicts.

Attempt 2: vbn and vbc decaps
-----------------------------

Mkn went from 40 um to 120 um wide (L = 10 um, ng = 24, about 9 pF) and Mkc from
10 um to 80 um wide (L = 10 um, ng = 16, about 8 pF), with vbp unchanged. In the
AC breakdown the gain fell to 34 MHz/V at 21.9 MHz and 120 MHz/V at 44 MHz. The
run (attempt2.toml) read 56.9 ps and 62 MHz/V.

Attempt 3: a larger vbn decap
-----------------------------

Mkn was doubled again to 240 um by 10 um (ng = 48, about 18 pF), Mkc as in
attempt 2. The breakdown predicted 33 MHz/V at 21.9 MHz and 62 MHz/V at 44 MHz.
The run (attempt3.toml) read 53.4 ps and 87 MHz/V, so the larger vbn decap gains
little.

Figures
-------

The frequency in band 11 at mid-window (vctrl 0.60 V) and the ring and bias power
are from one hand transient of each netlist at tt. The decaps do not change the
operating point.

.. list-table::
   :header-rows: 1

   * - Run
     - Mkp, Mkn, Mkc (um)
     - sij_pp_ps
     - ks_mhz_per_v
     - Band 11 (MHz)
     - Power (mW)
   * - Baseline
     - 50/8, 40/10, 10/10
     - 92.97
     - 80.6
     - 604.35
     - 2.958
   * - Attempt 1
     - 200/8, 40/10, 10/10
     - 116.10
     - 301.0
     - 605.19
     - 2.956
   * - Attempt 2
     - 50/8, 120/10, 80/10
     - 56.88
     - 61.9
     - 604.68
     - 2.956
   * - Attempt 3
     - 50/8, 240/10, 80/10
     - 53.44
     - 87.1
     - 604.72
     - 2.956

What is open
------------

supply_jitter stays missed. Attempt 2 is the useful direction, but it was run
at tt only and on the schematic, and its larger decaps were not checked against
the other rows. The vbn pole moves from about 40 MHz to about 20 MHz, which adds
phase lag in vctrl's path near the loop's 2 MHz crossover, and the larger Mkc
slows vbc's recovery after a band step. The bias, band-step and model benches
must be rerun before it goes into rbias. What remains at 20 to 90 MHz is the vbp
replica loop's error near its crossover (about 100 to 280 MHz/V of VSG part in
the breakdown), vbc and the ring's own -62 MHz/V. The next step is the replica
loop's response to vdda, not a larger decap.
