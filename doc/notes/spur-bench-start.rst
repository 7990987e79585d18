Spur bench: start from lock, and the loop's slow tail
====================================================

The spur bench (benches/spur.py) runs the PFD, pump and filter on transistors
around a ring and divider fitted to the nominal ring, and reads the spur from
vctrl once its ripple repeats from one reference period to the next. Its first
hand deck at tt started every node but the filter's from 0 V (uic). The pump's
mirrors and dump follower came up while the PFD ran, vctrl moved by 63 mV peak
to peak in the second period, and after 28 periods (171 CPU s) the phase error
was still 12 ps and moving. The bench now solves an operating point with vctrl
and the filter's capacitor held at the lock level and the PFD in reset until
5 ns, and the first hand run of that form (tt, 20 periods, 113 CPU s) moved
vctrl's mean by under 1 mV.

The first signoff run of 10 mismatch samples at tt, with fb placed on the
reference at the start, then took over 40 periods in samples 3 and 5 to meet
the repeat test (each harmonic within 1% of the largest from one period to the
next). The static phase offset of a sample is a few picoseconds away from the
start, and that step excites the loop's slow mode near the filter zero (R C1 =
580 ns, 29 periods). In sample 3 the fundamental was still falling by 0.03 uV a
period after 49 periods. The bench now runs 8 periods first and starts the run
proper with fb that far from the reference. Sample 3 then repeats after 20
periods with the fundamental steady to 0.003 uV over the last three 4-period
windows. Both runs stopped on duplicate time stamps in ngspice's table near a
reference edge, where a step fell under 1 fs, so the tables now carry fifteen
digits.
