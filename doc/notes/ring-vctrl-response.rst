Ring: vctrl's path through the bias, and the loop with it
=========================================================

The model took the ring's gain k as flat, a constant d ln f / d vctrl from DC
up. vctrl reaches the ring through vbn at once and through the replica loop's
answer on vbp later, with opposite signs, so the ring's response to vctrl has
its own phase and gain shape near the loop's crossover.

What the ring does
------------------

A trial run of the vctrl bench's deck at tt (band 9, vctrl 0.581 V, a 10 mV
step at 100 ns, 200 ns after it, signoff sim) gave the ring's frequency after
the step, in MHz/V of the step, averaged over 5 ns:

- 0 to 10 ns: -7 and then -49. vbn moves first and the ring slows.
- 25 to 30 ns: 282, as the replica loop's answer on vbp arrives.
- 55 to 60 ns: 160, an undershoot.
- from 90 ns: 170, the DC gain (k = 0.283 /V against the curve's 0.285 /V).

So vctrl acts through a right-half-plane zero and a lightly damped replica
loop, which rings at about 18 MHz (the transformed response's gain peaks at
2.3 times its DC value there). The trial run showed that the ring and its bias
drift by 0.05% for about 70 ns after the balanced start, which sets the wait
before the step.

Bench
-----

A sine from 0.3 MHz would need microseconds of the 600 MHz ring at about
0.35 CPU s per ns, so the bench takes the response from a step instead.
benches/vctrl.py runs the drawn ring with its own bias and the c2c loads at
the lock point, waits 100 ns, steps vctrl by 10 mV, and records the ring's
frequency over every stage's rising and falling edges (eight samples a
cycle). The record after the step, r(t) in Hz/V, gives the response at any
frequency as

    H(jw) = r(inf) + jw * integral of (r(t) - r(inf)) e^(-jwt) dt,

with r(inf) the mean of the last 40% of the record. This is read at 41
frequencies from 0.3 to 10 MHz and fitted with k (1 + s tz) / (1 + s tp),
the zero free in sign (model/response.py).

One pole and one zero cannot follow the ringing above about 3 MHz, so the
fit weights each point by |T S| of the flat-k loop, which is how far an error
there moves the closed loop (it peaks near the crossover), and it holds the
fit's gain far above the band, tz / tp, to the largest gain the record shows
up to 100 MHz. Without that bound the fit drops the pole, and the event model
of the step then passes the pump's 235 ps pulses to the ring with no limit.
Fitted uniformly over the band, on the trial run's record, the zero lands
at 12.2 MHz and the excess phase at the crossover reads 5.9 deg at tt,
against 2.9 deg in the transformed record, so the weighting matters.

make vctrl runs the bench at tt, ss and ff: a 300 ns record in the lock band
and in bands 0 and 31 (at the lock point's vctrl), and in the lock band a
5 mV sine at the flat-k loop's crossover, started once the step has settled,
whose gain and phase are fitted over half a period after a 100 ns onset. The
figures are in the document "Ring response to vctrl", which
doc/vctrl_response.py writes. The bench's first run at tt (before the fit's
gain bound and with an 80 ns wait) read the check sine at 1.274 MHz within 0.05 deg and
1.0% of the step's transform there, so the step gives the same response as
the sine.

The model bench runs the same step at the lock point of N = 12 with a 160 ns
record (vctrl_cpu_s 92, 78 and 117 s at tt, ss and ff), and the loop bench
runs it at its own lock point. The fitted pole and zero go into the loop of
every modulus (model/loop.py, the open loop and its step response) and into
the event model of the step (model/step.py, a fifth state for vctrl through
the pole). k stays the curve's slope at each lock point; the step's DC gain
agrees with it within 0.7% at every corner (vctrl_vs_curve_k_pct).

Fitted response at the lock point
---------------------------------

From the model bench at each corner (signoff sim signoff/txpll.toml model
--corner tt, ss, ff), band 9, 12 and 7:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Right-half-plane zero (MHz)
     - 28.4
     - 16.9
     - 52.7
   * - Pole (MHz)
     - 66.0
     - 29.9
     - 149.9
   * - Peak gain over DC
     - 2.32
     - 1.77
     - 2.85
   * - Crossover (MHz)
     - 1.275
     - 1.184
     - 1.398
   * - Excess phase at the crossover, fitted (deg)
     - -3.67
     - -6.29
     - -2.06
   * - Excess phase at the crossover, transformed record (deg)
     - -2.93
     - -5.24
     - -1.49
   * - Response at 1 MHz (gain, phase)
     - +0.9%, -2.3 deg
     - +1.3%, -4.4 deg
     - +0.7%, -1.0 deg
   * - Response at 10 MHz (gain, phase)
     - +70%, -47 deg
     - +68%, -80 deg
     - +54%, -26 deg

