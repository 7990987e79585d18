rbias: replica of whole cells, a long amplifier pair and a filtered vsw
=======================================================================

The replica half cell in rbias had 0.25 um load fingers and 1 um tail
fingers, and the replica loop copied their flicker onto the loads of all
four stages (56.0 ps of the 62.9 ps estimate at tt). It is replaced by two
dcell instances in vco (xr1, xr2) with their inputs driven hard (inp at
vdda, inn at vss). Their outn nets are joined as nrep, which rbias takes as
a port, and their outp nets are joined as nrepx. Two cells halve the
replica's noise power against one, for one more cell's current.

The other changes in rbias:

- Mo1 and Mo2 are 20 um by 2 um (40 um2, 16 times the old pair), and Mo3
  is twice as wide. A 4 um long pair of the same area lost 6 deg of
  margin to its own pole.
- vsw reaches Mo2 through Rf (rhigh, about 650 kOhm) with Mcf (a PMOS in
  accumulation in its own well, about 6 pF from vswf to vdda), a pole near
  40 kHz. The capacitor goes to vdda so that vswf follows vdda above the
  pole.
- A transmission gate (Mby, Mbn) bypasses Rf. Mbr closes it while the
  start-up runs, Mbs closes it while nb sits at the rail (the stuck start),
  and Mbt opens it once the core has come up. A PMOS alone passed too
  little with vsw pulled down in the stuck start at ss.
- Rsw and Msw run at 16 times their old current (Rsw 3.1 kOhm), because
  vsw charges Mcf through Rsw while the bypass is closed. At the old
  current the stuck start at ss ended 4% off in vbp.
- Rkp is about 600 Ohm. At 1.2 kOhm the ff loop crossed higher and lost
  margin in band 0.

Runs
----

Before the merge with the new delay cell and the quieter tail line, the
model bench at tt (``BENCH_WORKERS=1 signoff sim signoff/txpll.toml model
--corner tt``, schematic with the wire loads, 528 CPU s) gave the replica
cells 19.5 ps, the amplifier 5.6 ps and the swing reference with its
filter 1.4 ps, against 56.0, 7.8 and 13.4 ps for the old replica. The
loads' fixed group (Mldf) at 0.26 um was the largest part of the replica
cells' share. The vctrl fit read a right-half-plane zero at 55.2 MHz, a
pole at 90.4 MHz and -1.9 deg of excess phase at the crossover. That run
had the first bypass timer, which the bias bench at tt then failed
(bias_starts 0): its charging device hung on na, which starts at 0 V in
the power-up, so the bypass opened before vsw had settled.

With the timer as above, the hand decks of the bias bench (power-up and
stuck start, and the broken-loop AC of the replica loop) passed at tt,
ss and ff before the merge, with 70 to 102 deg of margin at 31 to 170 MHz.

On the merged design (cells of 0.7 um loads and 1 um tails at twice the
current, and the fourfold vbn current) the same AC decks gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 margin (deg)
     - Band 0 crossover (MHz)
     - Band 31 margin (deg)
     - Band 31 crossover (MHz)
   * - tt
     - 85.4
     - 37.8
     - 83.4
     - 15.8
   * - ss
     - 88.4
     - 20.2
     - 84.9
     - 9.5
   * - ff
     - 65.5
     - 80.7
     - 79.8
     - 27.6

The new cells' loads add several pF of gate capacitance to vbp, so the
loop crosses at half its old frequency, and the right-half-plane zero in
vctrl's path moves down with it. A small-signal estimate (the lines' AC
answer to vctrl, weighted by the held ring's slopes) puts the phase at
2 MHz at -27 deg at ss against -16 deg for the old design, whose fit read
6.3 deg of excess phase. A twice wider tail (Mo3) with half of Mkp raised
the ss crossover to 36 MHz but left 45 deg at ff in band 0, so the excess
phase at ss is not met yet.

At ss the bypass stays closed at the operating point, because nb sits
higher with the new core and Mbt no longer outruns Mbs. The filter then
does nothing at ss, and the rows there see the unfiltered vsw.
