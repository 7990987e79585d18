PFD: reset pulse too wide, then gain above 1
============================================

The first PFD's reset gate read the loaded up and dn outputs behind a three-stage
inverter chain of 0.5 um long devices, and its reset pulse was 740 ps at tt, far
above the plan's 180 ps. The reset now reads each flip-flop's internal Q (pin
qearly) through an AOI gate and one inverter: 265, 373 and 195 ps at tt, ss and
ff, against at least 120 ps at ff. The loop through the flip-flops gives enough
delay, so the separate delay chain of the plan was left out.

Its output stage had then not settled before a short pulse ended, so a 100 ps
lead gave up - dn = 113.6 ps. A stronger qearly buffer and output stage bring the
gain to 1.03 to 1.04 (PFD bench, three corners).
