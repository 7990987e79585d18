Ring: supply-induced jitter misses 30 ps
========================================

The supply bench (signoff sim supply at tt, ss and ff, schematic) puts the ring
at 600 MHz on vdda through 0.1 nH and 50 mOhm with the IP's own decap, and
scales the injector to 20.4 mV pk-pk of 20 MHz ripple. It reads 93.0, 94.5 and
78.0 ps pk-pk against 30 ps. The raw ripple is 281, 233 and 318 mV pk-pk, and
the ring's gain from vdda at 20 MHz (ks_mhz_per_v) is 81, 215 and 124 MHz/V
against the 50 MHz/V of the budget.

The injector's pulse
--------------------

At 20 MHz the bond wire is 0.052 Ohm, so 20 mV of ripple needs about 0.2 A of
20 MHz current. With RC = 5 ns the injector charges about 5 nF once a period,
with a peak near 1 A, and vdda droops by far more than its 20 MHz component.
The ring turns each droop into a step of time error, recovered over the rest
of the period.

The edge rate of the injector's clock is not the cause. Hand runs at tt with
the same 20.4 mV read 95, 97 and 92 ps with 0.5, 2 and 5 ns edges (the 2 ns run
with the ring at 605 MHz), while the raw ripple fell from 281 to 145 and 76 mV.
On-chip decap cannot carry the pulse either. vdda has 19 pF (an AC run at tt,
which resonates at 3.6 GHz with the wire), and holding 5 nC to a few mV would
take hundreds of nF.

The figure also depends on where in the ring's cycle the pulse lands, since
600 MHz is 30 times 20 MHz. Two runs at ff whose rings ran 1.2 MHz apart (two
versions of the operating-point search) read 96.7 and 78.0 ps.

The ring's own gain
-------------------

A pure 20 mV pk-pk sine on vdda from an ideal source (hand runs at tt, band 11,
vctrl 0.575 V) still gives 34 ps and 126 MHz/V, although the static gain from
vdda at 1.19 and 1.21 V is 16 MHz/V (vctrl 0.60 V). The replica loop corrects
the ring at DC but not at 20 MHz.

- With every bias line from an ideal source and vbp a fixed 0.874 V below vdda,
  the gain is 83 MHz/V (24 ps).
- With vbp held to vss instead it is 4,465 MHz/V, so vbp must follow vdda
  within about 1% at 20 MHz.
- In the real bias, 10 mV of vdda ripple leaves 1.17 mV between vdda and vbp,
  and moves vbc by 0.99 mV and vbn by 0.48 mV.
- A 50 pF capacitor from vbp to vdda, tried as a probe, raised the gain to
  421 MHz/V. This points at the vbp replica loop's response near 20 MHz rather
  than at a capacitive divider.

What is open
------------

dcell and rbias are being drawn, so nothing was changed here. For this
injector the gain at 20 MHz must come down to about 30 MHz/V. Two parts are
seen: the ring with ideal bias (about 80 MHz/V), and vbp's tracking of vdda at
20 MHz. The first is not isolated yet. The tail cascodes at L = 0.26 um, whose
drains follow vdda through the output common mode, are the first candidate.
supply_jitter stays missed at every corner, and supply_ripple is met.
