* Ring oscillator: replica bias and four latch cells.

.subckt vco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda vss

* BIAS AND BAND LINES
* rbias also holds the vbp, vbn, vbc and supply decoupling.
xbias vctrl b0 b1 b2 b3 b4 nrep vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 ibcp vdda vss rbias

* REPLICA
* Ring cells with the input pair driven hard, so that outn carries the whole
* tail current through the loads at the low level; rbias holds nrep at the
* filtered swing reference.
xr1 vdda vss nrepx nrep vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
xr2 vdda vss nrepx nrep vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell

* RING
* Stage 1 takes stage 4 crossed, which gives the ring its inversion.
x1 s4n s4p s1p s1n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
x2 s1p s1n s2p s2n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
x3 s2p s2n s3p s3n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell
x4 s3p s3n s4p s4n vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 vbp vbp0 vbp1 vbp2 vbp3 vbp4 vdda vss dcell

.ends vco
