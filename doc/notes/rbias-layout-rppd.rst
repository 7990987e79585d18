rbias layout: bent rppd resistors
=================================

Rref, Rsw and Rvi have four bends each. The kit's Magic generator draws a bent
rppd as a snake, and in a hand run of ``signoff extract`` on a test cell (work
folder of the bias layout) the snake came out as a resistor with both ends on one
net, so LVS failed. A Magic-written GDS also has no EXTBlock, without which Magic
reads the resistor back as plain poly.

The script therefore draws each bent resistor itself: five segments 0.18 um apart,
joined by bends, with a contact head at each end. The first KLayout run on a test
cell reported two faults. Sal.c, Sal.e and Rppd.c came at the two heads that sat
beside a bend, where the salicide blocks of the head and the bend merged near
the contact. Rppd.c also came at every head, because the contact had been put
0.4 um from the body on the guess that Magic grows the salicide block 0.2 um
along the head; it ends at the body, so the contact now sits 0.2 um from it, as
in the kit's straight cell. The end segments run 1 um past the bends, and the
other segments are shortened so that the body keeps the length of the kit's
cell, (b + 1) l + b (2 w + ps).
``layout/fix_gds.py`` adds EXTBlock 0.18 um around every resistor's poly. With
both, the deck is clean, LVS matches, and the extracted netlist gives back
l = 8.72 um with b = 4 for Rref (``signoff run`` on the rbias scratch
configuration, drawn checks).
