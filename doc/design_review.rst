Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it and kept nine findings (DR-1 to DR-9). A second
reading of the plan and the specification added three cases (R2-1 to R2-3). The
first landing was then read and run (RV-1 to RV-4), and the plan for the logic and
the model was read again (LR-1 to LR-7). Three tables hold what our own
runs found while building the logic, the model and the corners (OF-1 onwards),
while drawing the ring and its bias (DF-1 onwards) and while finishing the
specification (FS-1 onwards). The landed project was then read and run again
(RV-5 to RV-11), and the plan for the quiet ring was reviewed (QR-1 to QR-4).
Building the quiet ring found QB-1 onwards.
Each row gives the failing case, its severity, the fix that the design carries, and the
test or run that covers it. Where the covering part is not built yet, the row names
the work that will cover it, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The reference stops while locked. The loss-of-reference flag rises on clk_r4,
       but the sequencer runs on the lost reference, so the outputs stay enabled and
       the PFD, never reset, drains the filter to 0 V.
     - The flag acts as plain levels without the reference: gate enables low (retimed
       by the gates' own flops), PFD held in reset, pump dumped. Only the sequencer
       clears it, after 16 returned reference edges.
     - The lor bench (lor_flag, lor_stopped, lor_min_pulse) at three corners; the
       logic bench's cases with the reference stopped high, stopped low, returned
       mid-search and returned after lock.
   * - DR-2
     - high
     - With Icp = vdd/R and the crossover taken as the bandwidth, the closed-loop
       -3 dB bandwidth reached 3.5 to 3.7 MHz at k 25% high and 1.26 V, against 3 MHz.
     - Icp 16 uA, R 36 kOhm, C1 16.1 pF, C2 0.55 pF. Icp and the V-I converter's fixed
       part come from one rppd reference, so Icp R k is a resistor ratio. The model
       reads bandwidth at -3 dB of the closed loop with C2 and half a reference period
       of delay.
     - tests/test_loop_model.py: the bandwidth measure against closed forms (first
       order, second order without C2) and against a separately written loop gain for
       the filter as sized; the model gives 2.078 MHz and 64.4 deg for the plan's loop.
       The model bench prints bw_mhz and pm_deg, worst of N = 10, 11 and 12, at
       three corners, with Icp R k at each N.
   * - DR-3
     - high
     - N = 11 at tt locked at vctrl = 0.51 V, near an NMOS V-I converter's threshold,
       where k fell to a quarter and the bandwidth to 0.7 MHz.
     - The V-I converter cancels its threshold and adds the fixed part Vfix, so
       k = 1/(Vfix + vctrl).
     - The ring bench prints k at five points of the window for bands 0, 16 and 31 at
       every corner (k_b0_1 to k_b31_5).
   * - DR-4
     - high
     - A 4-bit band set spans 2.9 to 1 against 3.6 to 1 needed: a slow extracted ring
       tops out below 500 MHz in band 15 and a fast one starts above 500 MHz in band 0.
     - Five band bits with B0 = 13; logic and dividers timed from the fastest band.
     - The ring bench: range_low, range_high and band_overlap at three corners on the
       schematic. The extracted ring is not drawn yet.
   * - DR-5
     - high
     - An NMOS pair with a mirror load can't pull its output low enough from the
       ring's 1.0 V common mode, so the inverter after it trips off centre (56/44).
     - c2c is an NMOS pair with PMOS diode loads mirrored to a push-pull output, then
       an inverter.
     - The ring bench prints each c2c's duty (duty_s1_pct to duty_s4_pct); the c2c
       bench prints duty at 325 MHz, 600 MHz and 1.1 GHz.
   * - DR-6
     - high
     - Ring n-wells on a quiet supply and a single NMOS tail give 120 to 240 MHz/V of
       supply gain, so 20 mV of ripple gives 31 to 64 ps against 30.
     - n-wells on vdda, cascoded tail, vbp decoupled to vdda and vbn to vss.
     - The ring's schematic carries all four; Ks at tt is recorded in the ring notes.
       The supply bench is not built yet.
   * - DR-7
     - medium
     - A lossless bond wire and a capacitor-loaded injector make the 20 mV a GHz
       ringing with almost no 20 MHz content.
     - The supply bench states its network: 0.1 nH with 50 mOhm, the IP's own decap,
       and an injector driving its capacitor through a resistor (RC about 5 ns).
     - Not built yet: the supply bench (supply_ripple and its 20 MHz component).
   * - DR-8
     - high
     - After a lost reference returns, the lock detector still reads locked and the
       outputs come back while the loop is still slipping cycles.
     - The flag clears the lock detector and aborts the band search; the outputs wait
       for four fresh lock windows; loss of lock in run drops them and re-acquires.
     - Logic bench cases (reference returned after lock, loss of lock in run: the
       outputs drop and come back only after four fresh lock windows).
   * - DR-9
     - high
     - The loop bench needed the lock detector's 2.56 us on top of settling, and the lor
       bench from reset needed about 7.8 us of transistor time; a 3-bit counter fault
       would not be caught.
     - loop.locked is read from the transistors' edges over 2.5 us; the CPU time of
       every bench is measured; the lor bench starts in manual mode; the logic fault
       clears the counter on the reference's level.
     - doc/cpu_time.rst records each bench's CPU time at tt and the loop's at each
       corner. The lor bench starts in manual mode and runs 0.81 us. The fault
       lordet_level is caught by the logic bench.
   * - R2-1
     - high
     - Fast corner, N = 12: a reference that starts after reset, or drops out during
       the first search step, leaves the loop acquiring from an uncalibrated band
       (band 16, out of reach of 600 MHz) with no timeout and no error.
     - After a loss of reference, acquisition resumes from the held band only if a
       search has completed since reset; otherwise the search runs. Acquisition that
       exceeds 8 windows in any band restarts the search.
     - Logic bench cases: the reference stopped mid-search (the search runs again),
       the reference returned after lock (acquisition from the held band), and a
       middle band that never locks (the search restarts).
   * - R2-2
     - high
     - With the injector's fast edges the 0.1 nH makes spikes of about 1 Ohm times the
       step, so 20 mV pk-pk is met with only 0.35 mV at 20 MHz, and a ring with ten
       times the allowed supply gain would pass.
     - supply.ripple_mv is the peak-to-peak of the 20 MHz component, and the injector
       is scaled until that is 20 mV, with slowed edges or series resistance to keep
       spikes small.
     - Not built yet: the supply bench; the rule is in its pending entry.
   * - R2-3
     - high
     - With 600 MHz near band 15 at tt, the slowest extracted ring in the top band
       reaches about 540 MHz, not 600, while the fastest is already at 1.6 GHz.
     - 600 MHz is placed near band 11 at mid-window at tt with the wire loads. clk_r4
       and div4 are timed from the resulting fastest band.
     - The ring bench (f_b11_mid_mhz, range_high at ss); the extracted ring and the
       logic's timing are not built yet.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - critical
     - rbias's reference core had a local loop with a gain of about 20 and no
       dominant pole. A 5 uA, 3 ns kick into nc grew into a 20 MHz limit cycle, and
       in the loop deck the ring swung between about 480 and 1,160 MHz.
     - Cnb (1.5 pF cap_cmim) from nb to vss makes nb the dominant pole. The vbp
       decap was then doubled to about 5 pF, because the replica loop read 39 deg
       at ff in band 0.
     - The bias bench at three corners: each loop kicked and held 1 us
       (bias_settled, bias_ring_steady), the broken-loop margin of every loop in
       bands 0 and 31 by Tian's method (bias_margin, at least 45 deg) and a
       power-up from 0 V (bias_starts).
   * - RV-2
     - high
     - fb rose in about 140 ps against 65 ps for the reference, so the pfdcp bench
       read -21 ps of static offset at tt and -27 ps at ss.
     - div23's output inverter is 2u/1u, the size of the reference's driver.
     - Block row pfdcp_offset (within 10 ps at mid-window) at three corners.
   * - RV-3
     - high
     - The transistor run held the PFD for 400 ns and ran 2.5 us, which pushed the
       whole loop over 30 CPU minutes at ff.
     - The PFD is released at 250 ns and the run stops 1.5 us later plus the ten
       cycles of the lock test. The whole loop is the loop bench at every corner
       where it fits in 30 CPU minutes.
     - The loop bench at three corners; its CPU times are in doc/cpu_time.rst.
   * - RV-4
     - medium
     - make test and make loop stopped at the first import of SciPy on a fresh
       machine.
     - The Makefile builds build/venv from requirements.txt for every target that
       runs Python and puts it first on PATH. .ci/run keeps only the tool checks.
     - .ci/run on a clean clone, which calls make test and nothing else of Python
       set-up.

Review of the plan for the logic and the model
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - high
     - The ring's settling after a band switch was never measured, so the search's
       wait was a guess.
     - The band-step bench measures clk_r4's settling after the search's steps and
       after power-up. The logic waits BAND_WAIT and BIAS_WAIT reference cycles.
     - Block rows bandstep_band_settle and bandstep_powerup_settle at three corners.
   * - LR-2
     - high
     - A fixed lor_limit of 6 flags falsely in the fast bands during the search and
       too late in the slow ones.
     - lor_limit is 4 + band/4 clk_r4 cycles, counted between both edges of the
       synchronised reference, with a register override.
     - Logic bench: every band in manual mode on the three corners' curves and
       their 0.7 and 1.25 scalings, with the fastest point never flagging while the
       reference runs and the slowest flagging within 8 periods.
   * - LR-3
     - high
     - The flag's release, taken raw into the ref_clk domain, violates reset removal
       in a steady share of events.
     - The ref_clk domain sees the flag through an asynchronous-assert,
       synchronous-release pair (lorsync). seq releases rstpfd and cp_en on its own
       edge.
     - Logic bench cases of the reference returning. The flow's recovery and
       removal checks come with the logic's flow (pending).
   * - LR-4
     - high
     - In the two-run form the model would be compared on a leg whose start hides
       the divider's offset.
     - The whole transistor loop ran at every corner while it fitted. Since the
       loop bench moved to the two-run form (RV-11), its transistor leg starts
       from the vctrl at which the free transistor ring reads N times the
       reference, and the model starts from the step that leg really got.
     - The loop bench's step_err_pct at three corners.
   * - LR-5
     - high
     - A logic tested on the typical ring alone can wrap its count or climb to
       cal_fail on a fast extraction.
     - The count does not wrap below 511, and the logic bench runs on each corner's
       curves and on them scaled to 0.7 and 1.25.
     - Logic bench: 27 cold starts (three corners, three scalings, N = 10, 11, 12),
       with the RTL's band sequence and times held to the search model's.
   * - LR-6
     - medium
     - The two gates synchronised the enable apart. The lor bench read clk_i one
       ring cycle after clk_q at the stop at tt and ss, and at the start at ff.
     - One synchroniser on ck1's falling edge feeds both gates' latches.
     - The lor bench prints the I/Q stop and start cycles, held at 0 by block rows.
   * - LR-7
     - medium
     - cal_fail rose only for bands 0 and 31, so a middle band that never locks
       restarted the search forever.
     - cal_fail after two restarts without lock.
     - Logic bench case of a middle band that never locks.

Found while building the logic, the model and the corners
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - OF-1
     - high
     - With the nb capacitor the replica bias needs about 200 ns to start, and more
       at ss after the noise change. The whole loop released at 100 ns slipped
       cycles at tt, and released at 250 ns at ss it started with the ring still
       moving from 647 to 597 MHz, which the step comparison read as a 70% gap.
     - The loop bench holds the PFD until 400 ns, and the model starts from the
       vctrl that the transistors have at release.
     - The loop bench's locked and step_err_pct at three corners.
   * - OF-2
     - high
     - The model estimated 29.5 ps of random jitter at tt against 12 ps. Noise on
       the tail bias line vbn gave 27 ps of it, because vbn moves only 46 mV per
       volt of vctrl.
     - The reference current was doubled and the mirrors lengthened and widened:
       20.2 ps. Not met; the ring's own cells give 11 ps.
     - Model bench (rj_ps and each source's share); signoff/pending.
   * - OF-3
     - medium
     - lordet flags falsely with the reference running when clk_r4 is within about
       10% of 50 MHz, because the sampled reference aliases.
     - None in the logic. Only manual mode in bands 0 and 1 of a slow ring reaches
       it; the search never runs clk_r4 below 93 MHz.
     - The logic bench prints lor_alias_flags (3 on the 0.7-scaled curves).
   * - OF-4
     - medium
     - With fb's faster edge the pfdcp bench reads +34 ps of static offset at the
       top of the control window at ss, against the 20 ps lock window.
     - None yet. The loop locks near mid-window, where the offset is within 3 ps.
     - make pfdcp-window records the window's ends (PFD and pump offset across
       the control window); pfdcp_offset holds mid-window only.
   * - OF-5
     - medium
     - The filter preset charged C1 through R and took 3.5 us at tt and 4.4 us at
       ss, so the logic waited 256 reference cycles before its first count.
     - A second preset gate drives C1's plate: 1.1 us at tt and 1.4 us at ss.
       BIAS_WAIT is 128 cycles and lock takes 11.7 us.
     - Filter bench (tpreset_us), band-step bench (bandstep_powerup_settle).
   * - OF-6
     - medium
     - The Q gate's idle c2c load differed from the I gate's once the shared
       synchroniser sat on ck1 alone, and clk_q led clk_i by 16 to 20 ps.
     - An idle copy of the synchroniser on ck3.
     - cgate bench.
   * - OF-7
     - high
     - At the crossings of the ranges (make crossings): the divider's moduli are
       wrong at ff, 1.14 V and 105 C (9.4 for 9, 11 for 10); the replica bias does
       not reach its operating point within the bias bench's 400 ns at ss and -40 C
       and at ss with best-case passives, and its worst loop reads 40 deg at ss and
       -40 C; the pfdcp bench's operating point fails at ss and -40 C; the model
       bench's filter fit departs 32% and 47% from R + C1 beside C2 at ss and
       -40 C and at ff, 1.14 V, 105 C, so it gives no figure there. The ring's
       rows hold at every crossing (band_overlap 40.7% at ss and -40 C).
     - Not mended yet.
     - doc/crossings.rst; signoff/pending (corner_crossings).

Found while drawing the ring and its bias
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DF-1
     - high
     - Magic writes every finger as a device, 1,225 PSP instances for the vco
       against about 200 in the schematic. The ring bench at tt took 4,203 CPU
       seconds on it and the whole loop would have left its budget. Merging each
       transistor's fingers into one device with ng ran the ring 20% fast (778
       against 651 MHz at band 11), because the model gives a device with ng
       fingers about 16% less gate and 40% less drain capacitance than the same
       fingers apart.
     - layout/fingers.py gathers only identical fingers (same nets, sizes and
       junctions) into one instance with m, which the kit's wrapper hands to the
       model as an exact multiplier: 244 instances. signoff's pex and lvs items
       hold this netlist to Magic's own.
     - tests/test_fingers.py; the band 11 point at 0.35 V reads 605.18 MHz on both
       forms (hand runs, doc/notes/vco-layout-speed.rst); lvs and pex in the vco
       configuration.
   * - DF-2
     - high
     - Benches that reach inside vco (the bias bench's loop breaks and probes, the
       model's held-bias ring and cell noise, the ring's pair-to-latch ratio)
       assumed the hierarchical schematic, and the extraction is flat.
     - They find rbias's devices and nets by their connections and flat names
       (xbias_nb), and the cell-noise deck takes the dcell's devices from its
       schematic at the bias points of the extracted ring's cycle.
     - tests/test_vco_netlist.py, tests/test_bias.py, tests/test_model_bench.py;
       the ring, bias and loop benches on the extraction.
   * - DF-3
     - medium
     - The latch-width fault patched the schematic alone. With vco drawn it would
       fail LVS, which is no catch of the row it aims at.
     - The patch draws the slip in both views: latch and pair 24 um each, in
       dcell.sch and in the drawn row.
     - The fault (spec:pair_to_latch); the patched copy's extraction reads a ratio
       of 1.0 (hand run).
   * - DF-4
     - high
     - supply_jitter reads 93.0, 94.5 and 78.0 ps against 30 ps on the schematic.
       The injector that gives 20 mV of 20 MHz component through 0.052 Ohm draws
       peaks near 1 A and a raw droop of 233 to 318 mV. The ring's gain from vdda
       at 20 MHz is 81 to 215 MHz/V against the 50 MHz/V of the budget, mostly
       through vbp's, vbn's and vbc's tracking of vdda near 20 to 44 MHz.
     - Three recorded attempts on the bias decaps (best 53.4 ps at tt, not taken
       into the design). Not met.
     - Supply bench at three corners; doc/notes/vco-supply-jitter.rst and
       doc/notes/vco-supply-attempts.rst; signoff/pending.
   * - DF-5
     - medium
     - The stretch row's quadrature error reads 16.7 deg at 3 sigma of mismatch,
       against 4 deg. The ring's own phases hold 0.8 deg sigma; the two c2c
       buffers differ by up to 50 ps of delay.
     - None (a stretch row). Larger c2c devices would help.
     - Quad bench (quad_err_deg, ring_quad_err_deg); doc/notes/c2c-quadrature-mismatch.rst.
   * - DF-6
     - medium
     - The first rbias placement put the V-I mirrors far from their pair; the
       extraction's V-I loop margin fell from 59.3 to 49.8 deg at tt.
     - Mirrors, Rvi and Cc placed beside the pair: 57.1 deg.
     - Bias bench (bias_margin) on the extraction at three corners.
   * - DF-7
     - medium
     - With the extracted vco the whole transistor loop took 1,811 CPU seconds at
       ff in a hand run with other runs beside it (30.2 minutes, at the
       specification's 30 minutes a corner; 27.2 minutes in the clean-clone CI
       run), and model_agreement reads 18.6% at ss against 20%,
       where the bias at ss is still settling when the PFD is released at 400 ns.
     - The loop bench is the two-run form (RV-11). The whole loop stays as make
       loop-whole, outside CI.
     - doc/cpu_time.rst; the loop bench at three corners
       (doc/notes/loop-two-runs.rst).

