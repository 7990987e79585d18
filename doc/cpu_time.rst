CPU time of the benches
=======================

Every ngspice run is single-threaded. The figures are ngspice's own CPU time,
read by the bench scripts from the child process (benches/spice.py) or, for the
deck benches, taken from signoff's run of that bench at tt on this machine
(8 cores, other runs beside it). They move by 10 to 20% with the load.

Block benches at tt
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Run
   * - ring (32 bands, 108 points, c2c loads)
     - 1,030 s (8 minutes 46 s of wall time at two runs side by side); 1,025 s at ss, 1,062 s at ff
     - signoff sim ring at each corner (cpu_s)
   * - pump
     - 5 s
     - signoff sim pump at tt
   * - filter
     - 1 s
     - signoff sim filter at tt
   * - pfd
     - 30 s
     - signoff sim pfd at tt
   * - div (moduli 8 to 15, frequency sweep, a lone div23)
     - 363 s
     - signoff sim div at tt
   * - div4
     - 12 s
     - signoff sim div4 at tt
   * - c2c
     - 8 s
     - signoff sim c2c at tt
   * - cgate
     - 22 s
     - signoff sim cgate at tt

Closed loop
-----------

The whole transistor loop (483 MOSFETs) runs for 2.5 us at 50 steps a ring cycle
at most. It starts with uic, because the operating point of the dynamic TSPC
nodes had not converged after 14 CPU minutes (doc/notes/loop-start-up.rst).

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Whole transistor loop, 2.5 us (loop_whole), PFD released at 60 ns
     - 1,748 s
     - 1,630 s
     - 2,112 s
   * - Its placing run (105 ns)
     - 65 s
     - 58 s
     - 65 s

At ff the whole loop took 35 CPU minutes, over the 30 that the specification
allows a corner, so the lock rows read the specification's two-run form (bench
loop). Its settling run has the transistor PFD, pump and filter around a
behavioural oscillator and divider fitted to the ring's curve at that corner. Its
transistor run is the whole transistor deck, started at the settled control
voltage and phase, for ten reference cycles. The whole run stays available as
make loop-whole.

.. list-table::
   :header-rows: 1

   * - Run of the two-run form
     - tt
     - ss
     - ff
   * - Settling run, 2.5 us with its placing run (settle_cpu_s, final runs)
     - 157 s
     - 152 s
     - 151 s
   * - Transistor run with its placing run, PFD released at 150 ns (tr_cpu_s, first CI run)
     - failed before printing
     - failed before printing
     - 469 s
   * - The same, PFD released at 400 ns (tr_cpu_s, final runs)
     - not printed (the slipped run predates that line)
     - not printed (the slipped run predates that line)
     - 863 s

The first clean-clone run of .ci/run took 20 minutes 52 seconds of wall time on
8 cores, with the three corners side by side.
