Benches: meas lines become figures
==================================

ngspice's meas prints its own "name = value" line, and signoff records every such
line as a figure, so the pump bench's first version left junk figures (inet, isup)
in the report. Figures that rest on integrals are now taken with integ() over a
time mask and printed once, after their own validity check, so that a failed
measure prints a message and never a stale number.
