Replica bias: start-up at ss on the extraction
==============================================

The bias bench's power-up from 0 V must reach the operating point within 2%
by the end of its 400 ns run. On the merged extraction at ss, 105 C, the first
drawn rbias ended 3.8% away (``signoff sim bias`` at ss), so bias_starts read 0,
although the schematic met it at every corner and the extraction met it at tt
(274 ns) and ff (220 ns).

The bias did not stick there. vbp fell from 0.78 V at 200 ns to 0.198 V at
300 ns, below its final level, and then climbed only to 0.223 V by 399 ns, and
nb and vbc followed the same slow tail.

The start-up was changed for the stuck state at ss, -40 C (see the note on the
start-up stuck at ss, -40 C): Msu2 now senses nb, Msu1 is 2 um long, the band
cascode lines' pass gates have PMOS halves, and Rkp puts a zero in the replica
loop. With these the extraction at ss (``signoff sim signoff/txpll.toml bias
--corner ss``) ends 0.065% from the kicked run's levels, and the run from the
stuck levels 0.311%. Which of the changes removed the slow tail at ss was not
isolated, since the runs took every change at once.
