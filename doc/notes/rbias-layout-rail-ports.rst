vco layout: rbias's ports against the top cell's straps
=======================================================

The top cell takes each rbias port on Metal4 to a column of its own and up
or down on Metal3 to its line in the ring. Twice in the first whole vco with
the revision B rbias, a strap met another net where the taller rbias put a
port at a new height (``signoff run signoff/vco.toml --only drawn`` on a merge
of both layout scripts, with the replica cells in the schematic).

- LVS counted 135 NMOS against 137 and found a replica output on vss. The
  ring-side ports sat at the bottom of channel B, which moved the vss port up
  to the height where the Metal4 line joining the replica outputs runs, and
  the vss strap crossed it. The ring-side ports now take the top of channel B,
  just under the vss port.
- LVS found vdda and vss shorted. The vdda port sat on the lowest P row, below
  the vss port, while the ring has vss at the bottom and vdda at the top, so
  the two straps crossed, and the vdda strap ended at the height of the Via3
  pad that takes vss down to the ring's rail. The vdda port now sits on the
  first row of P bank A, above the vss port.

Both runs then matched and the kit's deck was clean on the whole vco.
