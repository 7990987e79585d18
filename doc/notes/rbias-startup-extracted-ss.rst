Replica bias: slow start-up at ss on the extraction
===================================================

The bias bench's power-up from 0 V must reach the operating point within 2%
by the end of its 400 ns run. On the merged extraction at ss (``signoff sim bias``
at ss, and the same figures in the clean-clone CI run on commit 6222e00) it
ends 3.8% away, so bias_starts reads 0. The schematic met it at every corner,
and the extraction meets it at tt (274 ns) and ff (220 ns).

The run shows the bias overshooting and then settling slowly rather than
sticking at zero: vbp falls from 0.78 V at 200 ns to 0.198 V at 300 ns, below
its final level, and then climbs only to 0.223 V by 399 ns; nb and vbc follow
the same slow tail. The core and the replica loop both start, so the start-up
circuit works, but at ss the last few percent take longer than the window.

The cause is not isolated yet, and nothing is mended. The extraction adds
wiring capacitance to nb, nc and the V-I nodes (see the note on the V-I margin
after layout), which is the first place to look; a change must keep the loop
margins of the bias bench. The row stands in signoff/pending.

A change was found later (start-up sensing nb, Msu1 shorter, PMOS halves on the
band cascode lines' pass gates, a zero in the replica loop), with its own notes.
It is kept on branch rbias-startup, because it came after the clean-clone CI run
of this tree; hand runs of the bias bench on its extraction start within 2% at
tt, ss, ff and the four crossings.
