rbias: mirrors out of saturation
================================

Three first-cut mirrors in rbias ran out of headroom:

- The reference mirror's narrow PMOS diodes needed 0.76 V, so the mirror ran in
  triode and Iref came out at half its value. The PMOS mirror was widened.
- A single diode for vbc left the tail sources 70 mV of Vds. vbc now comes from a
  diode and an rppd, which leaves about 0.14 V.
- At ss the vbp amplifier's pair and NMOS output ran out of Vds, the swing grew to
  0.43 to 0.5 V, k fell to 0.13 /V and band overlap to 5.5%. Its mirrors were
  widened and the unit loads set to 0.5 um; the ring bench now reads 47.3% overlap
  at ss.
