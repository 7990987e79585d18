c2c layout: nbias shorted to vss, and ports on contacts
=======================================================

The first drawn c2c ran R1's nbias head up to the M10 diode on a Metal2 drop at
the right edge, and a Metal2 vss rail over the p+ ring's lower side came in
afterwards to carry the vss port. The rail crossed the drop, and LVS on a
scratch configuration of c2c alone (``signoff run --only drawn``) found nbias
joined to vss: 6 NMOS against 7 and 10 nets against 11. The vss rail now stops
0.45 um short of the drop.

Before the rail existed, Magic moved the vddd and vss labels from the rings'
Metal1 onto the tap contacts under them, and the later inp and inn labels at the
middle of their via stacks onto Via2. Every port label now sits on metal with no
contact under it: vddd and vss on the Metal2 rails, inp and inn on their Metal3
pads beside the via, out on its Metal2 line.
