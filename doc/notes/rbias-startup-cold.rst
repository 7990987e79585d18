rbias: start-up stuck at ss, -40 C
===================================

The reference core (Mr1 to Mr4, Rref) has a start-up of three devices. Msu1
pulls nsu up, Msu3 then pulls na down so that the PMOS mirror feeds nb, and
Msu2 pulls nsu down again once the core runs. Before this change Msu2 sensed nc.

What was seen
-------------

In the bias bench at ss, -40 C, 1.14 V with worst-case passives (``signoff sim
signoff/crossings/txpll.toml bias --corner ss_cold``, extracted vco), nb sat at
1.139 V against 0.839 V at the end of the 400 ns power-up, nc at 0.280 V, vbc at
1.039 V, and the ring had stopped. The same run read 34.9 deg of margin for the
vbp replica loop in band 0 (48.8 deg for the V-I loop, 85.3 deg for the core)
and took 1,068 CPU seconds.

rbias alone on the schematic at the same crossing (hand run, supplies ramped
from 0 V in 100 ns) stays from 200 ns to 600 ns at na = nc = 0.281 V, nb =
1.139 V, with nsu at 1.126 V. A new run of the bias bench starts the whole bias
from these levels with the supplies up. On the old schematic it stayed there
for its 400 ns (hand run at ss_cold).

The cause
---------

The start-up held itself on. With nsu high, Msu3 pulls na down against the
diode Mr3. The PMOS mirror then drives nb to the rail, Mr2 is a closed switch
and nc follows na. At ss, -40 C the two settle with na and nc at 0.28 V, below
the threshold of Msu2, which therefore never turns the start-up off. Once
Msu3 lets go, the core leaves that state, as the run from the stuck levels
shows below.

Two smaller faults showed once the core started:

- The band cascode lines (vbc0 to vbc4) were passed from vbc by an NMOS alone.
  With the core mended, the schematic's power-up at ss_cold still ended with vbp
  9.4% and the ring 7.3% off the levels of the kicked run, and the run from the
  stuck levels 8.8% and 6.5% off (hand runs). The NMOS has its gate at 1.14 V
  and vbc at 0.73 V, so at ss, -40 C it barely conducts and does not pull the
  lines back once the starting ring has moved them. With a PMOS half on each
  pass gate the same power-up ends within 0.09% (hand run). The lines
  themselves were not saved in these runs.
- The replica loop's margin in band 0 at ss, -40 C was 40.3 deg on the
  schematic and 34.9 deg on the extraction.

The fix
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - Msu2
     - gate on nc
     - gate on nb: nb rises only when Mr2 carries the core's own current
   * - Msu1
     - 0.15 um by 10 um
     - 0.15 um by 2 um, so that Msu3 turns on about 10 ns earlier in the supply
       ramp (hand runs of rbias alone at ss_cold); 1.7 uA at ss to 4.7 uA at ff
       flow through Msu2 in operation (hand runs of Msu1 alone)
   * - Mt0 to Mt4
     - none
     - PMOS halves of the cascode lines' pass gates, 1 um by 0.13 um, gate on
       the inverted band bit
   * - Rkp
     - none
     - 400 Ohm rppd (1 um by 1.3 um) between vbp and the gate of Mkp, a zero
       near 80 MHz in the replica loop

All four are drawn by the layout script. Rkp sits at the end of the replica's
NMOS row, above Mkp's gate pad, because an rppd in the PMOS row would sit in
its n-well. ``make layout layout-netlist`` and ``signoff run signoff/vco.toml
--only drc,lvs`` give no DRC error and an LVS match.

