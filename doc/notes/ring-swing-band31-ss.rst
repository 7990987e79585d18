Ring: band 31 short of full swing at ss
=======================================

The clean-clone CI run on commit 55ac147 failed ring_starts, start_ring_starts
and, through them, the band-step run at ss. The start bench (signoff sim at ss,
extracted ring) read a differential swing of 0.357 V at the low end of the
window in band 31 and 0.387 V at the high end, against the 0.4 V that a full
swing needs. The schematic with its wire loads read the same, 0.359 and
0.389 V, so the layout was not the cause. The replica holds the static swing
at the swing reference, 0.40 V below vdda, but in band 31 at ss the ring runs
at 750 to 830 MHz and its outputs no longer reach the static levels.

We raised Rsw from 12 to 14 um (about 3.6 kOhm), which puts the swing
reference 0.47 V below vdda. On the schematic at ss (signoff sim start) band
31 then swings 0.430 and 0.480 V, and band 0 0.596 and 0.641 V. The ring is
only 2% slower for the larger swing (band 0 at ss 366 against 375 MHz), but k
falls from 0.239 to 0.210 /V at tt, which the pump current makes up (see
loop-bandwidth-icp.rst).

A second try lowered Mfix by 15% (336 um) to bring band 0 at ff further below
500 MHz. It did that (432 against 465 MHz at the window's low end on the
schematic at ff), but band 31 at ss then swung only 0.379 V, because the
smaller tail current gives a slower edge. It was not kept.
