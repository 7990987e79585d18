vco layout: vias too close across the dcell boundary
====================================================

The metal2 rail of the tail switches met the p+ ring through a via on each side
of dcell. Magic's DRC of dcell alone was clean, but the kit's KLayout deck on the
whole vco (``signoff run --only drawn`` on a scratch configuration) found three
V1.b errors, one at each boundary between two dcells, where the vias of the two
neighbours came 0.16 um apart against 0.22 um. The rail runs edge to edge and
joins the neighbour's anyway, so it now meets the ring on the left side only.
