rbias: phase margin at fast, hot corners
========================================

The specification holds the loop's phase margin to 55 deg at every corner,
and the crossings of its ranges count. At fast transistors and 105 C the
model bench reads 45.3 deg at 1.26 V (signoff sim
signoff/crossings/txpll.toml model --corner ff_hot_high, lock band 9 at
N = 12) and 45.1 deg at 1.14 V (ff_hot_low), with 54.3 deg at ss with
best-case passives (ss_bcs). The flat-k loop keeps 66.7 deg at ff_hot_high,
so the ring's response to vctrl takes 21 deg there: its fitted pole sits at
4.8 MHz and its right-half-plane zero at 11.9 MHz.

Cause
-----

A 10 mV step on vctrl at ff_hot_high (band 11, 0.487 V, the landed
extraction, 200 ns after the step) shows two lags in series:

- vbn follows nga with a time constant near 10 ns. The tail diode Mds sits
  in triode under its cascode Mdc, as the tails do under theirs, so vbn's
  conductance is well below Mds's gm, and vbn carries the tail gates and Mkn.
- vbp follows vbn through the replica loop, which crosses near 5 MHz at
  105 C. There the loads sit in triode, the replica's gain is lowest and
  vbp's own capacitance (loads, Mkp through Rkp) sets the loop's speed
  rather than Cm.

AC runs from vctrl at the balanced operating point put vbn at -7.5 deg and
vbp at -14.3 deg at 1.3 MHz. The ring's frequency rises with the tail
current and falls with vbp's lag behind it, so vbp's lag counts about 1.5
times.

Attempts
--------

Each attempt was run on the landed extraction with the devices changed in
the netlist (scratch copies, none committed), unless it says otherwise.

1. A diode-connected PMOS on vbp (48 um by 0.75 um) carrying a vbn copy
   (ten tail units), with the replica amplifier turned into an integrator
   on a new node that sets a trim sink beside the copy. vbp then moves with
   vbn, and the model bench read 58.5 deg at ff_hot_high (60.0 deg without
   Mkn). The trim loop did not hold. At ss, -40 C, 1.14 V in band 0 it
   oscillated (-58 deg at 109 MHz from Tian's probe; -6 deg with 11.5 pF on
   the integrator; a limit cycle with the cap moved to nrep). The loop's
   gain is 53 dB there and nrep's own pole sits near 5 MHz. At ss, 105 C
   vbp sits at 0.12 to 0.19 V, so the sinks on vbp drop into triode and the
   trim ran out (nrep 0.47 V against a 0.66 V reference in band 13).
2. The same diode fed from copies of the V-I converter's currents (gates on
   na and nga), so that vbp need not wait for vbn. The step read 10.2 to
   10.8 deg at 1.3 MHz against 9.2 deg for attempt 1, with the same trim
   loop.
3. The replica amplifier at five times its current (Mo1 and Mo2 100 um,
   Mo3 160 um, Mo4 to Mo9 60 um), Cm 60 um square (about 5.4 pF) with
   840 Ohm of rppd in series, Mkp 40 um and Mkn removed. It was drawn,
   extracted, DRC clean and matched in LVS (111,900 um2). signoff sim read
   phase_margin 64.8, 63.7 and 64.3 deg at tt, ss and ff, random_jitter
   9.57, 10.94 and 8.88 ps, and bias_margin 48.5 deg or more. The crossings
   read 57.6 deg (ff_hot_high), 57.6 deg (ff_hot_low) and 60.6 deg
   (ss_bcs). The supply bench at ss read 63.8 ps of supply jitter against
   27.2 ps for the landed design (61.2 ps with Mkp at 75 um, 59.6 ps at
   100 um). The faster replica loop crosses at 19 MHz at ss, next to the
   20 MHz ripple, and there it drives vbp with a lag: vbp follows vdda by
   0.85 at -6 deg against 0.90 at -1.4 deg (AC from vdda), and the loads'
   VSG line rose from 165 to 303 MHz/V. Two, three and five times the
   current trade phase margin against supply jitter along one line; no
   current meets both rows, and longer output mirrors, a larger swing
   filter cap or a lower Rkp did not move vbp's response at 20 MHz.

4. Both lags shortened together, to find how far revision B's bias path
   can go. The vbn line was made faster with the tail diode, its cascode and
   the V-I outputs that feed it (Mds, Mdc, Mfix, Mfc, Mv7 and Mvc) at twice
   their width and Mkn removed, and the replica amplifier (Mo1 to Mo9) was
   widened two, three and five times with Cm unchanged. These were hand
   runs of the model and supply bench modules on scratch copies of the
   landed extraction, at ff_hot_high and at ss. The landed row is from make
   crossings on commit 0425ab0 and, for ss, from the clean-clone CI run of
   commit 9d499f9.

   ===============================  =============  =============  ==============
   Change                           phase_margin   random_jitter  supply_jitter
                                    ff_hot_high    ff_hot_high    ss
   ===============================  =============  =============  ==============
   none (landed)                    45.3 deg       14.12 ps       27.2 ps
   vbn line                         not run        not run        29.3 ps
   vbn line, amplifier x2           53.9 deg       not run        48.9 ps
   vbn line, amplifier x3           56.1 deg       11.59 ps       58.4 ps
   vbn line, amplifier x5           57.9 deg       11.20 ps       not run
   ===============================  =============  =============  ==============

   From a 10 mV vctrl step at ff_hot_high on the same scratch copies (a hand
   deck), the excess phase at 1.3 MHz fell from 20.7 deg to 19.3 deg without
   Mkn and to 19.1 deg with the wider vbn line, and band switches on vbp
   eight times wider gave nothing (20.6 deg), because vbp itself then
   carries their capacitance. With the amplifier at three times, the bias
   bench's AC run reads 36.3 deg for the replica loop at ff (-40 C) in band
   0, against the 45 deg of bias_margin.

The loop filter alone was also worked through the model's loop equations
with the fitted ring responses of make crossings on commit 0425ab0 (model
figures on the extracted vco). C1 at three times its value (44 pF) gives
55.2 deg at ff_hot_high, and with C2 halved 57.1 deg, but the bandwidth at
ss_cold then falls to 1.49 MHz against 1.5. A zero at a third of its
frequency would also stretch the settling that the loop bench simulates.
That was not run.

Result
------

The design is unchanged. phase_margin stays unmet at ff_hot_high, ff_hot_low
and ss_bcs, with the figures above, and stands in signoff/pending for the
crossings configuration. The margin needs the replica amplifier about three
times faster at fast transistors and 105 C, while at ss and 105 C it must
stay as it is to keep supply_jitter under 30 ps. Its tail current comes from
the reference core, which gives nearly the same current at every corner (52
to 61 uA in a copy of Mo3 at tt, ss, ff and the hot and cold crossings, op
runs on the landed extraction). A bias that rises about threefold from ss to
ff at 105 C, with the replica loop compensated at ff and -40 C, has not been
designed. In op runs of a lone 2 um by 2 um NMOS with its gate held at
0.2 V, it carries only four times more at ff than at ss at 105 C, and seven
times more than at tt, so subthreshold current alone does not make it. A
feed-forward diode on vbp (attempts 1 and 2) is the other route. Its copy
and diode put their own noise on vbp, apart from vbn's, and no run here has
measured that noise.
