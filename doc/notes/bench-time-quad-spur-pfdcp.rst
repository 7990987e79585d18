Quad, spur and pfdcp benches: shorter runs
==========================================

In the clean-clone CI run of commit 47e0525 the quad bench took about 80 CPU s
a sample over its 20 samples, the spur bench about 310 CPU s a run over its 13
runs, and the pfdcp deck about 8 minutes a corner. We shortened all three and
kept their rows and what each row shows.

CPU seconds on this machine depend on what else runs on it. The probes and
loop of two spur runs at tt with the same time steps took 98 CPU s in one and
174 s in the other, with other benches running beside them. We therefore
compare runs made close together, and count time points where it helps.

Quad bench
----------

The bench searched the operating point with kicked band runs (band 11, then
the band that the span law points to), and then made one balanced-start run of
50 cycles, whose last 20 gave the quadrature error. Each ngspice run spends
about 5 s loading the extracted ring and finding its operating point.

The quadrature settles early. Read again from the CI run's 20 tables, the
error over cycles 10 to 20 is within 0.05 deg of the one over cycles 30 to 50
in every sample (the largest gap was in sample 13). Each run now takes 20
cycles and averages the last 10.

The quadrature does depend on frequency, more below 600 MHz than above it. We
ran three samples at the band that the search chose and at the bands next to
it (hand runs of the quad deck, 25 cycles, 80 steps a cycle):

======  ==========  =============  ====================
Sample  Frequency   Quad. error    Change from 600 MHz
======  ==========  =============  ====================
1       585.9 MHz   -3.593 deg
1       653.0 MHz   -3.882 deg     -0.29 deg at +11%
3       577.8 MHz   +7.396 deg     -0.61 deg at -4%
3       601.2 MHz   +8.002 deg
3       627.0 MHz   +8.130 deg     +0.13 deg at +4%
17      554.3 MHz   -17.821 deg    +0.83 deg at -10%
17      617.1 MHz   -18.649 deg
17      654.6 MHz   -18.842 deg    -0.19 deg at +6%
======  ==========  =============  ====================

A wider tolerance would therefore move the figure by up to about 0.6 deg, so it
stays at 3%. The search now runs its quad runs themselves, all in one ngspice
session. It starts in band 9 (12 at ss, 7 at ff), the band of the nominal ring
at 600 MHz, and pauses each run at 20 ns. A run whose frequency from 8 to 20 ns
is off by more than 3% stops there (that frequency is within 0.2% of the
settled one), and the next band follows from the span law. A later run in the
session sets the band bits and vctrl with alter and starts a new transient
without reset, which would cost 4 s of loading. Runs with and without reset
gave the same figures to the fourth decimal.

Hand runs of signoff sim quad --corner tt --samples 2, the two samples side by
side, the old bench and then the new one:

========  ==========================  ==========================
Sample    Before                      After
========  ==========================  ==========================
1         -3.5909 deg, 61.5 CPU s     -3.6110 deg, 27.9 CPU s
2         -7.9457 deg, 58.6 CPU s     -7.9540 deg, 28.4 CPU s
========  ==========================  ==========================

Both samples took two runs (band 9, then 7 or 8), which is the dearer case:
2,580 time points against 5,370, and one model load instead of three. Run
again one at a time later, with more load on the machine, they took 38.6 and
39.1 CPU s with the same figures. The CI run's band runs suggest that about
half of the 20 samples are within 3% in band 9 and take one run (21.6 CPU s in
sample 2 at ss). With --corner ss,ff --samples 2 every run started and came
within 3% of 600 MHz after one or two runs, from the ss and ff first bands.

Spur bench
----------

A replay of the 13 spur runs of the CI run (their tables of vctrl) showed that
the repeat test passes long after the spur has settled. Because it counts
vctrl's drift, which decays over about seven periods, it stopped the runs
after 16 to 22 periods, while the spur read after 8 periods was already within
0.07 dB of that figure in every run. At 5% of the largest harmonic in place of
1%, the same replay stops the runs after 8 to 14 periods (8.8 on average, 19.4
before), with the spur within 0.06 dB. The test still counts the drift, so a
run whose slow mode was excited keeps running.

