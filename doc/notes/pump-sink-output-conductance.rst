Pump sink: output conductance
=============================

The first down sink was a plain 8u/4u NMOS mirror. Its current changed by 9.5%
between vctrl = 0.35 V and 0.85 V, because the kit's NMOS keeps a high output
conductance even at four times the minimum length. The specification's pump needs
10% over the whole window at every corner, so this left no margin.

Fix: both NMOS legs got 8u/0.5u cascodes, biased by a 10 kOhm rppd between the
cascode and sink gates, which needs no extra branch. The sinks sit at about 0.18 V
and the current stays within 1.6% from 0.3 V up (pump bench, tt).
