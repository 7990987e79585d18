rbias layout: rhigh read back as rppd
=====================================

The first rbias with the swing reference's filter resistor Rf, an rhigh of
200 um, failed LVS with no rhigh in the layout and one rppd too many
(``signoff run`` on an rbias scratch configuration, drawn checks). Magic
paints rhigh as its own layer, but writes it to the GDS with the same layers
as rppd and without nSD, so the extraction, which reads the GDS back, takes it
for an rppd of the same size.

The layout script now puts a label ``rhigh`` on the body of every rhigh, which
Magic writes as text on the resistor marker, and ``layout/fix_gds.py`` adds nSD
over each marked resistor, the same shape as its pSD (the poly grown by
0.18 um), beside the EXTBlock it already drew. The same run then matched, with
Rf extracted as an rhigh of w = 0.5 um and l = 200 um, and the kit's deck was
clean, Rhi.b included. A test in ``tests/test_fix_gds.py``
checks that only the marked resistor gets nSD.
