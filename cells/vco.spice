* Ring oscillator: replica bias and four latch cells.

.subckt vco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda vss

* BIAS AND BAND LINES
* rbias also holds the vbp, vbn, vbc and supply decoupling.
xbias vctrl b0 b1 b2 b3 b4 vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 ibcp vdda vss rbias

* RING
* Stage 1 takes stage 4 crossed, which gives the ring its inversion.
x1 s4n s4p s1p s1n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
x2 s1p s1n s2p s2n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
x3 s2p s2n s3p s3n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
x4 s3p s3n s4p s4n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell

* WIRE LOADS
* 88 fF on every stage output puts the ring at 0.64 of its bare frequency:
* 936 MHz bare and 600 MHz loaded in band 11 at mid-window, tt, with a c2c
* on every stage (ring bench).
cw1p s1p vss 88f
cw1n s1n vss 88f
cw2p s2p vss 88f
cw2n s2n vss 88f
cw3p s3p vss 88f
cw3n s3n vss 88f
cw4p s4p vss 88f
cw4n s4n vss 88f
.ends vco
