lor bench: start from the operating point
=========================================

In the clean-clone run of commit 47e0525 the lor bench took 846 CPU s at tt and
1,045 s at ff. Each of its two runs started every node from 0 V with rst_n low
for seven reference cycles. The ring only started at 82 ns at tt and 123 ns at
ss, and out_en rose at 250 ns. The reference stopped in cycle 16 and the run
went on for 10 reference periods after the last edge, but the flag came after
2.8 to 3.6 periods and both outputs stopped about 3 ns after it, so the last
130 ns of each run only showed held outputs.

What we changed
---------------

- Each run starts from the operating point with the ring near balance and
  stage 1 kicked, as in the ring bench. The ring reaches full swing within 5 ns,
  and from its second period on clk_r4 is within 0.2% of its later periods at
  every corner. The power-up from 0 V is covered by the band-step bench.
- The reset and the two register writes run at four times the reference rate
  (5 ns cycles), so out_en rises at 40 ns. rst_n is low for the first 10 ns,
  which holds it over clk_r4's first rise at every corner (5.9 ns at ff), so
  both reset synchronisers are cleared by a clock edge. The logic is RTL
  without delays in d_cosim, and every figure is read after out_en rises, from
  cycles at 50 MHz.
- The reference stops three cycles after out_en rises instead of four. That
  still leaves about 30 pulses at each output before the stop at ss, where the
  bench asks for 20.
- The run is driven in chunks. It is first read two reference periods after
  the last edge and then every period until the flag has risen, and it ends
  10 ns (six ring cycles) after the outputs must have stopped, four ring cycles
  after the flag. If the flag has not risen 10 periods after the last edge, the
  run ends there and fails as before.

Results
-------

signoff sim lor at tt, ss and ff, one ngspice run at a time, with other runs
on the machine. flag_periods is given for the reference stopped high and low.
The flag moves by up to 0.15 period, about one clk_r4 cycle, because the
stop now falls at another phase of clk_r4. The margin stays at least 4.5
periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - flag_periods, high / low (at most 8)
     - 3.091 / 3.252
     - 3.002 / 3.163
     - 3.546 / 3.409
     - 3.455 / 3.319
     - 2.795 / 2.908
     - 2.946 / 3.058
   * - min_pulse_pct (at least 45)
     - 48.90
     - 48.90
     - 48.49
     - 48.49
     - 49.44
     - 49.44
   * - stopped, levels_held
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - iq_start_cycles and iq_stop_cycles, both runs
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - run length, high / low (ns)
     - 530 / 540
     - 180 / 190
     - 530 / 540
     - about 186 / 194
     - 530 / 540
     - 175 / 190
   * - cpu_s
     - 846.4
     - 342.9
     - 639.8
     - 299.5
     - 1,045.0
     - 512.9

The runs after the change hold 40% of the old runs' time points at tt and 41%
at ff. CPU time on this machine moved by up to a third between runs of the
same deck under different load, and the ff run of 47e0525 was taken on an
oversubscribed machine, so the cpu_s columns are only roughly comparable.