On the schematic at ss_cold (hand runs of the bench's AC part) Rkp took the
replica loop from 40.3 to 75.3 deg in band 0 and from 52.9 to 82.5 deg in band
31. The V-I loop (51.0 deg) and the core (88.6 deg) did not move.

The bench
---------

The bias bench now starts a second run from the stuck levels (nb at the
supply, nc at 0.28 V, held for the operating point and then let go, 300 ns),
and starts is 1 only when both that run and the power-up end within 2% of the
kicked run's levels with the ring swinging. It also prints release_nc_pct, nc
in % of its settled level when nsu last falls through half the supply in the
power-up, which the row bias_release holds at 20% or more. To pay for the new
run, the three loops are kicked in one run, at 10, 23 and 36 ns, and the last
kick is held for 1 us, where each loop had a run of its own before. At
ss_cold the bench took 1,068 CPU seconds before and 615 s now.

A second bench, bias_cold, runs the power-up, the start from the stuck levels
and the AC part at -40 C and 1.14 V at every process corner, which at ss is the
crossing where the core stuck. Its settled levels come from a 150 ns run from
the operating point, judged over its last 50 ns; at ss, -40 C they agree with
the kicked run's levels within 0.001%. The script writes its own
model header with that temperature and supply, reads the temperature back from
every ngspice log and the supply from the end of every transient, and fails
when either differs.

Results
-------

Every figure is from the merged extraction. The bias rows come from ``signoff
sim signoff/txpll.toml bias --corner C`` at tt, ss and ff and ``signoff sim
signoff/crossings/txpll.toml bias --corner C`` at the crossings, the cold rows
from ``signoff sim signoff/txpll.toml bias_cold --corner tt,ss,ff``. Margins are
the least of bands 0 and 31 for each loop.

The bias bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - starts
     - Start (ns)
     - Power-up off (%)
     - Stuck run off (%)
     - Release (% of nc)
     - Core (deg)
     - V-I (deg)
     - Replica (deg)
     - Kicked spread (mV)
     - Ring spread (%)
     - CPU (s)
   * - tt
     - 1
     - 230.3
     - 0.060
     - 0.007
     - 43.8
     - 87.6
     - 57.1
     - 85.6
     - 0.0010
     - 0.0159
     - 378
   * - ss
     - 1
     - 284.5
     - 0.065
     - 0.311
     - 42.1
     - 90.2
     - 61.6
     - 85.1
     - 0.0001
     - 0.0100
     - 368
   * - ff
     - 1
     - 192.3
     - 0.057
     - 0.034
     - 41.9
     - 85.5
     - 51.9
     - 86.1
     - 0.0016
     - 0.0653
     - 705
   * - ss_cold
     - 1
     - 281.8
     - 0.071
     - 0.010
     - 34.1
     - 85.4
     - 48.8
     - 68.9
     - 0.0002
     - 0.0043
     - 615
   * - ss_bcs
     - 1
     - 268.5
     - 0.067
     - 0.104
     - 38.8
     - 90.7
     - 57.9
     - 87.2
     - 0.0002
     - 0.0098
     - 476
   * - ff_hot_low
     - 1
     - 259.9
     - 0.189
     - 0.256
     - 52.8
     - 93.1
     - 64.4
     - 90.5
     - 0.0001
     - 0.0048
     - 388
   * - ff_wcs
     - 1
     - 216.2
     - 0.055
     - 0.008
     - 45.4
     - 85.5
     - 56.4
     - 79.1
     - 0.0012
     - 0.0328
     - 617

The cold bench (CPU times from one run of the three corners side by side; ff
run alone took 291 s):

.. list-table::
   :header-rows: 1

   * - Corner
     - starts
     - Start (ns)
     - Power-up off (%)
     - Stuck run off (%)
     - Release (% of nc)
     - Core (deg)
     - V-I (deg)
     - Replica (deg)
     - CPU (s)
   * - tt, -40 C, 1.14 V
     - 1
     - 233.4
     - 0.066
     - 0.008
     - 38.2
     - 85.4
     - 50.5
     - 78.0
     - 342
   * - ss, -40 C, 1.14 V
     - 1
     - 281.8
     - 0.071
     - 0.010
     - 34.1
     - 85.4
     - 48.8
     - 68.9
     - 290
   * - ff, -40 C, 1.14 V
     - 1
     - 203.6
     - 0.062
     - 0.010
     - 42.0
     - 85.8
     - 51.9
     - 86.2
     - 377

"Power-up off" and "Stuck run off" are the largest departure of a bias node or
the ring's frequency from the settled levels over the last 50 ns of each run.
The ring points of the ring bench at tt (benches.ring.measure_points on the
same extraction) read 349.3 MHz in band 0 at the window's bottom, 649.8 MHz in
band 11 at mid-window and 1,136.3 MHz in band 31 at its top, within 0.2% of
the earlier extraction's 349.9, 650.6 and 1,138.2 MHz.

What is open
------------

The supply, model, band-step and loop benches were not rerun with this rbias.
Rkp lifts vbp's path to vdda above its zero, which the supply bench's 40 to
100 MHz harmonics see, and it changes how vbp recovers from a band step, which
the band-step bench's settling rows judge. The current through Msu1 and Msu2 is
not in the model's noise count.
