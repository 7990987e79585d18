Logic flow: density rules of the KLayout deck
=============================================

The PDK's minimal KLayout deck (the flow's make drc) found 14 errors on the
first routed GDS of txpll_ctrl (build/work/flow/run1). Every one was a
whole-chip density rule: global Activ, Metal1 to Metal5 and top-metal density,
and their coverage in 800 um windows, on a block of 310 um by 310 um. Metal fill
from the flow (USE_FILL = 1, run2) brought this to 9, because it fills no Activ
and leaves Metal1 to Metal4 under their minimum. The platform's decap fillers
without metal fill (run3) gave 12, all density rules again.

These rules can only be judged on the chip, after the fill around and over
the block, so the flow bench prints their count on a comment line and counts
every other rule of the deck. They are not checked anywhere in this project.
The block carries no metal fill of its own.
