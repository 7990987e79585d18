Supply bench: ripple 14 times its 20 MHz component
===================================================

The supply bench scales a 20 MHz inverter injector on vdda until the 20 MHz
component of the cell supply is 20.4 mV pk-pk, with the supply fed through
0.1 nH and 50 mOhm. With the old injector (0.5 ns clock edges, RC = 5 ns, no
filter) the cell supply swung far more than that. A hand run of the old deck at
tt (band 9, vctrl 0.5805 V, scale 5.2, the extracted vco) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Old injector
   * - 20 MHz component (mV pk-pk)
     - 20.44
   * - Total ripple (mV pk-pk)
     - 281.1
   * - Total over 20 MHz component
     - 13.75
   * - Harmonics 2 to 10 (mV pk-pk)
     - 14.5, 12.1, 10.2, 9.7, 8.7, 8.7, 8.1, 8.2, 7.7
   * - supply_jitter (ps)
     - 76.4

The stimulus was therefore about 14 times what the specification names, and
most of it sat in the harmonics.

Cause
-----

20 mV of 20 MHz ripple through 0.052 Ohm needs about 0.2 A of 20 MHz current.
The old injector drew it as one pulse of about 5 ns at each turn-on, so the
wire's resistance and inductance turned each pulse into a deep droop that rang
with the IP's own decap. Every harmonic of a short pulse train is about as
large as its fundamental.

Fix
---

The injector stays a large inverter on vdda that charges a capacitor through a
resistor. Its clock edges are now 5 ns, its RC is 25 ns (half a ripple period),
and it draws its current through its own filter, 0.5 Ohm into 15.8 nF, with its
pole at 20 MHz. The filter resistor is about ten times the wire's impedance at
20 MHz, so the injector does not act as a decap on vdda. Every part is a kit
device (rsil, cap_cmim, sg13_lv_pmos and sg13_lv_nmos). The current then
reaches vdda as a smooth wave whose harmonics are each a quarter of the
fundamental or less.

The bench now prints the ratio of the total pk-pk ripple to the pk-pk of the
20 MHz component (supply.ripple_ratio) and the harmonics 2 to 10, and the block
row supply_ripple_ratio holds the ratio to 1.25. The injector draws 0.2 to
0.3 A on average, which lowers vdda's mean by 10 to 15 mV.

Runs with the new injector, each ``BENCH_WORKERS=1 signoff sim
signoff/txpll.toml supply --corner C`` on commit 131701a:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, vctrl (V)
     - 9, 0.5805
     - 12, 0.5488
     - 7, 0.5950
   * - Injector scale
     - 18.3
     - 40.6
     - 9.85
   * - 20 MHz component (mV pk-pk)
     - 20.22
     - 20.32
     - 20.45
   * - Total ripple (mV pk-pk)
     - 19.42
     - 20.29
     - 20.29
   * - Total over 20 MHz component
     - 0.960
     - 0.999
     - 0.992
   * - Harmonics 2 to 10 (mV pk-pk)
     - 3.3, 4.1, 1.3, 2.0, 0.8, 1.3, 0.6, 1.0, 0.5
     - 2.9, 3.8, 1.4, 1.8, 1.0, 1.1, 0.9, 0.7, 0.8
     - 5.1, 4.8, 2.0, 2.5, 1.2, 1.7, 0.9, 1.3, 0.7
   * - vdda mean (V)
     - 1.188
     - 1.125
     - 1.250
   * - Ring gain from vdda at 20 MHz, transient (MHz/V)
     - 120.6
     - 249.5
     - 147.7
   * - supply_jitter (ps)
     - 43.1
     - 73.9
     - 54.6

The total is now at most the pk-pk of the 20 MHz component at every corner.
supply_jitter fell from 76.4,
90.1 and 92.9 ps (clean-clone CI run of 47e0525) to 43.1, 73.9 and 54.6 ps, and
still misses 30 ps.

Ks by line
----------

The bench then splits the ring's small-signal gain from vdda by line. An AC run
of the vco at the lock point, with 1 V of AC on vdda fed directly, gives each
bias line's ripple. The held ring (rbias taken out, every line from a source)
is stepped by +-3 mV on vbp, vbn, vbc and vdda in turn, with each line's
switched-in band copies moved with it, and gives the ring's sensitivity to each.
The copies' ripple is weighted by the fingers that they drive (13 for the main
line, 2^k for copy k). The VSG part counts the load lines against vdda, and the
ring's own part is its gain with the load lines following vdda and vbn and vbc
held. The parts are complex and are printed as magnitudes, in MHz/V:

.. list-table::
   :header-rows: 1

   * - Part
     - tt, 20 MHz
     - tt, 40 MHz
     - ss, 20 MHz
     - ss, 40 MHz
     - ff, 20 MHz
     - ff, 40 MHz
   * - vdda - vbp (load VSG)
     - 608
     - 472
     - 482
     - 231
     - 620
     - 872
   * - vbn
     - 451
     - 439
     - 301
     - 228
     - 508
     - 767
   * - vbc
     - 152
     - 116
     - 130
     - 109
     - 181
     - 141
   * - Ring, every line held
     - 54
     - 54
     - 59
     - 59
     - 52
     - 52
   * - Sum
     - 140
     - 399
     - 246
     - 321
     - 190
     - 404

An earlier form of the bench stepped every switched-in copy apart. Its runs at
tt and ff gave the VSG, vbn and vbc parts within 1 MHz/V and the ring's own
part within 5 MHz/V, and at tt they show the phases. At 20 MHz the VSG part
leads vdda by 44 deg and the vbn part lags it by 102 deg, so they partly
cancel, and the ring's own part is negative. At 40 MHz the cancelling is gone
and the sum is near 400 MHz/V at tt and ff. The sum reads 16% above the
transient gain at tt, 1% below it at ss and 28% above it at ff. Every part is
far above the 15 MHz/V that the plan allows each line, and the sum is above 75
MHz/V at 20 MHz and 100 MHz/V at 40 MHz at every corner.

CPU time
--------

The bench's cpu_s was 305, 293 and 279 s at tt, ss and ff in the runs above,
with other benches sharing the machine, and the old bench read 215 s at tt in
the same conditions. Run again one after another at tt, the new bench's decks
took 172 s (the final run), 31 s (the scale search), 14 s (the grouped steps),
6 s (the AC run) and 24 s (two ring runs of the band search), 247 s in all; the
old final run took 180 s. Stepping each switched-in copy apart took 27 s at tt
and 48 s at ff, so the copies move with their line. Each corner's band search
starts from its own band, which saves one ring run, and the injector's first
scale is the one found at that corner, so a single short run confirms it.

What is open
------------

supply_jitter misses 30 ps at every corner on the specified stimulus, and the
bias lines, not the injector, set it. The quiet ring (revision B of the plan) is
the fix.
