Divider: periods after a cold start
===================================

The divider bench failed at ss (ratio_9 = 9.2, ratio_10 = 10.4) because a period
counted right after the cold start was N + 1 to N + 3 long while the dynamic nodes
found their states. The benches skip the first three fb edges. The loop bench
holds the PFD in reset for its first 150 ns, for this and for the bias start-up (doc/notes/loop-start-up.rst).
