rbias: quieting the tail line and vbc
=====================================

The vbn side of rbias (reference core, V-I converter, XMfix, tail diode and
vbc driver) gave 21.9 ps of random jitter at tt, and vdda reached the ring
through vbn at 333 MHz/V and through vbc at 146 MHz/V at 20 MHz. The PMOS
sources from vdda had no cascode, so vdda reached vbn through their drains,
and the V-I converter's Miller capacitor held nga to nx, so that above the
V-I loop's crossover the output mirror XMv7 saw the whole ripple as VSG.

Every figure below is from the schematic with 88 fF of wire load on each ring
output. The noise parts and Ks by line come from the model bench's own
functions (the bias levels, held steps and weighted .noise of the lines, and
the supply bench's AC transfer) run by hand at the lock point of
``signoff sim signoff/txpll.toml model --corner tt`` on the baseline (band 11,
vctrl 0.577 V), with that run's loop. On the baseline they reproduce the
model bench within 0.1 ps and the supply bench within 1 MHz/V.

Baseline
--------

.. list-table::
   :header-rows: 1

   * - Part (tt)
     - Random jitter (ps)
   * - Reference core (XMr4 11.6, XMr1 10.2, XMr3 4.6)
     - 16.3
   * - Tail diode (XMds 10.0)
     - 10.2
   * - V-I converter (XMv6 7.0, XMv7 4.0)
     - 8.6
   * - XMfix
     - 5.6
   * - vbc driver
     - 1.4
   * - vbn side, in power
     - 21.9

Ks by line at tt (MHz/V at 20 and 40 MHz): vbn 333 and 356, vbc 146 and 105,
load VSG 477 and 468, ring with every line held 63, sum 106 and 265.

The design
----------

- The reference core runs at eight times its current (Iref 123 uA, Rref
  3 kOhm), with XMr1 eight times wider and XMr4 8 um long. Its relative noise
  falls with the current, and XMcp, XMsw and the other mirrors of nc keep their
  currents because XMr1 keeps its density (Icp stays 16 uA).
- XMfix and the V-I converter run at four times their current (Rvi 15.8 kOhm,
  XMfix 370 uA, XMv7 110 uA), so that their noise and the diode's fall against
  the diode's gm. The tail diode takes four times its fingers (factor 4) to
  keep the ring's unit current (488 uA at tt against 121 uA).
- XMfix, XMv6, XMv7 and XMbc1 are cascoded (XMfc, XMv6c, XMvc, XMbcc) from a
  gate line ncp, a PMOS diode from vdda (XMcb1, XMcb2) decoupled to vdda by
  XMkcp. The cascodes' wells sit on their sources, because a well at vdda
  coupled vdda into vbn and vbc through the drain junctions.
- Cc (5 pF) goes from nga to vdda, so that nga follows vdda above the V-I
  loop's crossover. XMv6 is cascoded as well, so that the loop does not move
  nga against vdda to make up for XMv6's own output conductance.
- vbc's driver runs at 120 uA into a 16 pF decap (XMkc), and XMkn is 8 pF.
- XMsu3 is eight times wider, because the gates on na are larger.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - What it gave (tt)
   * - Core at 8 times, XMfix and V-I at 4 times with the diode, cascodes on
       ncp, Cc to vdda, XMkn 12 pF, XMkc 4 pF
     - vbn side 8.9 ps (core 5.6, diode 5.1, V-I 3.7, XMfix 2.7); Ks vbn 77 and
       80, vbc 45 and 41 MHz/V. na, the reference diode's node, did not follow
       vdda (2% at 16 MHz): XMr2's drain and XMr4's gate-drain capacitance hold
       it
   * - XMr2 at 40 um instead of 160 um
     - na's ripple 1.3% at 16 MHz, vbn's 0.65%
   * - Mirrors (XMr3, XMfix, XMbc1, XMv6, XMv7) at 4 um in strong inversion,
       for a lower gm/I
     - na fell to 0.31 V and XMr2 left saturation; the core sat at a wrong
       point. Dropped, because na must stay about 0.2 V above nc
   * - 10 and 30 pF from na to vdda (work netlist)
     - vbn's ripple 0.36% and 0.30% at 16 MHz
   * - XMv6 cascoded, XMr4 at 8 um, 20 pF from na to vdda
       (``signoff sim signoff/txpll.toml supply --corner tt``)
     - supply_jitter 39.7 ps; Ks vbn 36.5 and 69, vbc 41.8 and 49.2, total 89.1
       and 139.9 MHz/V. vbn side 9.1 ps
   * - XMkc 16 pF
     - vbc's ripple 2.4% to 0.7% at 16 MHz. The ring's cascode gates couple the
       cells' supply ripple into vbc, which is a 3 kOhm node
   * - The same, ``signoff sim signoff/txpll.toml bias --corner tt``
     - margins 67.5 deg or more, but the power-up missed by 70%: XMsu3 could
       not pull na's gates down in the ramp, the V-I pair slewed the 6 pF on
       nga at 15 uA, and vbc's decap charged at 60 uA. XMsu3 eight times wider
       and vbc's driver at 120 uA brought tt to within 1%
   * - The same, ``signoff sim signoff/txpll.toml model --corner tt``
     - vbn side: reference 6.4, diode 5.5, V-I 4.0, XMfix 3.0, vbc 0.7 ps.
       vctrl's excess phase at the crossover -9.0 deg against -3.6 on the
       baseline schematic (zero 16.3 MHz right-half-plane, pole 15.2 MHz)
   * - The same, ``signoff sim signoff/txpll.toml bias --corner ss``
     - margins 62.4 deg or more; the power-up ended 5.7% off and the stuck
       start 4.5% off. The core, with 33 pF of gates and 20 pF of decap on na,
       settled too slowly
   * - Cascode wells on their sources, XMv6 and XMv7 back at 1 um, Cc 5 pF,
       XMkn 8 pF, no decap on na
     - see the results below
   * - The same, ``signoff sim signoff/txpll.toml model --corner ss``
     - phase_margin 54.6 deg against 55, vctrl's excess phase -10.5 deg
       (N = 12, band 14)
   * - XMkn 4 pF, the same run at ss
     - phase_margin 55.3 deg, excess phase -9.9 deg; vbn side at ss: reference
       6.4, diode 5.8, V-I 4.9, XMfix 3.4, vbc 0.6 ps. At tt (hand run at the
       baseline's lock point) Ks vbn 49.0 and 76.4, vbc 17.8 and 30.5, sum 92.9
       and 105.7 MHz/V

vctrl's path lost its lead. With Cc from nga to nx, XMv6 supplied Cc's
current and XMv7 copied it, so vbn led vctrl by 1.6 deg at 1 MHz on the
baseline. With Cc to vdda, vbn lags by 2.3 deg at 1 MHz (AC runs on vctrl at
the lock point), and the larger mirror gates slow the loop further. A
capacitor from nx to vss restores the lead but takes the V-I loop's margin
below 31 deg, and a capacitor from nga to the cascode node nv6 gave neither.
This is still open.

Results
-------

The bias bench (``signoff sim signoff/txpll.toml bias`` and, for the cold
corner, ``signoff sim signoff/crossings/txpll.toml bias --corner ss_cold``)
gives these figures in bands 0 and 31:

.. list-table::
   :header-rows: 1

   * - Corner
     - Core (deg)
     - V-I (deg, MHz)
     - Replica (deg)
     - Power-up error (%)
     - Stuck start error (%)
     - Settled spread (mV)
   * - tt
     - 86.6
     - 58.8, 29.9
     - 92.9
     - 0.14
     - 0.54
     - 0.0003
   * - ss
     - 90.5
     - 59.0, 17.3
     - 92.2
     - 0.99
     - 1.26
     - 0.0002
   * - ss, -40 C
     - 91.5
     - 48.1
     - 74.4
     - 1.20
     - 0.09
     - 0.0002
   * - ff
     - 83.4
     - 51.3, 45.8
     - 92.1
     - 0.10
     - 0.28
     - 0.0017

The figures in this section are from the sizes with XMkn at 8 pF; the last
step (XMkn at 4 pF) was run only through the model bench at ss and the hand
run above. ``signoff sim signoff/txpll.toml model --corner tt`` gives these
parts of the vbn side, against 21.9 ps before:

.. list-table::
   :header-rows: 1

   * - Part (tt)
     - Random jitter (ps)
   * - Reference core
     - 6.4
   * - Tail diode
     - 5.3
   * - V-I converter
     - 4.6
   * - XMfix
     - 2.9
   * - vbc driver
     - 0.7
   * - vbn side, in power
     - 10.0

random_jitter is 61.6 ps, set by the replica half cell (57.0 ps), which this
change does not touch. vctrl's excess phase at the crossover is -6.9 deg
(N = 12, band 10, vctrl 0.681 V), against -3.6 deg on the baseline, and the
loop reads 2.21 MHz and 57.6 deg. The bands' mid-window frequencies are within
0.8% of the baseline's.

The supply bench (``signoff sim signoff/txpll.toml supply``) gives Ks by line
in MHz/V at 20 and 40 MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - vbn
     - vbc
     - Load VSG
     - Ring, lines held
     - Sum
     - supply_jitter (ps)
   * - tt
     - 50.5, 70.4
     - 17.6, 29.9
     - 86.1, 31.8
     - 61.4
     - 94.3, 118.2
     - 39.7
   * - ss
     - 64.4, 123.9
     - 31.3, 52.4
     - 53.9, 118.1
     - 70.8
     - 54.8, 142.8
     - 30.7
   * - ff
     - 61.0, 69.0
     - 14.6, 18.1
     - 92.0, 19.1
     - 54.6
     - 91.5, 140.0
     - 44.9

The ring and rbias draw 3.14 mA from vdda at tt at the lock point (operating
point of the model bench's bias deck), against 2.44 mA on the baseline, so
rbias now takes about 1.4 mW instead of 0.6 mW.

What is still open
------------------

- vbn's part of Ks is 50 to 64 MHz/V at 20 MHz, against 15. At tt the
  reference diode's node na follows vdda only to within 1% at 16 MHz, because
  of the core's own supply rejection (nc moves 0.5% of the ripple, mostly
  through XMr4's output conductance) and the capacitance that holds na to nb
  and vss. A 20 pF decap on na halved vbn's ripple but slowed the core's
  power-up at ss past the 400 ns window. A cascode on XMr4 or a separate,
  lightly loaded gate line for XMfix would attack both.
- vbc's part is 15 to 31 MHz/V at 20 MHz, and falls with a larger XMkc.
- The vbn side gives 10.0 ps against about 5 ps. The reference core (XMr4,
  XMr1) and the tail diode set most of it.
- vctrl's excess phase is -6.9 deg at tt and -9.9 deg at ss, against 5 at
  most, and phase_margin at ss has 0.3 deg to spare (see above).
