vco layout: faults of the first wide delay cell
===============================================

The first delay cell drawn from the size table with revision B's kind of
sizes (21 pair and 7 latch fingers of 2 um, 0.7 um loads with 2.8 um fingers,
1 um switches and 0.5 um cascodes with 4 um fingers, two tail tiers, two
replica cells) gave 1,150 violations in the kit's KLayout deck and no LVS
match on a scratch configuration (``signoff run --only drc,lvs,pex``). Three
faults were behind them.

- Gat.c and M1.d on every switch gate, and the cascode gates left off their
  lines: a size written as 1 in the table is an integer to Tcl, so half a
  gate length came out as 0 and the gate pads and stubs shrank to nothing.
  Lengths and widths are now read as reals.
- pSD.a, pSD.d, Act.b and Cnt.g2 at the left edge of every cell: the second
  tail tier is shifted by half a pitch from the first, which took its first
  region over the guard ring when the tail set the cell's width. The width
  now leaves room for that shift.
- M3.b and M4.b over the last cell: the right shield column of the stage
  links sat 0.16 um from one of the cell's vdda stacks, which fall every
  2 um from the cell's own edge. The column now sits halfway between two
  stacks whatever the cell's width.

The same run then reports no violation and an LVS match, with 72.7 to 73.9 fF
of wiring on each stage output. Today's cell is drawn as before apart from
the right shield column, 0.3 um further left.

With two tiers the 1 um switches still set the cell's width at 65.0 um. The
tail is now split into as many tiers as keep each within 1.15 times the
longest of the other rows, with further vbn and cascode lines joined to the
first on metal3 columns at the cell's left edge. The same sizes then give
three tiers, a cell of 49.9 by 56.2 um, and 67.7 to 68.8 fF on each stage
output.
