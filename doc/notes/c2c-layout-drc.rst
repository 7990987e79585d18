c2c layout: design rule hits on the way
=======================================

Magic's own check of the first c2c found the poly contacts at the ends of three
gate straps 0.05 um inside the poly, against 0.07 um (Cnd.d). Those straps now
run 0.15 um past the contact's centre.

The two versions that moved the second stage between the pair and the loads
gave three more faults in the kit's KLayout deck (``signoff run --only drawn``
on the scratch configuration):

- pSD.j: the M8, M9 and M11 gates ended 0.30 um from the p+ ring, whose pSD
  reaches 0.03 um past its diffusion. The ring is now 0.4 um from the row.
- M2.b: the Metal2 pads of the da and db via stacks over the loads came 0.16 um
  from the vddd rail. The n+ ring's upper side moved up by 0.1 um.
- M1.b: M11's source, taken down and across to the ring, passed 0.17 um under
  its own drain's contact column. The link now runs 0.4 um below the row.

After these the deck reports no violation for c2c, and Magic's check is clean.
