rbias: vbp loop oscillated at ff
================================

At ff in band 0 the loop that sets vbp oscillated, with loads near saturation, a
small decap and slow mirrors. The ring's period moved by 10% from cycle to cycle
and k scattered by 25%. The amplifier's devices were shortened to 0.5 um and vbp
got about 2.5 pF to vdda.
