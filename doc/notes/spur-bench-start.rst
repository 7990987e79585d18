Spur bench: start in lock, and the loop's slow mode
===================================================

The spur bench (benches/spur.py) runs the PFD, pump and filter on transistors
around a ring and divider fitted to the nominal ring, and reads the spur from
vctrl once its ripple repeats from one reference period to the next. Its first
hand deck at tt started every node but the filter's from 0 V (uic). The pump's
mirrors and dump follower came up while the PFD ran, vctrl moved by 63 mV peak
to peak in the second period, and after 28 periods (171 CPU s) the phase error
was still 12 ps and moving. The bench now solves an operating point with vctrl
and the filter's capacitor held at the lock level and the PFD in reset until
5 ns.

The harmonics then still took long to settle in some mismatch samples. In the
first signoff run of 10 samples at tt, with fb's first edge on the reference,
samples 3 and 5 had not repeated after 40 periods. With the first edge moved to
the phase error that a short first run reached, samples 6, 7 and 10 took 48, 54
and 60 periods. A 100-period hand run of sample 10 showed why. The fundamental
rose to 14.5 uV at period 18 and fell to 12.8 uV only after about 80 periods,
while the repeat test of the time, which took each period's mean change off,
stopped at period 22 with 14.5 uV, 1.1 dB high. The loop's slowest closed-loop
pole has a time constant of about 20 periods (from R, C1, C2, Icp and the ring's
gain), and it was excited by the first edge's distance from the static phase
offset. That distance was 4.7 ps in sample 10, because the bench's inverters take
their own mismatch and move the first edge off the lag asked for. While the
mode decays the pump leaves a net charge each period, whose jump on C2 and decay
into C1 adds to every harmonic far more than vctrl's slow drift shows.

The bench now runs two probes with fb started 0 and 10 ps behind
the reference. Near lock the loop is linear, so their first and last phase
errors give the static offset, and the run proper starts with fb's first edge
on it. The repeat test counts vctrl's drift as a change. In the signoff run of
the 10 samples with this start, sample 10 repeats after 10 periods with a
fundamental of 12.81 uV, against 12.80 uV at period 92 of the long run, and every
sample repeats after 10 to 20 periods, the three corners after 14 to 18. The
probes' offset is within 0.06 ps of the one the run ends at. ngspice's tables
also stopped two runs on duplicate time stamps near a reference edge, where a
step fell under 1 fs, so they now carry fifteen digits.

The harmonics are 8 to 17 uV on a 0.55 to 0.60 V node, where the bench's reltol
of 1e-5 already allows steps of several microvolts in the Newton test. The bench
spur_tight reruns it with reltol, vntol and chgtol ten times tighter and a 1 ps
step. At tt it reads the same harmonics to within 0.001 uV (-93.45 dBc both), so
the figure is well above the simulator's floor. Its abstol stays at ngspice's
default of 1 pA, because 1e-15 A stopped the run at the PFD's release.

For CI's time the probes were then cut to 5 periods and the step raised from
5 ps to 20 ps. Hand runs at tt (signoff sim spur --corner tt --samples 0) read
these figures:

======  ============  ==========  ==============  =======  ======
Step    Fundamental   Spur        Static offset   Periods  CPU
======  ============  ==========  ==============  =======  ======
5 ps    12.397 uV     -93.42 dBc  2.16 ps         16       658 s
10 ps   12.397 uV     -93.42 dBc  2.01 ps         18       416 s
20 ps   12.401 uV     -93.41 dBc  1.59 ps         18       294 s
======  ============  ==========  ==============  =======  ======

The 5 ps run had probes of 8 periods, the others of 5. The second to fifth
harmonics agree within 0.004 uV in all three. The probes kept 0.48 of their
start with 5 periods against 0.16 with 8, which the linear estimate of the
offset allows.
