Loop bench: operating point and start-up
========================================

The first loop bench let ngspice find the operating point before the transient.
With the dynamic nodes of the TSPC dividers, the PFD and the output gates, the
operating point had not converged after 14 CPU minutes (source stepping failed).
The bench now starts with uic from 0 V on every node but the filter's (set to the
predicted control voltage, inner cap_cmim nodes too) and one ring stage (a full
swing apart). The first 10 ns then cost 8.6 CPU seconds.

Started this way, the bias and the ring at ss ran at 177 MHz for the first 30 ns
and were still moving at 58 ns, so a PFD released at 60 ns saw a ring 6% slow and
the phase error grew to 1.9 ns before the loop pulled it in. The PFD is now held
in reset for 150 ns.

With the final bias (about 3 pF on vbn and 2.5 pF on vbp), 150 ns was not enough:
in the first clean-clone CI run the ring at tt still moved between 490 and
1,090 MHz at 140 to 200 ns with vctrl held, and the transistor run of the
two-run form slipped at tt and ss and counted 121 cycles at ff. The PFD is now
held in reset for 400 ns.
