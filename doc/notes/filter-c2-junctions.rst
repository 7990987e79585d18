Filter C2: junctions on vctrl
=============================

C2 drawn as a 19.1 um square plate read 0.558 pF in the filter bench, because the
junctions of the pump switches and the preset gate on vctrl add to it. The plate
was shrunk to 18.95 um, and the filter bench reads 0.550 pF at tt.
