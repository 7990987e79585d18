Behavioural loop first
======================

The loop was first closed on behavioural blocks, and then one block at a time was
swapped for its transistors. The behavioural oscillator and divider stayed in
place (benches/loop.py, mixed_deck). Each step ran for 2.5 us at tt with N = 12,
starting from a 0.5 ns phase step. These were hand runs of the swap steps on the
cells as they stood mid-design, before the PFD and pump changes for the static
offset. They are schematic figures. make swap reruns the sequence on the
current cells.

.. list-table::
   :header-rows: 1

   * - Step (transistor blocks)
     - Last phase error
     - Ring cycles in the last 10
     - Locked
     - CPU
   * - behavioural
     - -14 ps
     - 120
     - 1
     - 11 s
   * - filter
     - -14 ps
     - 120
     - 1
     - 35 s
   * - pump, filter
     - +8 ps
     - 120
     - 1
     - 120 s
   * - pfd, pump, filter
     - -121 ps
     - 120
     - 0
     - 111 s
   * - divider, pfd, pump, filter
     - -69 ps
     - 120
     - 0
     - 386 s

The PFD and divider steps showed the static phase offset that
doc/notes/loop-static-offset.rst describes. The behavioural PFD's -14 ps comes
from its event-driven inputs, which see an edge only at an analog time point.