The ring fit swept five points of the chosen band after a band-11 probe. A
quadratic through the window's ends and middle gives the gain at the lock point
within 0.15% of the five-point fit at tt, ss and ff (from the CI run's sweeps,
0.01 dB of spur), and the sweep now starts in the band that the nominal ring
locks in at the corner (9, 12 and 7). Its middle point checks the band by the
rule of the loop bench's prediction (8.88, 11.85 and 6.80 round to the same
bands), and a second sweep is run only when it calls for another band.

Probes of 3 or 4 periods would give the static offset within 0.3 ps (from the
CI run's probe tables), but with 4-period probes and the repeat test at 3% the
loop took 14 periods at tt and 16 in two samples, so the probes stay at 5
periods. A step of 40 ps read the same spur at tt (-93.41 dBc), but the
divider's fb then rose in 76.6 ps against 67.9 ps and the phase offset moved
by 2.6 ps, so the step stays at 20 ps.

The spur before is from the CI run, after from signoff sim spur --corner tt
--samples 2 and --corner ss,ff, one run at a time. The last column scales each
part of the CI run's CPU time (fit, probes, loop) by its share of time points
that is left, which takes most of the machine's load out of the comparison.

=========  ===========  ===========  ========  ==========  ==========  ======
Run        Spur before  Spur after   Periods   CPU s, CI   CPU s, now  Scaled
=========  ===========  ===========  ========  ==========  ==========  ======
tt         -93.44 dBc   -93.41 dBc   18 to 8   310.7       123.4       65%
sample 1   -94.24 dBc   -94.22 dBc   22 to 8   330.3       115.8       60%
sample 2   -91.00 dBc   -90.96 dBc   20 to 8   320.1       124.9       62%
ss         -91.56 dBc   -91.53 dBc   20 to 8   305.4       183.9       62%
ff         -93.22 dBc   -93.21 dBc   16 to 8   298.9       150.4       68%
=========  ===========  ===========  ========  ==========  ==========  ======

A hand run of the old bench at tt took 264.2 CPU s (fit 64.3, probes 69.7,
loop 107.6). The probes now take the largest part.

pfdcp bench
-----------

The deck swept seven offsets at mid-window and four at each end of the control
window, each sweep a run of its own from time zero, after a first run that
places the reference. Only the mid-window zero crossing is a row. The deck now
sweeps -20, 0 and +20 ps at mid-window, which spans the row's 10 ps, and its
first run stops 2 ns after the third fb edge instead of at 70 ns. The window's
ends, and the mid-window at the same four offsets, moved to the pfdcp_window
deck, which make pfdcp-window runs at tt, ss and ff into "PFD and pump offset
across the control window".

We first gave the first run steps of up to 20 ps as well, since the sweep
measures every offset again. The fb edges then came about 2 ps late, so the
sweep's middle point sat at -2.2 ps instead of -0.1 ps at ff, and the linear
interpolation across the curved charge moved the offset from -0.63 to +0.16
ps. A hand run at ff that repeated -2.2 ps four times read -0.046 to -0.043 fC
whatever came before, so the cycles' history was not the cause. The first run
keeps its 10 ps steps.

The row's figure before is from the CI run (tt also from a hand run, which
read the same), after from signoff sim pfdcp, one corner at a time. The old
deck's CPU time at ss and ff is known only as the CI run's wall time on a
machine with up to twice as many jobs as cores.

======  ===============  ===============  ===================  ===========
Corner  Offset before    Offset after     CPU s before         CPU s after
======  ===============  ===============  ===================  ===========
tt      +0.250 ps        +0.281 ps        367 (hand run)       171
ss      +2.767 ps        +2.821 ps        460 s wall in CI     134
ff      -0.631 ps        -0.552 ps        419 s wall in CI     121
======  ===============  ===============  ===================  ===========

The tt run after had more load beside it than the one before, and the first
run's 10 ps steps take about 20 s of it. The offsets differ by 0.03 to 0.08 ps
because the charge at the middle point differs by about 0.001 fC. The judged
cycles now follow three cycles at zero offset, where the old deck's followed
cycles at -150 to -50 ps.

make pfdcp-window took 1,171 CPU s for the three corners, one at a time. It
reads the window's ends to the same digits as the old deck (the same sweeps),
and the mid-window at its four offsets within 0.05 ps of the old row figure
(+0.24, +2.72 and -0.63 ps at tt, ss and ff).
