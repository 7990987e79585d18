vco layout: gate pads narrower than long gates
==============================================

Every gate of the drawn dcell ends in a poly pad 0.3 um wide for its contact.
With the rows drawn at 0.26 um this pad is wider than the gate. The first
dcell drawn with longer gates (a scratch configuration of dcell alone with
0.4 and 0.5 um loads and tails, ``signoff run --only drc,lvs``) gave 704 Gat.c
errors in the kit's KLayout deck: the gate ran only 0.1 um past the diffusion
at its full length before it narrowed into the pad, against an end cap of
0.18 um. The pad now spans the whole gate length where the gate is longer than
0.3 um. The same run then reports no violation and an LVS match, and the
drawing at 0.26 um is unchanged.
