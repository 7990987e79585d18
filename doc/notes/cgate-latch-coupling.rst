cgate: NAND edge coupled into the held latch
============================================

At ss and 1.2 GHz the latch output, held high, fell to 0.84 V on every clock. The
NAND output's full-swing fall coupled into it through a 2.5 um PMOS on the enable
side of the NAND. That PMOS only holds the NAND output high while the gate is
stopped, so it was cut to 0.5 um, and the held level stays above 1.09 V.
