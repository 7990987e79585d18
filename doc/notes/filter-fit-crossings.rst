Filter fit: the sweep's operating point at the crossings
========================================================

The model bench stopped at ss, -40 C and at ff, 1.14 V, 105 C, because the
filter's impedance departed 32% and 47% from R + C1 beside C2 (make crossings,
model). The filter was not at fault in either case. Both came from the
operating point that the bench's AC sweep was taken at.

At ss, -40 C the sweep read 31.9 kOhm, nearly real, at 1 kHz. With the preset
off, vctrl, vz and the divider's midpoint are held only by leakage and the
1 TOhm hold, and at -40 C the operating point failed and ngspice fell back to a
transient. That transient read vpre's placeholder pulse, whose level was 0 V,
so the preset was on during the sweep.

At ff, 105 C the preset's off leakage is about 2.7 nA (filter bench, ileak_pa),
and the 1 TOhm hold could not keep vctrl at vdd/2. vctrl settled at 1.09 V,
where the leakage's slope is 51 nS, half of C1's admittance at 1 kHz. Held
inside the control window (0.35, 0.57 and 0.79 V, hand runs at that crossing)
the real part of the admittance at 1 kHz is 1.2 to 1.3 nS with R's own share,
about 1% of C1's admittance, so the loop does not see the leakage as a loss
element. The leakage current itself is part of
the pfdcp bench's offset, since vvc supplies it.

The bench now holds vctrl at vdd/2 through a 1e9 H inductor, which is a short
for the operating point and open across the sweep, and vpre's pulse sits at its
DC level in both states. The model bench then fits every crossing, with R, C1
and C2 of 39.2 kOhm, 17.7 pF and 0.604 pF at ss, -40 C and 32.9 kOhm, 14.5 pF and
0.496 pF at ff, 1.14 V, 105 C (signoff sim signoff/crossings/txpll.toml model).
The fit's form and the cell are unchanged. benches/filter.sp has the same
placeholder pulse and reads 18.0 kOhm and 8.28 pF at ss, -40 C for the same
reason. Its preset rows are not affected.
