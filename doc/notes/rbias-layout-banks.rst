rbias layout: rows that fill themselves
=======================================

Revision B makes rbias about three times larger than the first drawing: the
reference core, Mfix and the V-I mirrors grew several times, every PMOS source
from vdda has a cascode, and vbn, vbc, the cascode gates and the filtered
swing reference have decaps of 1.4 to 16 pF. The script now takes every
device, resistor and capacitor from a table with its nets and places the
strips in banks of rows on both sides of the two channels, with the PMOS whose
bulk is not vdda in wells of their own. Each bank fills its rows from the left,
splits a device into strips that fit, and opens a row further from its channel
when one is full, so a size changes by editing the table. Five faults came up
on the way, each in ``signoff run`` on an rbias scratch configuration (drawn
checks) or in Magic itself.

- A bent rppd of eight bends was taller than its row, and the kit's deck
  reported 128 Rppd.c errors and Sal.e, Cnt.f, Gat.d and M1.b where its top
  segment met the guard ring. A row now takes the height of its tallest item,
  resistors included.
- Magic stopped with "no free column" for the gate pads of the decaps in the
  rows furthest from channel A: every strip at the left end of a row has its
  pad at the same x, and the search gave a pad only 0.9 um. A strip with no bus
  on its gate's side now offers the whole gate strap as a terminal. With the
  replica's filter and the larger reference core, P bank A and its cascode wells
  grew to seven rows and N bank A to eight, and the search failed again for
  single-finger devices and for pads at the left ends of rows, whose columns all
  crossed the same few microns. The links are now drawn narrowest terminal
  first, a gate pad may take a column up to 3 um to either side as long as its
  Metal2 stub keeps clear of every other stub at that height, the pads
  alternate between the left and right ends row by row, and the rows start
  3 um in from the guard ring, 0.6 um apart in turn.
- Short strips placed in the row of an upright resistor, 20.5 um tall, had
  buses 18 um from their diffusion. Items over 8 um tall now share rows only
  with each other.
- With no device on vdda in channel B, the vdda spine still put a Via2 on an
  empty track (M2.d, V2.c1). The spines now skip a channel without the net.
- The guard ring of a PMOS cascode in a well of its own reached its channel
  through a bus 0.02 um wider than the ring's Metal1, which left 17 notches
  (M1.b). The terminal now has the ring's own Metal1 edges.
