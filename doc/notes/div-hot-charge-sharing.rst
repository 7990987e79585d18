Divider: a stack node lifted xq at ff, 105 C
============================================

At ff, 1.14 V, 105 C the divider miscounted. The former divider bench read 9.4
for modulus 9, 11 for 10 and 12.5 for 11 at 700 MHz (signoff sim
signoff/crossings/txpll.toml div --corner ff_hot_low). A hand run of N = 10 at
500 MHz at the same crossing, with a 20 ps step, gave fb periods of 4 and 12
input periods in turn.

The cause was in the last cell, whose p is low at N = 10. With the series pair
under xq in the order modout next to xq and p at the foot, the pair's middle
node t3 was cut off from ground while p was low and sat at 0.50 V. At the
clock's rising edge q fell, xq was left floating low, and modout rose with the
same edge, so t3 shared its charge onto xq and lifted it to 0.32 V. Hot and
fast, the evaluate device then leaked yq from 1.14 V to 0.55 V within 3 ns of
the high phase, and q rose to 0.6 V with no clock edge. The cell counted that
as a state change.

The pair is now in the other order, with p next to xq and modout at the foot.
With p low the middle node no longer reaches xq, and with p high it is part of
xq at every instant. No device size changed.

We read the margin from hand runs at 450 and 500 MHz, ff, 1.14 V, 105 C, with
a 20 ps step, stepping through moduli 8 to 15. Over every clock high phase in
which yq must hold high, yq stays above 1.09 V in all three cells (0.55 V
before), and ym above 1.08 V. Over every low phase q, which then floats, stays
within 25 mV of its rail.

The divider bench now steps through moduli 8 to 15 in one run at each of 450,
600 and 830 MHz and judges one whole fb period of each modulus. The loop locks
from 500 to 600 MHz in bands whose windows reach 690.5 MHz at most (band 8 at
ff, in the ring curves of tt, ss and ff), and the bench reaches 1.2 times that.
The lowest frequency gives the longest phases for leakage. A second bench,
div_hot, runs the divider at 105 C and 1.14 V at every corner (at ff this is
ff_hot_low) at 450 MHz and judges two whole periods of each modulus. Its row
div_hot_moduli sets the temperature and supply through its at key, which
signoff writes into the deck's header (.temp 105, vdd = 1.14), and the run log
reads TEMP = 105. It takes 75 to 80 CPU seconds a corner. A copy of the deck
with p0 held low read modulus 9 as 8, 11 as 10, 13 as 12 and 15 as 14, and gave
div_hot_ok = 0 (signoff sim div_hot at tt).

The divider bench gives exact moduli 8 to 15 at every frequency at tt, ss, ff
and at the four crossings, and div_hot gives them at tt, ss and ff. Power and
delay at N = 12 and 600 MHz hardly move:

==========  ================  ================  ==============
Corner      div_power_uw      div_delay_ps      CPU time
==========  ================  ================  ==============
tt          32.39 (32.61)     363.2 (363.0)     222 s
ss          28.48 (28.56)     510.5 (510.4)     222 s
ff          36.88 (37.07)     273.8 (273.6)     229 s
ff_hot_low  31.30 (31.72)     347.3 (347.0)     217 s
ss_cold     27.82             500.1             227 s
ss_bcs      28.48             510.5             218 s
ff_wcs      36.88             273.8             198 s
==========  ================  ================  ==============

The figures are from signoff sim div on signoff/txpll.toml and
signoff/crossings/txpll.toml. The earlier ones in parentheses are those
recorded from the clean-clone CI run (tt, ss, ff) and from a run of the former
bench at ff_hot_low. The power is now averaged over one whole fb period rather
than the run's last four periods. The former bench's search for the top
frequency (up to 3 GHz) is gone. The divider must count only up to 1.2 times
the top of the bands the loop may lock in, and band search counts div4's
output, not the divider's.

The loop bench was not run with this change. A clean-clone CI run on commit
4e75302, which carried the same stack order, read locked = 0 in the whole
transistor loop at tt while ss and ff locked. The divider's state at the PFD's
release sets the first fb edge and may differ with the stack order. No run has
shown that this was the cause.
