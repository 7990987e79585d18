c2c: slow load node and off-centre duty
=======================================

The first c2c had 3 um PMOS diode loads with 6 um mirrors. The load node was slow
(about 250 ps of delay), the pull-down path through the NMOS mirror lagged the
pull-up by 15 to 27 ps, and the duty at ss and 1.1 GHz was 47.05%, outside
50 +- 3%. The loads were narrowed to 1.5 um with 3 um mirrors, and the output
inverter's switching point was raised (P to N about 3 to 1) to cancel the slower
path. The c2c bench then reads 48.56% at ss and 1.1 GHz and 49.45% at tt and
600 MHz.
