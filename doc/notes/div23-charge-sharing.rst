div23: charge sharing divided by 5 at N = 8
===========================================

The first div23 divided by 5 in place of 4 at N = 8. In each TSPC flip-flop's first
stage the clock PMOS sat at the supply end of the stack. The node between the
stacked PMOS charged while the clock was low and shared its charge onto the
stage's output when q fell, lifting it to about 0.45 V, so the next stage
discharged and q flipped with no clock edge. The clock PMOS now sits next to the
output node in every first stage, in div23 and in div4. The divider bench then
gave exact moduli 8 to 15 at 700 MHz at the three corners. It now reads them at
450, 600 and 830 MHz (note "Divider: a stack node lifted xq at ff, 105 C").
