vco layout: outputs loaded by their own complements
===================================================

The first drawn dcell spread the latch fingers over the whole pair row, ran the
outp and outn lines of the two PMOS rows side by side, and packed the shielded
band of stage links at 0.3 um from its shields. Summing the capacitors of
Magic's extraction by net (``signoff extract`` on scratch configurations) gave
51 fF of wiring on outp in dcell alone, 19.5 fF of it to outn, which the
differential swing doubles. In the whole vco, with a stand-in for rbias, every
stage output carried 113 to 120 fF, 28 fF of it to its complement.

We moved the latch to the middle of the row, so that its gate lines cover 9 um
instead of 32 um, gave each PMOS row one side of the loads, and put the gate
pads of inp and of outp's latch half below the row and those of inn and outn
above it, so that the row is its own mirror image with p and n swapped. The band
now has 0.2 um lines at 0.5 um from each shield. The same sums then gave 26 fF
on each output of dcell alone, 2.1 fF of it to the complement, and 66.4 to
68.0 fF on each stage output of the vco with the real rbias, 2.9 fF of it to the
complement.
