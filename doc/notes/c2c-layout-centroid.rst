c2c layout: input pair not common-centroid
==========================================

The first drawn c2c placed both copies of the input pair row in the same order
(da inp tail inn db). M1's gates sat 1.275 um left and 0.765 um right of the
row's middle and M2's 0.765 um left and 1.275 um right, so the two centroids
were 0.51 um apart, and every M1 finger had its drain on the left and every M2
finger on the right. A gradient across the row (oxide, implant, stress) or a
drain-side asymmetry of the implant then gives M1 and M2 a systematic offset,
which moves the buffer's switching point and so its duty. The simulations never
see it: the merged extraction joins the fingers into one instance of each
device, and the mismatch samples are random with no position in them. The
wiring was uneven too, with 0.883 fF on inp against 0.711 fF on inn.

The left copy is now mirrored, so the row reads db inn tail inp da | da inp
tail inn db. Both devices are centred on the row's middle, and each has one
finger with its drain on either side. inp joins the two inner gates on the strap
below the row and inn the two outer gates on the strap above. da now takes the
lower of the two tracks below the row, so the inp via stack sits over db's
track instead of its own drain's. Every device keeps its w, l and ng, and the
dummies, rings and ports are unchanged. The scratch configuration of c2c alone
(``signoff run --only drawn``) reports no DRC violation and an LVS match.

Wiring capacitance on Magic's extraction (``make build/layout/c2c.spice``), in fF:

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Before
     - After
   * - inp
     - 0.883
     - 0.799
   * - inn
     - 0.711
     - 0.776
   * - inp to da
     - 0.198
     - 0.182
   * - inn to db
     - 0.042
     - 0.038
   * - da
     - 3.33
     - 3.61
   * - db
     - 3.69
     - 3.75

inp still couples more to its own drain than inn does, because inp's strap is
below the row where da's columns leave for the loads. Taking db up past inn's
strap instead would need room that the second stage uses. The c2c bench on the
new extraction (``signoff sim signoff/txpll.toml c2c --corner tt,ss,ff``) reads
49.32, 48.83 and 49.78% duty at 600 MHz and 233.3, 293.5 and 189.9 ps of delay
at tt, ss and ff, within 0.03 points and 1.5 ps of the earlier layout.
