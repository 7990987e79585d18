* Phase-frequency detector: two TSPC flip-flops and their reset gate.

.subckt pfd ref fb rstpfd up upb dn dnb vddd vss

* FLIP-FLOPS, D TIED HIGH
xref vddd ref rst up upb qup vddd vss tspc_dffr
xfb vddd fb rst dn dnb qdn vddd vss tspc_dffr

* RESET
* Both set, or rstpfd, resets both. The loop through the flip-flops' own
* stages gives the reset pulse its width, so no separate delay chain is used.
xrst qup qdn rstpfd rst vddd vss pfdrst

* WIRE LOADS
cup up vss 2f      $ to the pump's up switch
cupb upb vss 2f    $ to the pump's up dump switch
cdn dn vss 2f      $ to the pump's dn switch
cdnb dnb vss 2f    $ to the pump's dn dump switch
crst rst vss 1f    $ reset line across both flip-flops
.ends pfd