The make vctrl runs (300 ns records) read the same lock bands within
0.07 deg: fitted -3.66, -6.30 and -2.05 deg, transformed -2.86, -5.28 and
-1.48 deg at tt, ss and ff. Bands 0 and 31 read -3.97 and -3.25 deg fitted
at tt (-3.16 and -2.47 transformed), -6.56 and -6.23 deg at ss (-5.51 and
-5.20) and -2.30 and -1.68 deg at ff (-1.76 and -1.13). The check sine in
the lock band read within 0.07 deg and 0.7% of the step's transform at tt,
ss and ff.

The fit is 0.6 to 1.1 deg more pessimistic at the crossover than the record.
At ss the excess phase is above the 5 deg that the architecture allows ("The
quiet ring"), in the fit and in the record alike. The replica loop is slowest
there.

The loop with the fitted response
---------------------------------

Model bench, worst of N = 10, 11 and 12. "Flat k" is the same run's loops
without the pole and zero (flat_bw_mhz, flat_pm_deg). The tt run came before
those two figures were added, so its flat column was computed from the loop
parameters it printed (Icp, R, C1, C2 and k of each modulus), which give its
fitted figures back within 0.0003 MHz and 0.002 deg.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt flat k
     - tt fitted
     - ss flat k
     - ss fitted
     - ff flat k
     - ff fitted
   * - bandwidth (MHz)
     - 1.958
     - 2.146
     - 1.804
     - 2.117
     - 2.147
     - 2.263
   * - phase_margin (deg)
     - 64.54
     - 60.84
     - 65.15
     - 58.86
     - 63.52
     - 61.47
   * - lock_time (us)
     - 11.67
     - 11.67
     - 11.67
     - 11.67
     - 11.67
     - 11.67

The margin falls by the excess phase plus the delay of the higher crossover,
and the closed loop peaks more, so the bandwidth rises. Both rows still pass
at every corner. The lock time does not change, because the search model runs
the ring on its static curve; the response settles in under 100 ns, against a
lock time of 11.7 us.

Step comparison
---------------

The loop bench (signoff sim signoff/txpll.toml loop --corner tt, ss, ff) now
runs the step at its own lock point too and holds the model's step, with the
fitted pole and zero, to its ten transistor cycles. flat_step_err_pct is the
same run's model with a flat k against the same transistor cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model_agreement, flat k (%)
     - 9.86
     - 14.05
     - 9.93
   * - model_agreement, fitted response (%)
     - 6.60
     - 7.05
     - 8.38
   * - locked
     - 1
     - 1
     - 1
   * - vctrl_cpu_s of the bench
     - 78.5
     - 111.5
     - 125.2
   * - cpu_s of the bench
     - 739.3
     - 690.8
     - 894.3

The transistor loop corrects later than the flat-k model in the first cycles
after the step, which is what a right-half-plane zero does, and the fitted
response takes a third to a half of that gap away at tt and ss and a sixth at
ff, where the zero is fastest. Other benches ran on the machine beside
these runs, which raises their CPU times.

Bench failure
-------------

The first ff run of make vctrl stopped with "the run ended at 8.577e-07 s,
before 8.577e-07 s". The deck writes the stop time to five digits and the
bench compared the end of the table with the unrounded time, so a run with
the check sine could fail by rounding alone (tt and ss passed by chance). The
check now allows one time step, and ff was run again alone (signoff sim
signoff/txpll.toml vctrl --corner ff).

Cost
----

The step adds 78 to 125 CPU s to each model and loop bench run at a corner
(figures above, the highest at ff under load), within the 150 s allowed. The
vctrl bench itself is not run by signoff run.

Revision B
----------

The quiet ring's replica loop is slower than revision A's where it matters
here, at 105 C: its Miller cap and the larger vbp decap keep it stable at
-40 C and make vbp follow vdda (doc/notes/rbias-replica-miller.rst,
doc/notes/rbias-vbp-decap-supply.rst). make vctrl on the design of commit
fd935c9 (doc/vctrl_response.rst) reads an excess phase of 7.2, 11.9 and
4.6 deg at tt, ss and ff in the lock band, and up to 15.5 deg in band 31 at
ss, against the plan's 5 deg. The right-half-plane zero sits at 13 to 37 MHz
and the pole at 6 to 31 MHz. The loop still keeps 57.4 deg or more at the
three corners with the measured response (model bench). The plan's 5 deg is
not met; vbp would have to follow the tail current without waiting for the
replica loop, for example through a feed-forward from the V-I converter.

A passive feed-forward was tried on the schematic with the wire loads at ss
(vctrl bench, signoff sim, lock band): a cap_cmim from nga, the V-I mirror's
gate, to vbp, so that both move down together when vctrl rises. Without it
the excess phase read 12.0 deg (zero +17.2 MHz, pole 8.1 MHz), with 0.9 pF
12.2 deg and with 2 pF 12.3 deg. vbp carries about 15 pF of its own, and the
loads need vbp to move about as far as nga for the same share of current, so
a cap divider of a few percent cannot do it and only loads nga. What is left
is an active path, a copy of the V-I current into a device that sets part of
vbp, which the replica loop then trims.
