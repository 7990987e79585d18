rbias: V-I converter and the control window
===========================================

Neither a PMOS follower ahead of a degenerated NMOS nor a PMOS-input amplifier
fits the control window of 0.35 V to vdd - 0.35 V at 1.14 V. The converter is an
NMOS-input amplifier in weak inversion that forces vctrl across a 63 kOhm rppd; it
tracks vctrl down to about 0.1 V, and below that its current falls to zero rather
than rising, so Vfix alone then sets the ring's floor.