Found while finishing the specification
---------------------------------------

These came from building the flow, the spur bench, the c2c layout and the
datasheet, from the corner crossings, and from a review of those parts that read
their code and checked its claims with short runs (OpenSTA on the routed logic,
Icarus, and ngspice decks of the spur bench at tighter tolerances).

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FS-1
     - high
     - div at ff, 1.14 V, 105 C divided by 9.4, 11 and 12.5 for moduli 9, 10
       and 11. In div23's series pair under xq the middle node charged while xq
       was high and lifted the floating-low xq by 0.35 V when modout rose; the
       hot evaluate device then leaked yq to 0.55 V within the swallow phase.
     - The pair's gates swapped, p next to xq and modout at the foot (same
       sizes). Moduli 8 to 15 exact at every crossing from 450 to 830 MHz.
     - div bench at tt, ss, ff and at the four crossings, block row
       div_hot_moduli at every corner (RV-7,
       doc/notes/div-hot-charge-sharing.rst).
   * - FS-2
     - medium
     - pfdcp had no operating point at ss, -40 C: the stopped divider's
       dynamic nodes have no DC level there.
     - The bench holds those six nodes in a state with fb low for the
       operating point only, and times from fb's second edge. Static offset
       -7.97 ps at ss, -40 C.
     - pfdcp bench at the four crossings (doc/notes/pfdcp-cold-operating-point.rst).
   * - FS-3
     - medium
     - The model's filter fit departed 32% (ss, -40 C) and 47% (ff, 1.14 V,
       105 C) from R + C1 beside C2, so the model bench gave no figure. The
       first came from the preset pulse read by ngspice's transient fallback,
       the second from the preset's leakage pulling vctrl to 1.09 V through
       the bench's 1 TOhm hold.
     - filter_deck holds vctrl at vdd/2 through an inductor for the operating
       point and keeps the preset's pulse at its DC level.
     - model bench at the four crossings (doc/notes/filter-fit-crossings.rst).
   * - FS-4
     - medium
     - The first c2c placement put 4.66 fF of wiring on node x: at ss the
       delay was 319 ps and the duty at 1.1 GHz 47.66%, near its 47% limit.
     - The second stage placed again: x 2.42 fF, duty 48.14% at ss.
     - c2c bench on the extraction at three corners (doc/notes/c2c-layout-speed.rst).
   * - FS-5
     - low
     - The c2c input pair was drawn as two equal copies, so the pair's
       centroids lay 0.51 um apart and every finger of each device had its
       drain on the same side. The merged extraction hides both, and the
       mismatch samples do not model gradients.
     - The second copy mirrored (common centroid); inp and inn wiring 0.80
       and 0.78 fF.
     - c2c bench on the extraction; DRC and LVS of c2c
       (doc/notes/c2c-layout-centroid.rst).
   * - FS-6
     - medium
     - In the logic's first routed run the clk_r4 root buffer drove 16 loads
       against the library's fanout limit of 8, and rst_n had no input delay.
     - CTS_BUF_DISTANCE 50; rst_n bounded at 2 ns without a hold check.
     - flow bench (flow_violations, flow_setup, flow_hold)
       (doc/notes/logic-flow-clock-root.rst).
   * - FS-7
     - medium
     - The datasheet generator took each row's source (extracted or
       schematic) from the configuration of the day, not from the run it read,
       so a run with a schematic c2c read as fully extracted; and a statistic
       row from too few samples printed as met.
     - The source comes from each bench's cells.spice in the run; a row short
       of samples prints as incomplete.
     - tests/test_datasheet.py (a run with schematic c2c under a configuration
       that draws it; a 3-sigma row from 2 of 20 samples).
   * - FS-8
     - low
     - The datasheet said that a new N takes effect when the search is
       restarted. The RTL applies register 1 on the next reference edge, so a
       write during a band search changes its count target partway.
     - The datasheet now says what the RTL does: write N in reset or before a
       restart; a write during a search is not supported. The RTL is not
       changed.
     - None yet (an Icarus case of a write in RUN was run in the review only).
   * - FS-9
     - low
     - The flow's KLayout deck reports 12 whole-chip density rules on the
       310 um block, which metal fill does not clear.
     - None in the block. The flow bench prints them apart and counts every
       other rule; they are not checked in this project.
     - flow bench (doc/notes/logic-flow-density.rst).
   * - FS-10
     - medium
     - The spur bench's first deck started from 0 V: vctrl moved 63 mV in the
       second period and the phase error was still 12 ps after 28 periods. With
       fb placed on the reference, mismatch samples took over 40 periods to
       repeat, because the step to each sample's static offset excites the
       loop's slow mode near the filter zero (R C1 = 580 ns).
     - The bench solves an operating point at the lock level with the PFD in
       reset, finds the static offset from two probe runs of 5 periods, and
       starts the judged run with fb on it. Tables carry fifteen digits.
     - spur bench at three corners and ten mismatch samples
       (doc/notes/spur-bench-start.rst).
   * - FS-11
     - high
     - The bias bench's power-up at ss on the extraction ended 3.8% from the
       operating point at 400 ns; at ss, -40 C the start-up never released
       (nb at the rail, nc at 0.28 V), and the replica loop had 34.9 deg in
       band 0 there. The start-up sensed nc, which the start-up itself held
       low, and the band cascode lines, fed through single NMOS pass gates,
       were pumped above vbc as the ring started.
     - Start-up sensing nb with a 2 um Msu1, PMOS halves on the pass gates,
       and a 400 Ohm zero in the replica loop, drawn in the vco (RV-8).
     - bias bench at tt, ss, ff and the four crossings, bias_cold at every
       corner (doc/notes/rbias-startup-cold.rst).

