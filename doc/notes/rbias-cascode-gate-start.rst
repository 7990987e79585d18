rbias: cascode gates late in the power-up at ss
===============================================

The clean-clone CI run on commit 55ac147 failed bias_starts at ss (105 C,
1.14 V). At the end of the 400 ns power-up, vbp was 6.7% from its settled
level, vbn 3.3% and vbc 2.9% (bias bench, signoff sim at ss, extracted ring).

The PMOS cascodes Mfc, Mvc, Mbcc and Mv6c take their gate from ncp, which
Mcb2 pulls down from vdda with 7.5 uA against Mkcp's 3 pF. The reference core
starts 40 ns after the ramp, and ncp then needs about 140 ns more. Until then
the cascodes are off, so vbc, nx and vbn start late, and vbp follows last.
The power-up read vbc at 0.10 V at 200 ns and 0.61 V at 400 ns.

Mcb1 and Mcb2 were made four times wider at the same lengths (4 and 16 um),
which keeps ncp's level and gives it 30 uA. On the schematic at ss the start
error at 400 ns is then 0.86%, and at ss, -40 C 0.11% (bias and bias_cold
benches, signoff sim). The extra 22 uA costs 26 uW.
