pfdcp: static phase offset of the PFD and pump, with fb from the divider

.csparam vsup={vdd}

* SUPPLIES AND STATIC INPUTS
* N = 12 (p = 4), pump enabled, preset off, PFD out of reset.
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vbench vbench 0 {vdd}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
ven cp_en 0 {vdd}
vpre vc_preset 0 0
vrst rst_src 0 {vdd}

.subckt bench_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bench_inv

* REFERENCE AND PFD RESET THROUGH BENCH INVERTERS
* The reference rises at tb + k 20 ns - ok on the PFD pin in cycle k, after
* three cycles with no offset. The control section sets tb, dinv (the bench
* inverter's delay) and the offsets.
.param tb=70n dinv=0 o0=0 o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 vcl={vdd / 2}
vref ref_src 0 pwl(0 {vdd}
+ {tb-60n-dinv-25p} {vdd} {tb-60n-dinv+25p} 0 {tb-60n-dinv+9.95n} 0 {tb-60n-dinv+10n} {vdd}
+ {tb-40n-dinv-25p} {vdd} {tb-40n-dinv+25p} 0 {tb-40n-dinv+9.95n} 0 {tb-40n-dinv+10n} {vdd}
+ {tb-20n-dinv-25p} {vdd} {tb-20n-dinv+25p} 0 {tb-20n-dinv+9.95n} 0 {tb-20n-dinv+10n} {vdd}
+ {tb-o0-dinv-25p} {vdd} {tb-o0-dinv+25p} 0 {tb-o0-dinv+9.95n} 0 {tb-o0-dinv+10n} {vdd}
+ {tb+20n-o1-dinv-25p} {vdd} {tb+20n-o1-dinv+25p} 0 {tb+20n-o1-dinv+9.95n} 0 {tb+20n-o1-dinv+10n} {vdd}
+ {tb+40n-o2-dinv-25p} {vdd} {tb+40n-o2-dinv+25p} 0 {tb+40n-o2-dinv+9.95n} 0 {tb+40n-o2-dinv+10n} {vdd}
+ {tb+60n-o3-dinv-25p} {vdd} {tb+60n-o3-dinv+25p} 0 {tb+60n-o3-dinv+9.95n} 0 {tb+60n-o3-dinv+10n} {vdd}
+ {tb+80n-o4-dinv-25p} {vdd} {tb+80n-o4-dinv+25p} 0 {tb+80n-o4-dinv+9.95n} 0 {tb+80n-o4-dinv+10n} {vdd}
+ {tb+100n-o5-dinv-25p} {vdd} {tb+100n-o5-dinv+25p} 0 {tb+100n-o5-dinv+9.95n} 0 {tb+100n-o5-dinv+10n} {vdd}
+ {tb+120n-o6-dinv-25p} {vdd} {tb+120n-o6-dinv+25p} 0 {tb+120n-o6-dinv+9.95n} 0 {tb+120n-o6-dinv+10n} {vdd})
xrefinv ref_src ref_clk vbench 0 bench_inv
xrstinv rst_src rstpfd vbench 0 bench_inv

* FEEDBACK FROM THE DIVIDER AT 600 MHZ
* The clock comes through an inverter the size of the c2c output stage.
vclk clk_src 0 pulse(0 {vdd} 0 20p 20p {0.5 / 600e6 - 20e-12} {1 / 600e6})
xclkn ck2 clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclkp ck2 clk_src vbench vbench sg13_lv_pmos w=3u l=0.13u ng=2
xdiv ck2 p0 p1 p2 fb vddd 0 div

* DIVIDER START
* With the clock stopped, each flop of the divider holds its state on one
* floating node (yq, ym), which has no DC level at ss, -40 C, and the operating
* point failed there. These levels hold it during the operating point only:
* the first two cells with q low, the last with q high, so that fb starts low.
.ic v(xdiv.x1.yq)={vdd} v(xdiv.x2.yq)={vdd} v(xdiv.x3.yq)=0
+ v(xdiv.x1.ym)={vdd} v(xdiv.x2.ym)={vdd} v(xdiv.x3.ym)={vdd}

* PFD, PUMP AND FILTER
* ibias stands for rbias sinking the pump reference. vvc holds vctrl, so its
* current is the pump output.
xpfd ref_clk fb rstpfd up upb dn dnb vddd 0 pfd
xcp up upb dn dnb cp_en ibcp vctrl vddc 0 cp
xlf vctrl vc_preset vddc 0 lf
ibias ibcp 0 16u
vvc vctrl 0 {vcl}

* IDLE LEAF CELLS
* signoff wants every listed cell instantiated by the deck; these copies sit
* with static inputs and draw only leakage.
xidleff 0 0 vddd idleq idleqb idleqe vddd 0 tspc_dffr
xidlerst 0 0 vddd idlerst vddd 0 pfdrst
xidlediv 0 vddd 0 idlefout idlemod vddd 0 div23

* WIRE LOADS OF THE TOP LEVEL
cw_ck2 ck2 0 6f
cw_fb fb 0 15f
cw_ref ref_clk 0 15f
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_vctrl vctrl 0 20f
cw_ibcp ibcp 0 20f

.option method=trap

.control
set num_threads=1

* Every value kept across runs is made here, before the first run, because
* destroy all removes what a run's own plot holds.
let half = vsup / 2
let period = 20n
let tfb = -1
let dinv = 0
let ok = 1
let o = 0
let c = 0
let x = 0
let k = 0
let points = 0
let tstop = 0
let wstart = 0
let wend = 0
let c0 = 0
let c1 = 0
let o0 = 0
let o1 = 0
let found = 0
let crossing = 0
let sweep = vector(3)
let sweep[0] = -20p
let sweep[1] = 0
let sweep[2] = 20p
let offsets = vector(3) * 0
let charges = vector(3) * 0

* FB EDGES AND THE REFERENCE INVERTER'S DELAY
* A first run finds the divider's second and third edges, which the reference
* does not move, and the delay of the reference inverter. The first edge after
* the divider's held start lay 5 ps off the later edges' grid at ss, -40 C, so
* it sets nothing.
* Three cycles pass before the first one judged: the dump follower's starved
* half takes two to settle at the window's ends.
* The run stops 2 ns after the third edge. Its steps stay at 10 ps: with 20 ps
* the edges came 2 ps late, the sweep's middle point missed zero offset by as
* much, and interpolating across the curved charge moved the offset by 0.8 ps
* at ff.
tran 2p 65n 0 10p
let m0 = -1
let m1 = -1
let m3 = -1
meas tran m0 when v(fb)=$&half rise=2 td=5n > /dev/null
meas tran m1 when v(fb)=$&half rise=3 td=5n > /dev/null
meas tran m3 when v(ref_clk)=$&half rise=1 td=9n > /dev/null
let tfb = m0 + 2 * period
let dinv = m3 - 10n
if m0 < 0
  let ok = 0
end
if m1 < 0
  let ok = 0
end
if m3 < 0
  let ok = 0
end
if abs(m1 - m0 - period) > 1p
  let ok = 0
end
if ok = 0
  echo "pfdcp: no steady fb at 50 MHz from the divider"
end
alterparam tb = $&tfb
alterparam dinv = $&dinv

* OFFSET SWEEP AT MID-WINDOW
* Offset = fb - ref at vdd/2 on the PFD pins, one offset a reference cycle,
* measured again in each cycle. The charge is the pump current integrated
* from 10 ns before to 10 ns after the cycle's fb edge. Three points span the
* row's 10 ps either way; the window's ends and wider offsets are in
* benches/pfdcp_window.sp (make pfdcp-window).
let points = length(sweep)
let k = 0
while k < points
  let o = sweep[k]
  set point = "$&k"
  alterparam o{$point} = $&o
  let k = k + 1
end
reset
let tstop = tfb + (points - 1) * period + 10.2n
destroy all
tran 2p $&tstop 0 10p

let k = 0
while k < points
  let wstart = tfb + k * period - 10n
  let wend = wstart + period
  let tr = -1
  let tf = -1
  let q = 0
  meas tran tr when v(ref_clk)=$&half rise=1 td=$&wstart > /dev/null
  meas tran tf when v(fb)=$&half rise=1 td=$&wstart > /dev/null
  meas tran q integ i(vvc) from=$&wstart to=$&wend > /dev/null
  if tr < 0
    let ok = 0
  end
  if tf < 0
    let ok = 0
  end
  if tr > wend
    let ok = 0
  end
  if tf > wend
    let ok = 0
  end
  let offsets[k] = (tf - tr) * 1e12
  let charges[k] = q * 1e15
  let o = offsets[k]
  let c = charges[k]
  set point = "$&k"
  echo "offset_{$point}_ps = $&o"
  echo "charge_{$point}_fc = $&c"
  let k = k + 1
end

* zero crossing of the charge, from the first sign change
let k = 1
while k < points
  if found = 0
    if charges[k - 1] * charges[k] <= 0
      let c0 = charges[k - 1]
      let c1 = charges[k]
      let o0 = offsets[k - 1]
      let o1 = offsets[k]
      if c1 ne c0
        let crossing = o0 - c0 * (o1 - o0) / (c1 - c0)
        let found = 1
      end
    end
  end
  let k = k + 1
end

if ok = 1
  if found = 1
    echo "static_offset_ps = $&crossing"
  else
    echo "pfdcp: the charge does not cross zero at mid-window inside the sweep"
  end
else
  echo "pfdcp: an edge was not measured, no offset is given"
end
.endc
.end