Review of the finished specification
------------------------------------

A clean clone of the landed project was run through CI, and the bias, ring,
supply, divider and model benches were run by hand at the corners and crossings
that the project listed as open. RV-5 to RV-11 are mended in this tree, and
QR-1 is built. random_jitter and supply_jitter now read true figures, which the
quiet ring (QR-2 to QR-4 and the rest of revision B) must bring under their
limits, so both stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-5
     - critical
     - The random jitter estimate counts vbn alone. With vbp and vbc weighted by
       the held ring's sensitivities (-11.4, -7.45 and about -2.4 /V at tt) it
       is about 62 ps, not 20.4 ps. The replica half cell's small fingers give
       54.7 ps, mostly flicker.
     - The model bench steps every line of the held ring by 3 mV of both
       signs at the lock point and runs one .noise of the whole vco whose
       output is the lines' sum weighted by those slopes. In the clean-clone
       run of 3b8ee55 random_jitter reads 62.9 ps at tt (60.2 and 63.8 ps at
       ss and ff), printed by line and by part of the bias: the replica half
       cell 56.0 ps, the reference core 16.2 ps, vsw 13.4 ps, the ring's own
       cells 9.9 ps. A 25 MHz sine on vbn moves the ring within 1.3% of its
       step slope at every corner. The free-running ring is 19.1 dB above
       Abidi's bound at 1 MHz. The quiet ring is the fix.
     - model bench (random_jitter in signoff/pending, by line and part); fm
       bench (block row line_fm)
       (doc/notes/model-every-bias-line.rst).
   * - RV-6
     - high
     - The supply bench applies 281 mV pk-pk at tt to reach 20 mV of 20 MHz
       component, 14 times the specified ripple.
     - The injector's clock edges are 5 ns, its RC is half a ripple period and
       it draws its current through its own 20 MHz filter, all kit devices. The
       total is 0.96 to 1.00 times the 20 MHz component at tt, ss and ff, and
       supply_jitter reads 43.1, 73.9 and 54.6 ps on it. The bench prints Ks
       of each bias line at 20 and 40 MHz.
     - supply bench at three corners (supply_ripple, supply_ripple_ratio,
       supply_jitter in signoff/pending).
   * - RV-7
     - critical
     - div divided by 6.85 at N = 10 and 500 MHz at ff, 1.14 V, 105 C.
     - FS-1's stack order is back in div23. The div bench reads moduli 8 to 15
       at 450, 600 and 830 MHz, 1.2 times the top of the fastest band the loop
       may lock in (band 8 at ff, 690.5 MHz).
     - div bench at tt, ss, ff and the four crossings; block row div_hot_moduli
       (450 MHz, 105 C, 1.14 V) at every corner in CI; the loop at N = 10 at
       that crossing locked in one recorded run (bench loop_n10,
       doc/notes/crossings-open.rst).
   * - RV-8
     - critical
     - rbias stuck at ss, -40 C with nb at the rail and nc at 0.28 V; the
       replica loop had 34.9 deg there in band 0.
     - FS-11's start-up, drawn. The bias bench starts it from 0 V and from the
       stuck levels, and prints how far nc has risen when the start-up lets go
       (bias_release, at least 20%). Least margin 48.8 deg (V-I loop, ss,
       -40 C); replica loop 68.9 deg there.
     - bias bench at tt, ss, ff and the four crossings; bench bias_cold
       (-40 C, 1.14 V) with rows bias_cold_starts and bias_cold_margin at every
       corner in CI (doc/notes/rbias-startup-cold.rst).
   * - RV-9
     - medium
     - The README, signoff/pending and this review said that fixes waited on
       branches that the repository does not hold.
     - Both fixes are in main, and the documents describe only what the
       repository holds.
     - The notes and this table as they stand; the divider and bias runs
       above.
   * - RV-10
     - medium
     - The README had no short default job and no test-only command, signoff
       sim failed without the Python environment on PATH, and the results came
       from several commits.
     - The README starts with the main job, make pytest, and make sim for one
       bench at one corner, each with the environment in place. Its results and
       the datasheet's tables come from one clean-clone CI run, which they name.
     - .ci/run on a clean clone; doc/datasheet.py.
   * - RV-11
     - critical
     - CI on 8 cores took 169 minutes and 843 CPU minutes, and 16 items gave no
       value because the loop, spur and lor benches passed their wall times.
     - Each command bench runs one ngspice job at a time in CI and signoff gets
       every core. The loop rows moved to the specification's two-run form,
       the latch-width fault reruns a four-point start check, and the vco row
       reads the bands' window ends only. The ring runs measure 3 cycles and
       the sweep runs the window's middle in four bands only; the band-step,
       lor, spur, quad and pfdcp benches stop once their figures are read; the
       longest block benches' rows come first, so signoff starts them early.
       Every row and limit is kept. The clean-clone run of 3b8ee55 took 55.0
       minutes and 364 CPU minutes, every bench under half its minutes.
     - doc/cpu_time.rst, generated from that run; doc/notes/ci-time.rst.
   * - QR-1
     - high
     - vctrl reaches the ring through vbn at once and through the replica loop
       later, with opposite signs: a right-half-plane zero that costs phase at
       the crossover, which the flat-k model does not see.
     - The vctrl bench takes the ring's response from a 10 mV step on vctrl
       and fits one pole and one zero; the model and loop benches run the
       step at their lock point and use the fit for bandwidth, phase margin
       and the step comparison. The zero lies in the right half-plane at every
       corner (28, 17 and 53 MHz at tt, ss and ff). The excess phase at the
       crossover is 3.7, 6.3 and 2.1 deg at tt, ss and ff, so ss is above the
       plan's 5 deg and stays open for the quiet ring's replica loop. Phase
       margin reads 60.8, 58.9 and 61.5 deg, and the rows still pass.
     - model bench (bandwidth, phase_margin), loop bench (model_agreement);
       the vctrl bench in bands 0 and 31 (make vctrl).
   * - QR-2
     - high
     - A low-pass filter on Mfix's gate would hold the bias 2.3 us after
       power-up and add as much noise as it removes.
     - The quiet ring cascodes the PMOS sources and decouples their gates to
       vdda, with no filter. Belongs to the quiet ring.
     - bias bench (bias_starts), band-step and model benches once it is built.
   * - QR-3
     - high
     - The V-I mirror alone gives 7.9 ps, more than the plan's share for every
       bias line.
     - The budget is split by named source (ring 5, lines 7.5, pump and filter
       2.5, divider 1 ps). The split is the quiet ring's; the model bench now
       prints the V-I converter's part (8.4 ps at tt) with the others.
     - model bench (random_jitter by line and by part of the bias).
   * - QR-4
     - medium
     - The swing reference vsw reaches the replica amplifier unfiltered; Rsw
       alone gives about 11 ps.
     - vsw filtered with a start-up bypass and counted. The filter belongs to
       the quiet ring; vsw is counted now, through the lines it moves
       (12.9 ps at tt).
     - model bench (random_jitter by part); bias bench (bias_starts) once the
       filter is built.


