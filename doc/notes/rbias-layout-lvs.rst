rbias layout: first LVS runs
============================

The first complete rbias failed LVS twice (``signoff run`` on the rbias scratch
configuration, drawn checks).

- Ports b4 and vbp were shorted, and so were vbp0 to vbp4. When a link had no
  free column over a short Metal1 bus, the script widened the bus sideways, and
  in the band switches it reached the gate contact pad of the same strip. A bus
  may now grow only up to 0.18 um from the next stripe of another net, and past
  the end of its strip only where that side has no gate pad.
- The layout had 139 NMOS against 53 in the schematic. Each finger pair of the
  series stacks (Mdc with Mds, and the replica tails Mrcf, Mrsf, Mrc0 to Mrs4)
  had a middle node of its own, so the fingers could not be merged into the
  schematic's devices, whose fingers share one node. The middle contacts of each
  stack are now joined on Metal2, as in the schematic and the dcell.
