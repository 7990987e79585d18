PFD and pump bench: no operating point at ss, -40 C
===================================================

At ss, 1.14 V, -40 C the pfdcp bench stopped in its first run with "Transient
op failed, timestep too small" (make crossings, pfdcp at ss_cold). The circuit
does have a steady state there. An op of the same deck converged through
ngspice's transient fallback, and the deck without the divider, with fb from a
source, converged by source stepping as it does at every other corner. The
divider was the cause. With its clock stopped, each TSPC flop holds its state on
one floating node (yq in the state flop, ym in the modulus flop), and at -40 C
the leakage that gives such a node a DC level is too small for the solver. In
the product the divider is clocked whenever the ring runs, so this concerns the
bench's start only.

The deck now holds the six nodes during the operating point (.ic without uic):
the first two cells with q low and the last with q high, so that fb and both
PFD clocks start low. With fb high at the start the PFD's own flops were left
with floating nodes, and the operating point again needed the transient
fallback. The operating point now converges at ss, -40 C without the fallback,
by source stepping at worst, as at the other corners.

The divider's first edge after this start lay 5 ps off the grid of the later
ones at ss, -40 C (a hand run of the bench's first run), so the bench now takes
its timing from the second and third fb edges. The judged cycles sit where they
were. No solver option was changed. The static offset at mid-window barely moves
at tt, ss and ff:

==========  ===================  ==================
Corner      static_offset_ps     before the change
==========  ===================  ==================
tt          +0.25                +0.26
ss          +2.77                +2.78
ff          -0.63                -0.67
ss_cold     -7.97                no operating point
ff_hot_low  -0.49                -0.43
ss_bcs      +2.88                +2.88
ff_wcs      -0.91                -0.95
==========  ===================  ==================

The figures are from signoff sim pfdcp on signoff/txpll.toml (tt, ss, ff) and
signoff/crossings/txpll.toml (the crossings), the earlier ones from the
clean-clone CI run and from make crossings. The bench was run again on the
divider with p next to xq (note "Divider: a stack node lifted xq at ff, 105 C")
at tt, ss, ff and ss_cold and gave the same static offsets to 0.01 ps. Those
runs took 641, 638, 495 and 621 CPU seconds.
