Ring: no oscillation with a 10/4 um cell
========================================

The first delay cell had a 10 um input pair and a 4 um latch. Its stage gain was
1.35, below the 1.41 that four stages need, and the ring did not start. The pair
was widened to 36 um (latch 12 um, ratio 3.0), which raises gm at the same tail
current. With the latch as wide as the pair, bands 0 and 31 latch at tt; at a
ratio of 2.0 band 0 still oscillates at the three corners (hand runs beside the
ring bench).
