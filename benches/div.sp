div: every modulus over the loop's input range, power and delay of the 8 to 15 divider

.csparam vsup={vdd}

* SUPPLIES
vdrv vdrv 0 {vdd}
vdiv vddd 0 {vdd}
vcell vcell 0 {vdd}

* MODULUS BITS, STEPPED FROM 8 TO 15 IN EVERY RUN
* Modulus n starts at s(n) input periods: a 24-period lead-in at 8, then 2n + 1
* periods each, room for the period in progress and one judged period.
* s(n) = 24 41 60 81 104 129 156 185 for n = 8 to 15; the run ends at 216.
.param tin=1.6667n
vp0 p0 0 pwl(0 0 {41*tin} 0 {41*tin+20p} {vdd} {60*tin} {vdd} {60*tin+20p} 0
+ {81*tin} 0 {81*tin+20p} {vdd} {104*tin} {vdd} {104*tin+20p} 0
+ {129*tin} 0 {129*tin+20p} {vdd} {156*tin} {vdd} {156*tin+20p} 0
+ {185*tin} 0 {185*tin+20p} {vdd})
vp1 p1 0 pwl(0 0 {60*tin} 0 {60*tin+20p} {vdd} {104*tin} {vdd} {104*tin+20p} 0
+ {156*tin} 0 {156*tin+20p} {vdd})
vp2 p2 0 pwl(0 0 {104*tin} 0 {104*tin+20p} {vdd})

* CLOCK THROUGH A C2C-SIZED INVERTER
vclk clkin 0 pulse(0 {vdd} 0 20p 20p {tin/2-20p} {tin})
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1

* DIVIDER INTO THE PFD'S FB INPUT
xdut clk p0 p1 p2 fb vddd 0 div
cfb fb 0 5f

* ONE 2/3 CELL ON ITS OWN, AS THE LAST CELL OF A CHAIN, WITH P = P0
xcelln clkcell clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xcellp clkcell clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
xcell clkcell vcell p0 cellout cellmod vcell 0 div23
ccell cellout 0 5f

.option method=trap

.control
set num_threads=1

* The loop locks from 500 to 600 MHz in a band whose window reaches 690.5 MHz
* at most (band 8 at ff in the ring curves of tt, ss and ff under tests/cases),
* so the runs span 450 MHz to 1.2 times that. Power and delay are read at
* N = 12 in the second run, at 600 MHz. The three runs take 217 to 229 CPU
* seconds at tt, ss, ff and ff_hot_low.
compose freqs values 450e6 600e6 830e6
compose starts values 24 41 60 81 104 129 156 185 216
let half = vsup / 2
let div_bad = 0
let run = 0
let k = 0
let n = 0
let ts = 0
let te = 0
let e1 = 0
let e2 = 0
let p1 = 0
let ratio = 0
let fmhz = 0
let tin = 0
let tstep = 0
let tstop = 0
let power = 0
let delay = 0
let tclock = 0
let tfrom = 0
let c1 = 0
let c2 = 0
let c3 = 0
let cell = 0

while run < length(freqs)
  let tin = 1 / freqs[run]
  let fmhz = freqs[run] / 1e6
  let tstep = tin / 50
  let tstop = starts[8] * tin
  alterparam tin = $&tin
  reset
  destroy all
  tran $&tstep $&tstop 0 $&tstep uic

* two fb rising edges after each modulus starts: the period in progress
* ends at the first, and the next must hold exactly n input periods
  let wrong = 0
  let k = 0
  while k < 8
    let n = k + 8
    let ts = starts[k] * tin
    let te = starts[k + 1] * tin
    let e1 = -1
    let e2 = -1
    meas tran e1 when v(fb)=$&half rise=1 td=$&ts > /dev/null
    meas tran e2 when v(fb)=$&half rise=2 td=$&ts > /dev/null
    let p1 = (e2 - e1) / tin
    let exact = 1
    if e1 < 0
      let exact = 0
    end
    if e2 < 0
      let exact = 0
    end
    if e2 > te
      let exact = 0
    end
    if abs(p1 - n) >= 0.25
      let exact = 0
    end
    if exact = 0
      let wrong = wrong + 1
      echo "modulus $&n at $&fmhz MHz: $&p1 input periods, edges at $&e1 and $&e2 s"
    end

* power and delay at N = 12 and 600 MHz over the judged period
    if run = 1
      if n = 12
        if exact = 1
          meas tran iavg avg i(vdiv) from=$&e1 to=$&e2 > /dev/null
          let power = -iavg * vsup * 1e6
          let tclock = -1
          let tfrom = e2 - tin
          meas tran tclock when v(clk)=$&half rise=1 td=$&tfrom > /dev/null
          let delay = (e2 - tclock) * 1e12
          echo "div_power_uw = $&power"
          if tclock > 0
            echo "div_delay_ps = $&delay"
          else
            echo "div_delay_ps not measured: no clock edge before fb"
          end
        else
          echo "div_power_uw not measured: N = 12 at 600 MHz did not divide"
        end
      end
    end

* the lone cell at 600 MHz: two periods of 2 + p0 in the segments of 8 and 9
    if run = 1
      if n < 10
        let cell = 2 + k
        let c1 = -1
        let c2 = -1
        let c3 = -1
        meas tran c1 when v(cellout)=$&half rise=2 td=$&ts > /dev/null
        meas tran c2 when v(cellout)=$&half rise=3 td=$&ts > /dev/null
        meas tran c3 when v(cellout)=$&half rise=4 td=$&ts > /dev/null
        let p1 = (c2 - c1) / tin
        let p2 = (c3 - c2) / tin
        if c1 > 0
          if c3 < te
            if abs(p1 - cell) < 0.25
              if abs(p2 - cell) < 0.25
                let ratio = (c3 - c1) / (2 * tin)
                echo "div23_ratio_p$&k = $&ratio"
              end
            end
          end
        end
      end
    end
    let k = k + 1
  end

  if wrong = 0
    echo "moduli 8 to 15 exact at $&fmhz MHz"
  else
    let div_bad = 1
  end
  let run = run + 1
end

if div_bad = 0
  echo "div_ok = 1"
else
  echo "div_ok = 0"
end
.endc
.end
