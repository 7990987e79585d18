rbias layout: vias under the MIM bottom plates
==============================================

The bottom plates of Cc (nx) and Cnb (vss) were first reached by Via4 inside the
0.6 um margin of Metal5 around the MIM. Magic's check rejects that (MIM.i),
because a Via4 must stay 0.81 um from the MIM. The plates now have a small
Metal5 extension beyond the margin, and the vias sit there. The top plates
leave through TopMetal1 tabs to a TopVia1 on a separate Metal5 island; each tab
is wide enough for the 0.32 um TopMetal1 overlap of TopVia1 (TV1.d).
