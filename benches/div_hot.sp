div_hot: every modulus at 450 MHz, hot and at the low supply

.csparam vsup={vdd}

* SUPPLIES
vdrv vdrv 0 {vdd}
vdiv vddd 0 {vdd}

* MODULUS BITS, STEPPED FROM 8 TO 15
* Modulus n starts at s(n) input periods: a 24-period lead-in at 8, then 3n + 1
* periods each, room for the period in progress and two judged ones.
* s(n) = 24 49 77 108 142 179 219 262 for n = 8 to 15; the run ends at 308.
.param tin={1/450e6}
vp0 p0 0 pwl(0 0 {49*tin} 0 {49*tin+20p} {vdd} {77*tin} {vdd} {77*tin+20p} 0
+ {108*tin} 0 {108*tin+20p} {vdd} {142*tin} {vdd} {142*tin+20p} 0
+ {179*tin} 0 {179*tin+20p} {vdd} {219*tin} {vdd} {219*tin+20p} 0
+ {262*tin} 0 {262*tin+20p} {vdd})
vp1 p1 0 pwl(0 0 {77*tin} 0 {77*tin+20p} {vdd} {142*tin} {vdd} {142*tin+20p} 0
+ {219*tin} 0 {219*tin+20p} {vdd})
vp2 p2 0 pwl(0 0 {142*tin} 0 {142*tin+20p} {vdd})

* CLOCK THROUGH A C2C-SIZED INVERTER
vclk clkin 0 pulse(0 {vdd} 0 20p 20p {tin/2-20p} {tin})
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1

* DIVIDER INTO THE PFD'S FB INPUT
xdut clk p0 p1 p2 fb vddd 0 div
cfb fb 0 5f

.option method=trap

.control
set num_threads=1

* 450 MHz is below the loop's lowest lock frequency and gives the longest
* phases, over which leakage acts on the dynamic nodes. The run takes 75 to 80
* CPU seconds at tt, ss and ff.
compose starts values 24 49 77 108 142 179 219 262 308
let tin = 1 / 450e6
let half = vsup / 2
let tstep = tin / 50
let tstop = starts[8] * tin
tran $&tstep $&tstop 0 $&tstep uic

* three fb rising edges after each modulus starts: the period in progress
* ends at the first, and the two after it must hold exactly n input periods
let wrong = 0
let k = 0
while k < 8
  let n = k + 8
  let ts = starts[k] * tin
  let te = starts[k + 1] * tin
  let e1 = -1
  let e2 = -1
  let e3 = -1
  meas tran e1 when v(fb)=$&half rise=1 td=$&ts > /dev/null
  meas tran e2 when v(fb)=$&half rise=2 td=$&ts > /dev/null
  meas tran e3 when v(fb)=$&half rise=3 td=$&ts > /dev/null
  let p1 = (e2 - e1) / tin
  let p2 = (e3 - e2) / tin
  let exact = 1
  if e1 < 0
    let exact = 0
  end
  if e2 < 0
    let exact = 0
  end
  if e3 < 0
    let exact = 0
  end
  if e3 > te
    let exact = 0
  end
  if abs(p1 - n) >= 0.25
    let exact = 0
  end
  if abs(p2 - n) >= 0.25
    let exact = 0
  end
  if exact = 1
    echo "modulus $&n: periods $&p1 and $&p2"
  else
    let wrong = wrong + 1
    echo "modulus $&n wrong: periods $&p1 and $&p2, edges at $&e1 $&e2 $&e3 s"
  end
  let k = k + 1
end

if wrong = 0
  echo "div_hot_ok = 1"
else
  echo "div_hot_ok = 0"
end
.endc
.end
