CPU time of the benches
=======================

Every ngspice run is single-threaded. The figures are ngspice's own CPU time,
read by the bench scripts from the child process (benches/spice.py), or, for the
deck benches, signoff's own timing of a hand run of that bench. They were taken
on this machine (8 cores) with other runs beside it, and they move by 10 to 20%
with the load. Wall time is about half the CPU time where a bench runs two
ngspice jobs side by side.

Block benches
-------------

The benches that simulate vco read its merged extraction since the ring was
drawn (commit 6222e00 and its hand runs); the others are unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Run
   * - ring (32 bands, 108 points, c2c loads), extracted
     - 996 s
     - 845 s
     - 1,024 s
     - signoff sim signoff/vco.toml ring (cpu_s)
   * - ring, schematic
     - 691 s
     - 697 s
     - 728 s
     - signoff sim ring after the bias noise change (cpu_s)
   * - ring, extracted one finger a device (before the merge)
     - 4,203 s
     -
     -
     - the ring layout's scratch run at tt (cpu_s)
   * - bias (three kicked holds of 1 us, broken-loop AC, power-up), extracted
     - 581 s
     - 549 s
     - 769 s
     - clean-clone CI run at tt, signoff sim bias at ss and ff (cpu_s); 3,117 s at tt on the unmerged extraction
   * - bias, schematic
     - 491 s
     - 430 s
     - 595 s
     - signoff sim bias after the bias noise change (cpu_s)
   * - bandstep (five band steps, a 3.5 us power-up), extracted
     - 2,312 s
     - 2,019 s
     - 2,707 s
     - signoff sim bandstep (cpu_s)
   * - lor (two runs of 0.81 us, logic in d_cosim), extracted
     - 1,069 s
     - 657 s
     - 1,091 s
     - signoff sim lor, both runs added
   * - supply (operating point search, injector scaling, one 350 ns run), extracted
     - 169 s
     - 184 s
     - 232 s
     - signoff sim supply (cpu_s)
   * - quad (one sample), extracted
     - 40 to 90 s
     -
     -
     - signoff sim quad with 20 samples at tt
   * - model (block fits, noise, search), extracted
     - 212 s
     - 203 s
     - 224 s
     - the model part of the loop bench (cpu_s)
   * - pfdcp
     - 271 s
     - 373 s
     - 267 s
     - signoff sim pfdcp
   * - div (moduli 8 to 15, frequency sweep, a lone div23)
     - about 240 s
     - about 250 s
     - about 250 s
     - signoff sim div
   * - cgate (both gates and the enable synchroniser)
     - 31 s
     - 35 s
     - 34 s
     - hand runs of benches/cgate.sp
   * - logic (cocotb cases and the reset test on Icarus)
     - 18 s
     -
     -
     - signoff sim logic (no corners)
   * - pump, filter, pfd, div4, c2c
     - 5, 1, 30, 12 and 8 s
     -
     -
     - signoff sim at tt (first landing)

Closed loop
-----------

The loop bench runs the model bench and then the whole transistor loop (about
500 MOSFETs) from the band and vctrl that the model predicts. The loop starts
with uic, because the operating point of the dynamic TSPC nodes had not converged
after 14 CPU minutes (doc/notes/loop-start-up.rst). The PFD is held until 400 ns,
because the replica bias, now with its nb capacitor, needs 200 to 330 ns to start
from 0 V. The run then lasts 1.5 us and ten reference cycles.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Whole transistor loop with the extracted vco, 2.12 us with its placing run (loop_cpu_s, loop bench, hand runs)
     - 1,694 s
     - 1,452 s
     - 1,811 s
   * - The same in the clean-clone CI run
     - 1,371 s
     - 1,299 s
     - 1,631 s
   * - The same on the schematic
     - 1,440 s
     - 1,307 s
     - 1,615 s
   * - The model's block fits before it (cpu_s, loop bench)
     - 236 s
     - 236 s
     - 214 s
   * - The same before the repairs, 2.5 us, PFD held 60 ns (first landing)
     - 1,748 s
     - 1,630 s
     - 2,112 s

On the schematic the whole transistor loop fitted in the 30 CPU minutes that
the specification allows a corner (27 minutes at ff), so the loop bench is the
whole loop everywhere. With the extracted vco the hand runs took 28.2, 24.2 and
30.2 CPU minutes, with up to nine other ngspice runs beside them on the 8 cores,
and the clean-clone CI run 22.9, 21.6 and 27.2 minutes. ff is near the line, and
the two-run form stays available as make loop-two-runs.

The clean-clone run of .ci/run (make test: the drawn vco and its extraction,
pytest, then signoff run on signoff/txpll.toml and signoff/vco.toml) took
69 minutes 18 seconds of wall time on 8 cores on commit 6222e00, with the txpll
spec check 2,984 s, its faults check 754 s and the vco configuration's ring
bench 382 s. Before the ring was drawn it took 57 minutes 21 seconds.
