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

The whole transistor deck starts with uic and the filter preset to the vctrl at
which the free transistor ring of the loop band reads N times the reference.
That vctrl is found by secant steps on the ring bench's deck to within 0.02%.
The PFD is held in reset while the bias starts, and the run stops at 398 ns to
place the reference on fb's own edges:

- the last three fb periods must each hold N ring cycles, agree within 0.1% and
  lie within 1% of the reference period,
- they predict the fb edge that is aimed at, and the reference source's delay
  is altered so that its edge reaches the PFD 0.5 ns ahead of that fb edge (the
  bench inverter's delay is read from the reference edges already run),
- the PFD's release is set 5 ns before that reference edge, no earlier than
  400 ns, so that no fb edge reaches the PFD first,
- the run resumes for ten reference cycles.

The leg fails when its first phase error is more than 10 ps off 0.5 ns.
``tr_count_ok`` needs 10 N ring cycles in the ten cycles. The free ring does not
run at exactly N times the reference, so ``tr_correction_ps`` is the change of
the phase error over the ten cycles less the drift that the free ring's own
offset gives (``tr_drift_ps``), with the offset read from the three fb periods
before release. ``tr_correction_ok`` needs it negative, because the reference
leads and fb must come earlier. ``locked`` is 1 only when ``settle_locked``,
``tr_count_ok`` and ``tr_correction_ok`` all are.

The step model is started from the leg's first phase error, with vctrl off its
lock point by the free ring's offset over the ring's gain, and
``step_err_pct`` is its largest gap to the leg over the ten cycles, in % of
0.5 ns. ``power_mw`` is read over the same ten cycles.

Placing within the run
----------------------

The whole loop placed its reference from a separate 445 ns run with the PFD
held, which cost about as much as the leg itself. Within one run the placing
costs nothing, and it reads the divider's edges of the run that is judged.

Its first version released the PFD at 400 ns and aimed at the first fb edge
5 ns after it. At ss an fb edge came at 403.0 ns, between the release and the
placed reference edge, so the PFD saw fb first and the pump discharged vctrl for
19.5 ns. vctrl fell from 0.547 V to 0.299 V and the leg started 416.9 ps behind
instead of 500 ps (signoff sim signoff/txpll.toml loop, ss). The release now
follows the placed edge as listed above. The whole loop's placing had the same
fault for an fb edge within 2 ns of its release, and takes the same rule.

Start of the leg
----------------

The release stays at 400 ns or later. At tt the free ring's first fb edge came
at 167 ns, fb's period was within 0.1% of its final value from 268 ns and
within 0.02% from about 330 ns. The pump's start pushed vctrl to 0.642 V at
100 ns, and it was back within 0.2 mV of its final level by 250 ns.

At tt the free ring ran 1,380 ppm fast at release, so fb would have come 248 ps
earlier over nine cycles by itself. About 600 ppm of it is vctrl's rise from
its 0.5821 V preset to 0.5842 V during the hold (the pump's start), and the rest
is the difference between the ring bench's loads and the top level.

Results
-------

========================  ==============  ====================
Figure                    tt              ss
========================  ==============  ====================
settle_locked             1               1
tr_release_ns             400             417.5
tr_free_ppm               +1,380          -1,957
tr_start_ps               500.29          476.4 (fails)
tr_ring_cycles            120             120
tr_drift_ps               -248.33         +352.2
tr_correction_ps          -350.69         -699.9
locked                    1               not printed
step_err_pct              10.66           not printed
power_mw                  4.017           3.400
========================  ==============  ====================

The tt column is the bench's run at tt (signoff sim signoff/txpll.toml loop
--corner tt), made before the release rule above. It released at 400 ns, 7.6 ns
before the placed fb edge. The ss column is the run with the release rule. It
stopped on the start check, because at ss the free ring was still speeding up at
398 ns (fb periods 20.049, 20.043 and 20.032 ns before the stop, 20.024 ns
after), so the fb edge came 25 ps before the one predicted from the mean of the
last three periods. Its other figures were read afterwards from the same run's
tables by the bench's own functions, with the start check set aside. The ff
corner was not run.

The leg's start at ss is open. The PFD could be released only once three fb
periods agree within 0.02%, which is later at ss than 400 ns.

CPU seconds of the tt run, by part: ring curves 185.8, filter 0.7, pump 9.0,
ring lock point 18.9, PFD 59.1, divider 17.0, stand-in fits 50.9, settling run
166.3, transistor leg 663.2. That is 1,171 s in all and 1,052 s of wall time,
with other benches of the machine running beside it, against 12 CPU minutes
aimed at.
