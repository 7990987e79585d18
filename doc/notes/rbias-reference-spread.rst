rbias: reference spread set the ring's floor
============================================

The reference voltage moved from 0.48 V to 0.60 V over the corners, and the ring's
frequency at vctrl = 0 fell to 0.785 of its mid-window value at ff, below the 0.8
that bounds the logic's clock. The reference device was moved towards weak
inversion (0.35 to 0.38 V over the corners), which also holds the swing at 0.40
to 0.41 V. Vfix was then raised by about 7%, so the ratio is 0.806 to 0.818 at ff
and k at mid-window is 0.28 /V at tt, not the plan's 0.30 (ring bench, hand runs
at vctrl = 0).
