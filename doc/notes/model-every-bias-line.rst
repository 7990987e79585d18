Model: random jitter counted only the tail line
===============================================

The model bench estimated 20.4 ps of random jitter at tt (clean-clone CI run of
commit 47e0525). Its bias share came from one .noise of the vco whose output
was vbn, referred to vctrl, on the assumption that the replica loop holds vbp.
It does not: the replica loop sets vbp from the replica half cell's own
devices and copies their noise onto the loads of all four stages, and vbc and
the band lines reach the ring too. With every line counted the estimate at tt
is 61.3 ps (signoff sim model at tt on commit f6a1685), and the bias lines
carry 96.6% of its variance. The tables below are from that run; the ss and ff
figures are from signoff sim model and fm on commit 9e9a349, which differs only
in running the switched-off band lines alone too.

How each line is counted
------------------------

The held ring (the vco without rbias, every bias line on a voltage source at
its level at the lock point) is stepped by +3 mV and then -3 mV on one line at
a time, every other line held, all in one transient (benches/held.py). The
period is read from the rising and falling crossings of all four stages after
1.25 cycles of settling, over 2.5 cycles, and the central difference gives
d ln f / dV of each line. One .noise of the whole vco at the lock point then
has as its output the sum of the lines weighted by these slopes, so that the
lines' noise adds with its correlation kept. The replica, the swing reference
vsw and the V-I converter count through the lines that they set. The same run
gives each device's share, which we sum by the part of rbias that the device
belongs to (its drain and source nets); these parts add in power to the bias
total. Each line is also run alone; those figures leave out the correlation
and do not add up to the total.

The held ring's slopes at tt, band 9, vctrl 0.581 V (signoff sim model at tt):

.. list-table::
   :header-rows: 1

   * - Line
     - d ln f / dV (1/V)
     - MHz/V at 600 MHz
   * - vbn
     - -11.40
     - -6,841
   * - vbc, vbc0, vbc3
     - -1.39, -0.107, -0.858
     - -834, -64, -515
   * - vbp, vbp0, vbp3
     - -4.39, -0.338, -2.70
     - -2,636, -203, -1,618
   * - band lines switched off (vbc1, vbc2, vbc4, vbp1, vbp2, vbp4)
     - 0.002 or less
     - 1.2 or less
   * - vdda, every line held to vss
     - +7.33
     - +4,400

vbp and its band copies sum to -7.43 /V and vbc with its copies to -2.36 /V,
as the design review found (RV-5). vdda's slope holds the loads' gates to vss,
so it contains their VSG; a line that follows vdda cancels most of it.

We compared the steps with a run of 5 mV steps and eight cycles on stage 1's
rising and falling edges (109 CPU s): every slope above 0.1 /V agreed within
3%. At 5 mV, vbn's slope differs by 25% between the two sides, so the steps
are 3 mV.

How the bias share splits
-------------------------

At tt (signoff sim model at tt, N = 12):

.. list-table::
   :header-rows: 1

   * - Part of the vco
     - Random jitter (ps)
     - Share of the bias variance (%)
   * - Replica half cell (loads and tails on nrep, nrt)
     - 54.4
     - 81.5
   * - Reference core (Mr1 to Mr4, Rref, start-up)
     - 15.6
     - 6.7
   * - Swing reference vsw (Rsw, Msw)
     - 12.9
     - 4.6
   * - Tail diode (Mds, Mdc)
     - 10.0
     - 2.7
   * - V-I converter (Mv1 to Mv7, Rvi)
     - 8.4
     - 1.9
   * - Replica amplifier (Mo1 to Mo9)
     - 7.6
     - 1.6
   * - Fixed current (XMfix)
     - 5.4
     - 0.8
   * - vbc driver, band switches, decaps, ring cells, pump mirror (Mcp)
     - 1.3, 1.1, 0.5, 0.02, 0.04
     - 0.1 together
   * - All bias lines
     - 60.2
     - 100

Through each line alone, vbp gives 46.2 ps, vbn 32.8 ps, vbp3 28.4 ps, vbc
13.5 ps, vbc3 8.6 ps, vbp0 3.6 ps and vbc0 1.1 ps. These add in power to 65.5 ps,
not to the 60.2 ps of the sum, because the lines are correlated: vbp0 and vbp3
are vbp through the band switches, and the replica loop moves vbp against the
noise that it sees through vbn. Lines whose slope is under 0.01 /V (the band
lines switched off) count in the sum but are not run alone.

The ring's cells give 11.2 ps, the pump 1.2 ps and the filter resistor 1.3 ps.
The free-running ring from its cells alone is at -92.5 dBc/Hz at 1 MHz, 20.5 dB
above Abidi's least phase noise of a ring at its 2.17 mW, 7.33 kT/P (f0/df)^2
(A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal
of Solid-State Circuits, 2006).

At ss the estimate is 57.5 ps and at ff 62.8 ps (bias lines 61.8 ps, replica
56.5 ps; signoff sim model at ff, band 7).

Cross-check
-----------

The fm bench puts a 2 mV, 25 MHz sine on vbn of the held ring (band 11,
vctrl at vdd/2, three modulation periods after the two steps in the same run)
and fits ln f of each period to the sine. The in-phase part against the step
slope is the block row line_fm, within 20%:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step slope (1/V)
     - Sine, in phase (1/V)
     - Gap (%)
     - CPU (s)
   * - tt
     - -10.95
     - -10.86
     - -0.9
     - 32
   * - ss
     - -6.78
     - -6.69
     - -1.3
     - 55
   * - ff
     - -15.62
     - -15.53
     - -0.6
     - 66

A quadrature part of about 11% of the slope (1.2 /V at tt) shows a lag of
about 6 degrees at 25 MHz; the magnitude matches the steps within 0.3%.

CPU time
--------

The held steps and the line noise add about 70 CPU s a corner to the model
bench. To keep the bench near its old total, the kicked run takes 16 kicks
instead of 32, at the same 200 steps a cycle (hand runs of run_ring_noise at
tt, band 9):

.. list-table::
   :header-rows: 1

   * - Kicks, steps a cycle
     - Ring cells (ps)
     - Ring at 1 MHz (dBc/Hz)
     - CPU (s)
   * - 32, 200
     - 11.28
     - -92.42
     - 129 to 154
   * - 16, 200
     - 11.20
     - -92.48
     - 72 to 76
   * - 32, 100
     - 12.20
     - -91.73
     - 90
   * - 16, 100
     - 12.64
     - -91.42
     - 45

The ring's share moves by 0.7% with 16 kicks, while 100 steps a cycle moves it
by 8 to 12%, so the steps stay at 200. The line noise runs at five points a
decade from 1 kHz to 100 MHz; the free ring's bias jitter from the sum at ten
points a decade differed by 0.003%.

The bench's CPU time follows the machine's load, which other jobs set during
these runs. signoff sim model at tt took 297 CPU s before the change (ring fit
116, kicked run and cell noise 129, bias 4, pfd 30, div 10, pump 9) and
313 CPU s with it at a similar load (ring fit 114, kicked run and cell noise
72, bias 73, pfd 34, div 10, pump 10). That run still stepped each line for 4.5
cycles and ran every line alone; the held steps now take 37 CPU s instead of
41, and the six band lines that are switched off no longer run alone. The
last run at tt, on a busier machine, took 384 CPU s (ring fit 119, kicked run
109, bias 82, pfd 44).
