Loop: static phase offset of the PFD and pump
=============================================

The first transistor loops locked in frequency but held the feedback edge 54 to
125 ps ahead of the reference (whole transistor loop, 2.5 us, at ff, tt and ss),
against 20 ps for lock. A loop with only the PFD, pump, filter and divider on
transistors showed it too, so the ring was not the cause. The pfdcp bench
(benches/pfdcp.sp) reproduced it as -87 ps of static offset at tt.

Three causes were found with the pfdcp bench:

- The PFD's q came through a pass gate and rose in 97 ps against 35 ps for qb,
  and the steering pairs commit at different gate levels, so up carried about
  65 ps more charge than dn. The flip-flop now drives q and qb through equal
  drivers from two internal nodes that a cross-coupled pair makes cross together.
- The dump follower's error (+8 to -20 mV over the window) and a 0.9% sink excess
  moved the charge balance by about 5 ps at mid-window and up to 38 ps at the top.
  The follower's pairs became self-cascodes, its mirrors were cascoded, and the
  sink was made 0.9% narrower.
- fb rises in about 140 ps (div23's 0.8u/0.4u output inverter into 15 fF) against
  65 ps for the reference, so the fb flip-flop fires later. This is not fixed yet.

With the first two fixes the pfdcp bench reads -21.1 ps at tt (signoff sim pfdcp),
-27.4 ps at ss and -14.7 ps at ff (hand runs), against -87, -123 and -55 ps before.
Hand runs with div23's output inverter at 2u/1u, which is not in the cells, gave
+0.3, +2.9 and -0.7 ps. The settling runs of the loop bench, where fb comes from a
behavioural divider with sharp edges, lock within 7 ps at the three corners (first
clean-clone CI run).
