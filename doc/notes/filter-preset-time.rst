Filter preset: divider in series with R
=======================================

An always-on preset divider of 2 x 150 kOhm (a few uA) put 75 kOhm in series with
the filter's R, and presetting C1 took about 7.5 us, a large part of the band
search's budget. The divider is now 2 x 30 kOhm switched on only while vc_preset
is high (20 uA then, none otherwise). C1 presets in 3.5 us at tt and 4.4 us at ss
(filter bench, tpreset_us). With the preset off the divider's midpoint floats, so
the open transmission gate has no DC path to leak through.
