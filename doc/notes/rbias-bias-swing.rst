rbias: ring frequency swings in the loop deck
=============================================

In the loop bench's transistor run, which starts with uic, the final rbias lets
the ring's frequency swing between about 490 and 1,090 MHz at tt while vctrl stays
at 0.60 V. The feedback periods alternate between about 20 and 30 ns at tt, 17
and 48 ns at ss and 16 and 24 ns at ff, and they are still alternating 400 ns
after the start. The ring bench, which starts each point from an operating point
with vctrl on a source, shows no such swing. The earlier rbias, with smaller
decaps, held the ring steady from 60 ns in the same deck (whole loop at tt,
1748 s). The cause is not found yet. The suspects are the start-up circuit
re-triggering after an instant supply, and the vbp or V-I loop going into a limit
cycle from the large-signal start. Until this is mended, lock_typical and lock
stand in signoff/pending.
