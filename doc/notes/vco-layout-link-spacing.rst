vco layout: stage links close to their shields
==============================================

The eight stage links run on metal4 over the whole row, each between two
shields tied to vdda, so the link capacitance grows with the width of the
delay cell. A scratch vco drawn with a wider cell of revision B (27 pair and 9
latch fingers of 2 um, 0.5 um loads and tails with 4 um tail fingers, a cell
49.7 um wide, two replica cells; ``signoff run --only drc,lvs,pex`` on a
scratch configuration) carried 97 fF of wiring on each stage output, 43 fF of
it in the links, against the 88 fF that the schematic is designed with.

The links sat 0.5 um from their shields, where the shields took most of their
capacitance. The band sits beside rbias, which is taller than the ring, so it
can grow at no cost in area. Summing the extracted capacitors on s1p of the
same scratch vco for each link pitch gave:

.. list-table::
   :header-rows: 1

   * - Link pitch (um)
     - 0.7
     - 1.0
     - 1.3
     - 1.6
     - 2.0
   * - Wiring on s1p (fF)
     - 97.1
     - 83.4
     - 77.7
     - 74.8
     - 73.0

The links now run at a pitch of 1.6 um, 1.4 um from each shield. With
today's cell the wiring on each stage output falls from 66.4 to 68.0 fF to
51.9 to 53.3 fF, and band 11 at 0.6 V (the ring bench's band deck run by hand
on the merged extraction at tt) rises from 650.2 to 692.1 MHz.