Building the quiet ring
-----------------------

Revision B was designed on the schematic with the plan's wire loads, drawn,
and run through CI on a clean clone. That run, on commit 55ac147, failed at ss
and ff in ways that the schematic runs at tt had not shown. The rows below
are what it and the runs after it found (QB-1 onwards). QR-2 to QR-4 are
built: the PMOS sources are cascoded with their gates decoupled to vdda, the
bias lines are counted by part, and vsw is filtered with a start-up bypass.
QR-1's target, under 5 deg of excess phase at the crossover, is not met
(QB-6).

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - QB-1
     - high
     - In band 31 at ss the ring swings 0.357 V at the low end of the window,
       against the 0.4 V of a full swing (start bench on the extraction; the
       schematic read the same). ring_starts, start_ring_starts and the
       band-step run failed at ss.
     - Rsw 14 um puts the swing reference 0.47 V below vdda. Band 31 at ss
       swings 0.43 to 0.48 V; k falls from 0.239 to 0.210 /V.
     - start and ring benches (ring_starts, start_ring_starts);
       doc/notes/ring-swing-band31-ss.rst.
   * - QB-2
     - high
     - At ss, 105 C the bias is 6.7% from its level (vbp) at the end of the
       400 ns power-up: the cascode gate line ncp got 7.5 uA against 3 pF and
       held the cascodes off until 280 ns.
     - Mcb1 and Mcb2 four times wider at their lengths (30 uA).
     - bias and bias_cold benches (bias_starts, bias_cold_starts);
       doc/notes/rbias-cascode-gate-start.rst.
   * - QB-3
     - high
     - The replica loop kept 32 deg at ss, -40 C in band 0 (17 deg with QB-1's
       swing): with the loads saturated, nrep's pole falls near the 82 to
       99 MHz crossover.
     - A 1.5 pF Miller cap from vbp to nrep splits the poles: 63 to 65 deg
       in band 0 at -40 C (clean-clone CI run of 5757efc). A larger decap, source degeneration and shorter
       mirrors were tried and are recorded.
     - bias_cold bench (bias_cold_margin);
       doc/notes/rbias-replica-miller.rst.
   * - QB-4
     - high
     - At ff the model bench stopped: band 0 sat at 524 MHz at the preset,
       and the window that the fitted band scale gave it started at 502 MHz,
       above the 500 MHz target.
     - QB-1's larger swing moves the ring 2 to 4% lower; band 0 starts at
       480 MHz at ff (vco configuration, extracted with the c2c loads).
     - model and loop benches at ff.
   * - QB-5
     - high
     - supply_jitter read 34.9 ps at ss (30.8 ps after QB-1 and QB-3). The
       loads' VSG moves 178 MHz/V at 20 MHz, because the replica loop can't
       follow there and vbp is held by its capacitances.
     - Mkp 75 by 8 um. 27.2 ps at ss; a 100 um Mkp gave 24.3 ps but left
       the power-up at ss 1.9% from its level against 2%.
     - supply bench (supply_jitter, Ks by line from 20 to 100 MHz);
       doc/notes/rbias-vbp-decap-supply.rst.
   * - QB-6
     - medium
     - vctrl's path has 7.2, 11.9 and 4.6 deg of excess phase at the
       crossover at tt, ss and ff (up to 15.5 deg in band 31 at ss), against
       the plan's 5 deg. QB-3 and QB-5 slow the replica loop at 105 C.
     - Open. The loop keeps its phase margin at the three corners with the
       measured response; at the fast, hot crossings it does not (QB-9).
     - make vctrl (doc/vctrl_response.rst); model bench (phase_margin);
       doc/notes/ring-vctrl-response.rst.
   * - QB-7
     - medium
     - At ff, 1.14 V, 105 C bands 22 to 31 do not reach a full swing from a
       balanced start, and the phase margin is 45.1 deg (54.3 deg at ss with
       best-case passives).
     - Open. The pair and latch do not scale with the band, and QB-6 costs
       the margin (QB-9).
     - make crossings (doc/crossings.rst); doc/notes/crossings-open.rst.
   * - QB-8
     - medium
     - On the quiet ring's curves, 4 of the logic bench's 46 cases fail: the
       lock cases on curves scaled by 1.25 (tt N = 10, ff N = 10 and 11) and
       by 0.7 (ss N = 12) fall outside its 2.2 to 1 range, and the search
       ends in cal_fail. The curves of revision A had hidden this until
       they were made anew.
     - Open, in signoff/pending with lordet_level, whose row it is.
     - logic bench (logic_bench); doc/notes/logic-scaled-curves-range.rst.
   * - QB-9
     - high
     - phase_margin at ff, 105 C is 45.3 deg (1.26 V) and 45.1 deg
       (1.14 V), at ss_bcs 54.3 deg. vbp waits on the replica loop; four
       fixes failed.
     - Open, in signoff/pending.
     - model bench at the crossings; doc/notes/rbias-vctrl-path-hot.rst.
