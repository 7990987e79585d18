Filter resistor: rppd width offset
==================================

The filter's R was first sized from the value formula in the kit's rppd symbol,
which adds 6 nm to the drawn width. The simulation model adds 12 nm, so the
36 kOhm resistor simulated at 35.59 kOhm. R was lengthened to 70.62 um at
w = 0.5 um, which the filter bench reads as 36.00 kOhm at tt. Resistors are sized
from the model's figure, not the symbol's.
