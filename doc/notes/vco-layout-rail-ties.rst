vco layout: small metal4 pads at the replica's rail ties
========================================================

The replica cells take inp to vdda and inn to vss through a Via3 and a Via4
onto the metal5 rails. The first version stacked the two vias with nothing
but their own metal4 enclosure between them, 0.29 by 0.21 um. The kit's
KLayout deck on a scratch vco with two replica cells (``signoff run --only
drc,lvs``) found four M4.d errors, one at each tie, against a metal4 area of
0.144 um2. Each tie now has a metal4 pad 0.4 um square, and the same run
reports no violation.
