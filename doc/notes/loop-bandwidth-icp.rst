Loop: bandwidth after the larger swing
======================================

The larger swing reference of ring-swing-band31-ss.rst lowered the ring's gain
from 0.239 to 0.210 /V at tt, and the loop's bandwidth with it. The model
bench at tt on the schematic with the wire loads (signoff sim, with the Miller
cap of rbias-replica-miller.rst) read 1.52 MHz, against the row's lower bound
of 1.5 MHz, with 61.9 deg of phase margin and 11.15 ps of random jitter.

Mcp, which sinks the pump's reference, was widened from 8.56 to 10.7 um, so the
pump runs at 20 uA instead of 16 uA. The same run then read 2.00 MHz, 61.9 deg
and 9.89 ps: the wider loop takes more of the ring's own noise away. The filter
is unchanged.

The same change cleared the model bench's stop at ff in the clean-clone CI run
of commit 55ac147 ("500.0 MHz is outside 502.2 to 572.0 MHz"). There band 0 sat
at 524 MHz at the preset, and the window that the fitted band scale gave it
started above the target. With the larger swing the ring is 2 to 4% slower,
and the model bench at ff on the extraction of commit dee5945 read 1.93 MHz and
62.0 deg. The clean-clone CI run of commit 5757efc reads 2.05, 2.16 and
1.95 MHz and 60.9, 57.4 and 61.7 deg at tt, ss and ff.
