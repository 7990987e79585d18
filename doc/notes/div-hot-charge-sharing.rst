Divider: a stack node lifted xq at ff, 105 C
============================================

At ff, 1.14 V, 105 C the divider bench read 9.4 for modulus 9, 11 for 10 and
12.5 for 11 (make crossings, div at ff_hot_low). Every failing modulus had a
cell with p low that swallowed a cycle it should not have. A hand run of N = 10
at 700 MHz at that crossing showed the cause in the last cell. With p low, the
node between the series pair under xq (t3) was cut off from ground and charged
to 0.5 V through the modout device whenever xq was high. When modout rose with
the clock, t3 shared that charge onto the floating low xq and lifted it to
0.35 V. Hot and fast, the evaluate device then leaked yq from 1.14 V to 0.55 V
during the 5.7 ns high phase of a swallow cycle, and q rose to 0.55 V. The
modulus flop read that as high, so modout stayed asserted for a second cycle
and the faster cell swallowed twice.

The pair is now in the other order, with p next to xq and modout at the foot.
With p low the pair's middle node no longer reaches xq, and with p high it is
part of xq at every instant. In the same hand run xq now stays within 1 mV of
0 V and yq above 1.08 V, at 700 MHz and at 500 MHz. The divider bench now gives
exact moduli 8 to 15 at all four crossings and at tt, ss and ff, and its power
and delay at N = 12 and 600 MHz hardly move:

======  ==================  ==================
Corner  div_power_uw        div_delay_ps
======  ==================  ==================
tt      32.75 (was 32.61)   363.0 (was 363.0)
ss      28.69 (was 28.56)   510.5 (was 510.4)
ff      37.23 (was 37.07)   273.9 (was 273.6)
======  ==================  ==================

The figures are from signoff sim div on signoff/txpll.toml, the earlier ones
from the clean-clone CI run.

The change is not in this tree. With it, the clean-clone CI run on commit
4e75302 read locked = 0 in the whole transistor loop at tt: at the PFD's release
vctrl fell 50 mV in the first cycle and the phase error was still 28 ps after 85
periods, while ss and ff locked. The divider's state at the release sets the
first fb edge, and the new stack order may change it; this is the first suspect
and was not proven in a run. The change waits on branch
div23-stack, together with the pfdcp bench's start, until the loop bench's start
is made independent of the divider's power-up state.
