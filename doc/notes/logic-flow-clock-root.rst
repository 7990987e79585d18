Logic flow: the clk_r4 root over the fanout limit
=================================================

The first whole run of the stock flow (flow/run.sh, build/work/flow/run1) left
one electrical violation after routing: the root buffer of clk_r4,
clkbuf_0_clk_r4, drove 16 buffers against the Liberty limit of 8. The tree
builder had clustered the 67 sinks at 8 a cluster, but with buffers at most
every 100 um (CTS_BUF_DISTANCE) the short H-tree of clk_r4 had no buffer below
its root, so all 16 leaf buffers hung on it. The same run also warned in
check_setup that rst_n had no input delay.

With CTS_BUF_DISTANCE at 50 um the tree has buffers at each level, and the next
run (run2) ended with no slew, capacitance or fanout violation. rst_n now has an
input delay on ref_clk beside its bound to the reset synchronisers, and
check_setup is clean.
