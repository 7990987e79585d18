Ring: bands spanned 2.1 to 1 with one load
==========================================

With one PMOS triode load per side, the load had to cover a 3.4 to 1 range of
tail current and ran near saturation at the low level. The frequency followed
the current only as I^0.6 and the 32 bands spanned 2.1 to 1, against the 3.4 to 1
of the plan. The loads are now band-switched like the tail: 13 + band fingers of
0.5 um, with the switched groups' gates on lines that carry vbp when the bit is
on and vdda when it is off. vbp then stays the same in every band, and the bands
span 3.3 to 1 (ring bench: 322 to 1049 MHz at tt).
