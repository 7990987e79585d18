c2c: duty moved with load
=========================

A 0.7/2 um output inverter gave 53.0% duty into 40 fF at ss and 1.1 GHz. The
inverter was widened to 1/3 um, which holds duty within 1.5% from 15 fF to 40 fF
(hand runs at the three corners beside the c2c bench).
