vco layout: shorts in the straps from rbias
===========================================

Each bias line goes from its rbias pin across a channel to its own height at the
edge of the row. In the first version both horizontal pieces were metal2, and
LVS of the vco with a stand-in rbias counted 40 PMOS devices against 48 and two
nets fewer than the schematic: the piece from one pin ran into the piece towards
another line at nearly the same height, which joined load devices of two bands.
The piece from the pin moved to metal4, so that the pieces of different nets
never share a metal. The next run shorted vbc1 to vss: the vss column had taken
the first place in the channel, and its metal4 pad at the rail sat on the metal4
from the vbc1 pin. The rails now take the columns nearest the row, which no
pin's metal4 reaches, and both vdda and vss run 0.8 um wide with via blocks.
