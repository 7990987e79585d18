Loop bench: the specification's two-run form
============================================

The loop bench (benches/two_runs.py, bench ``loop``) holds the lock rows, the
model's agreement and the power in the specification's two-run form. The whole
transistor loop from the 0.5 ns step until it has settled does not fit the
30 CPU minutes a corner that the specification allows on this machine: with 12
to 14 jobs sharing the 8 cores in CI it took about 30 CPU minutes a corner, and
run alone it passed 45 CPU minutes at 1.84 of its 2.12 us at tt (design review,
RV-11). It stays available as bench ``loop_whole`` (make loop-whole) for a
recorded run.

Block fits
----------

The bench fits only what the two runs and the step model use, at its own
corner: the ring's curves (five bands at mid-window and the loop band over the
window), the filter, the pump's currents over the window, the PFD's reset
widths and the divider's delay. The band is the one that the model's search
settles on with those curves. The noise runs of the model bench (the ring's
impulse sensitivity, the cell and bias .noise runs, the pump's .noise) are left
out.

Settling run
------------

The transistor PFD, pump and filter run around the spur bench's stand-in ring
and divider. The stand-in follows a quadratic fit of the loop band's curve about
the lock point, rbias's pump reference current and vctrl's input capacitance and
leakage come from the ring's operating point, and fb's edge is fitted to the
transistor divider's rise time. fb's first edge comes 0.5 ns after the
reference's, and the run lasts 85 reference cycles. ``settle_locked`` is 1 when
the last ten phase errors are under 20 ps and those cycles hold exactly 10 N
ring cycles, counted from the stand-in's phase.

Transistor leg
--------------

The leg is the whole transistor deck with the filter preset to the vctrl at
which the free transistor ring of the loop band reads N times the reference.
That vctrl is found by secant steps on the ring bench's deck to within 0.02%.

The ring, its c2c buffers and the pump start from an operating point of their
own. A small deck holds the same cells as the top level, with vctrl held at the
lock point and the PFD's outputs at their reset levels, and solves its op in
about 4 CPU seconds. Its levels are put on the same nets of the loop as .ic,
stage 1 is kicked a swing apart, and every other net of the PLL (dividers,
gates, PFD) is set to 0 V. A run of 2 ps (about 5 CPU seconds) lists the
loop's nets for this. The transient then starts from an operating point with
every one of those nets held, which solves at once, instead of with uic.

The PFD is held in reset while the free ring runs. The run stops at 60 ns and
then once a reference period until fb is steady:

- the last three fb periods must agree within 0.05% and lie within 1% of the
  reference period, and each must hold N ring cycles,
- the fb edge aimed at is predicted from the last of those periods, and the
  reference source's delay is altered so that its edge reaches the PFD 0.5 ns
  ahead of it (the bench inverter's delay is read from the reference edges
  already run),
- the PFD's release is set 5 ns before that reference edge, and after the
  stop, so that no fb edge reaches the PFD first,
- the run resumes for ten reference cycles.

The leg's first phase error (``tr_start_ps``) is a measured input. The leg
fails only when it lies outside 0.3 to 0.7 ns. ``tr_count_ok`` needs 10 N ring
cycles in the ten cycles. The free ring does not run at exactly N times the
reference, so ``tr_correction_ps`` is the change of the phase error over the
ten cycles less the drift that the free ring's own offset gives
(``tr_drift_ps``), with the offset read from the last fb period before release.
``tr_correction_ok`` needs it negative, because the reference leads and fb must
come earlier. ``locked`` is 1 only when ``settle_locked``, ``tr_count_ok`` and
``tr_correction_ok`` all are.

The step model starts from exactly the leg's first phase error, with vctrl off
its lock point by the free ring's offset over the ring's gain, and
``step_err_pct`` is its largest gap to the leg over the ten cycles, in % of
0.5 ns. ``power_mw`` is read over the same ten cycles.

Start from the operating point
------------------------------

The leg first started from uic, with only the filter and one ring stage set,
and held the PFD for 400 ns while the bias started. At tt the free ring's first
fb edge came at 167 ns, fb's period was within 0.1% of its final value from
268 ns and within 0.02% from about 330 ns. The pump's start pushed vctrl to
0.642 V at 100 ns, and it was back within 0.2 mV of its final level by 250 ns.
That hold was most of the leg's 663 CPU seconds.

Setting the op's levels as .ic under uic does not work. The kit's PSP devices
start from their charges at 0 V, so at the first time step the nets leave their
.ic levels. In a hand run of the leg's deck at ss, vbp went from 0.229 V to
1.035 V and vbn from 0.510 V to 0.249 V within 0.3 ps, the stage nodes went to
1.47 V on a 1.14 V supply, vctrl fell from 0.546 V to 0.343 V in 10 ns, and the
ring made four slow cycles in 80 ns. With every net held for the transient's
own op, the charges match the levels. In a 40 ns hand run at ss, vbn, vbp and
vbc stayed within 1 mV of the op, vctrl within 0.1 mV of its preset, and the
ring ran at its final period from the first cycles.

From the op, the ring and its bias are settled at once and what remains is the
divider's start from 0 V. In the hand run at ss the first fb edge came at
10.5 ns, its first period was 24 ps short, and the next three agreed within
0.01%. The bench's runs:

======================  =======  =======  =======
Figure                  tt       ss       ff
======================  =======  =======  =======
tr_free_settled_ns      8.6      30.5     8.4
tr_steady_ns            80       100      80
tr_release_ns           83.00    105.09   82.81
tr_vctrl_release_v      0.58210  0.54560  0.59910
tr_ring_lock_v          0.58213  0.54561  0.59911
======================  =======  =======  =======

``tr_free_settled_ns`` is the first fb edge from which every period lies within
0.1% of the last, and ``tr_steady_ns`` is the stop at which the placing found
three periods within 0.05%.

Start check at ss
-----------------

The leg's first version stopped at 398 ns and placed the reference from the
mean of the last three fb periods, and it failed when the first phase error was
more than 10 ps off 0.5 ns. At ss the free ring was still speeding up at 398 ns
(fb periods 20.049, 20.043 and 20.032 ns before the stop, 20.024 ns after), so
the fb edge came 25 ps before the predicted one and the leg started at 477.7 ps
(signoff sim signoff/txpll.toml loop --corner ss). The start is now measured
and the model starts from it, the prediction uses the last period, and from the
op the ring is steady before the release. The ss run below started at
498.87 ps.

Placing within the run
----------------------

The whole loop placed its reference from a separate 445 ns run with the PFD
held, which cost about as much as the leg itself. Within one run the placing
costs nothing, and it reads the divider's edges of the run that is judged.

An earlier version released the PFD at 400 ns and aimed at the first fb edge
5 ns after it. At ss an fb edge came at 403.0 ns, between the release and the
placed reference edge, so the PFD saw fb first and the pump discharged vctrl for
19.5 ns. vctrl fell from 0.547 V to 0.299 V and the leg started 416.9 ps behind
instead of 500 ps (signoff sim signoff/txpll.toml loop, ss). The release now
follows the placed edge as listed above. The whole loop's placing had the same
fault for an fb edge within 2 ns of its release, and takes the same rule.

Results
-------

Each column is one run of the bench, ``signoff sim signoff/txpll.toml loop
--corner CORNER``, run one corner at a time with other benches of the machine
running beside it.

========================  ==========  ==========  ==========
Figure                    tt          ss          ff
========================  ==========  ==========  ==========
band                      9           12          7
settle_locked             1           1           1
tr_free_ppm               +669        -1,145      +1,121
tr_start_ps               498.12      498.87      499.13
tr_ring_cycles            120         120         120
tr_drift_ps               -120.37     +206.09     -201.86
tr_correction_ps          -414.47     -522.69     -382.02
locked                    1           1           1
step_err_pct              9.94        14.83       7.80
power_mw                  4.015       3.588       4.579
========================  ==========  ==========  ==========

At tt the free ring ran 669 ppm fast, which is the difference between the ring
bench's loads and the top level, since vctrl held its preset within 0.03 mV.
The model's largest gap comes in the first cycles, where the transistor loop
corrects later than the model (at ss the leg's error grew from 498.9 ps to
527.1 ps in the first cycle, the model's fell to 478.7 ps).

CPU seconds by part:

========================  ======  ======  ======
Part                      tt      ss      ff
========================  ======  ======  ======
ring curves               182.4   124.3   153.9
filter and pump           9.0     7.0     5.9
ring lock point           18.8    14.6    17.1
PFD                       59.8    46.2    36.6
divider                   17.3    12.5    14.7
stand-in fits             53.3    44.6    43.5
settling run              109.8   139.0   133.7
leg start (op and nets)   9.5     8.7     8.4
transistor leg            279.1   283.8   296.3
total                     739.0   680.6   710.1
wall time, bench          497.4   409.3   447.8
========================  ======  ======  ======

The signoff sim command took 8.5, 7.0 and 7.6 minutes of wall time at tt, ss
and ff. Before the start from the op, the leg took 663.2 CPU seconds and the
bench 1,171 s at tt.

The columns above were run before rbias's start-up released by nb and the
divider's reordered series pair. With both, the bench at tt read locked = 1,
step_err_pct = 9.86 and power_mw = 4.017, with tr_start_ps = 499.46,
tr_free_ppm = +377, tr_correction_ps = -430.45, tr_steady_ns = 100 and
tr_release_ns = 116.36. It took 794.5 CPU seconds (ring curves 148.3, PFD
56.7, stand-in fits 28.6, settling run 158.9, transistor leg 349.6) and 9.0
minutes of wall time. The release came one fb period after the steady check,
because the check fell less than 5.5 ns before the next fb edge.

Modulus 10 at ff, 1.14 V, 105 C
-------------------------------

The bench at N = 10 at that crossing (signoff sim
signoff/crossings/txpll.toml loop_n10 --corner ff_hot_low) was run once, with
the divider's series pair in its earlier order. It stopped in the model's
divider fit, whose fb periods were 4.1, 12.1, 4.0, 6.1 and 12.1 input periods.
The leg's divider, from its 0 V start, gave fb periods of 12 and 4 ring cycles
in turn (24.0 and 7.95 ns) up to 380 ns, so the leg never found three equal
periods and placed no reference. That is the stack-node fault of the divider at
105 C that its reordered series pair removes. The run was not repeated with the
reordered pair.
