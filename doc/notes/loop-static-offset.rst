Loop: static phase offset of the PFD and pump
=============================================

The first transistor loops locked in frequency but held the feedback edge 54 to
125 ps ahead of the reference (whole transistor loop, 2.5 us, at ff, tt and ss),
against 20 ps for lock. A loop with only the PFD, pump, filter and divider on
transistors showed it too, so the ring was not the cause. The pfdcp bench
(benches/pfdcp.sp) reproduced it as -87 ps of static offset at tt.

The dump follower's systematic offset and the mirror error between the up source
and the down sink set the charge balance over the 265 ps reset overlap. The
follower's input pairs became self-cascodes and its mirrors were cascoded, so
both sides of each mirror see one drain voltage. The down sink was made 0.9%
narrower, so that its mirror error and the up source's cancel at mid-window. The
PFD's flip-flop was changed in the same step. The pfdcp bench then gave 0.8 ps at
tt and -6.1 ps at ss (hand runs), and the settling runs of the loop bench lock
within 7 ps at the three corners (first clean-clone CI run).
