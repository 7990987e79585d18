cgate: runt pulses, stop and restart, and power of the output clock gate

.param period=1.66667n
.csparam vsup={vdd}
.csparam period={period}

* SUPPLIES
* The gate has its own supply so that its power is read alone.
vsupply vddd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
* A c2c-sized inverter gives clk real edges.
vclock clksrc 0 pulse(0 {vdd} 0 80p 80p {period/2-80p} {period})
xclkn clk clksrc 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xclkp clk clksrc vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1

* ENABLE
* en arrives from the logic through an inverter; the control section moves
* its edges so that they land at chosen points of the clock at the pin.
venable ensrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2.5n 0 2.55n {vdd})
xenn en ensrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xenp en ensrc vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1

* GATE AND ITS LOAD
xdut clk en out vddd 0 cgate
cload out 0 50f

.control
set num_threads=1
option method=trap
let vhalf = vsup / 2
let tstep = period / 200
let bad = 0

* ENABLE EDGES
* Each edge: clock cycle, clock edge (0 rising, 1 falling), offset in
* picoseconds and in periods, and direction (1 for en rising). They come
* just before, at and just after both clock edges, mid-phase, and as an
* en pulse and an en dropout shorter than half a period. Negative values
* are bracketed, because compose reads "0 -2" as one difference.
compose cycle values 4 10 16 22 28 34 40 46 52 58 64 64 70 76 76 82
compose edge values 0 1 1 0 1 1 0 0 1 1 1 1 0 1 1 0
compose offset_ps values (-2) 1 (-1) 2 0 (-2) 1 0 0 3 0 0 (-5) 0 0 0
compose offset_periods values 0 0 0 0 0 0 0 0.25 0.25 0 (-0.2) 0.2 0 (-0.1) 0.1 0
compose rising values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let events = length(cycle)
if length(edge) ne events or length(offset_ps) ne events or length(offset_periods) ne events or length(rising) ne events
  echo "Error: enable edge table is ragged"
  let bad = 1
end

* CALIBRATION
* Clock phase and enable delay at the pins, from a short run. Results are
* carried as variables, because each run opens a plot of its own.
let tcalibrate = 3 * period + 3n
tran $&tstep $&tcalibrate 0 $&tstep
let trise0 = -1
let tfall0 = -1
let enrise = -1
let enfall = -1
meas tran trise0 when v(clk)=$&vhalf rise=1 td=$&period > /dev/null
meas tran tfall0 when v(clk)=$&vhalf fall=1 td=$&trise0 > /dev/null
meas tran enrise when v(en)=$&vhalf rise=1 > /dev/null
meas tran enfall when v(en)=$&vhalf fall=1 > /dev/null
set clock_rise = $&trise0
set clock_fall = $&tfall0
set en_rise = $&enrise
set en_fall = $&enfall
setplot const
let trise0 = $clock_rise
let clock_half = $clock_fall - trise0
let delay_rise = $en_rise - 1.025n
let delay_fall = $en_fall - 2.525n
if trise0 lt 0 or clock_half lt 0.4 * period or clock_half gt 0.6 * period or delay_rise lt 0 or delay_fall lt 0
  echo "Error: cgate calibration failed"
  let bad = 1
end
let target = trise0 + cycle * period + edge * clock_half + offset_ps * 1e-12 + offset_periods * period
let source = target - rising * delay_rise - (1 - rising) * delay_fall - 25p
let low = 0
let high = vsup
set steps = ( 0 $&high )
let i = 0
repeat $&events
  let t0 = source[i]
  let t1 = source[i] + 50p
  if rising[i] = 1
    set steps = ( $steps $&t0 $&high $&t1 $&low )
  else
    set steps = ( $steps $&t0 $&low $&t1 $&high )
  end
  let i = i + 1
end
let tstop = trise0 + 88 * period

* MAIN RUN
alter @venable[pwl] = [ $steps ]
tran $&tstep $&tstop 0 $&tstep

* EDGE PLACEMENT
let i = 0
repeat $&events
  let t0 = target[i] - 100p
  let got = -1
  if rising[i] = 1
    meas tran got when v(en)=$&vhalf rise=1 td=$&t0 > /dev/null
  else
    meas tran got when v(en)=$&vhalf fall=1 td=$&t0 > /dev/null
  end
  let miss = abs(got - target[i])
  if miss gt 2p
    echo "Error: en edge $&i missed its place by more than 2 ps"
    let bad = 1
  end
  let i = i + 1
end

* CROSSINGS OF OUT
let above = v(out) gt vhalf
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let from = trise0 + 2 * period
let inside = (later gt from)
let crossings = mean(change * inside) * length(change)
if crossings lt 40
  echo "Error: out gave too few edges"
  let bad = 1
  let crossings = 3
end
let times = vector(crossings)
let k = 1
repeat $&crossings
  let tc = -1
  meas tran tc when v(out)=$&vhalf cross=$&k td=$&from > /dev/null
  let times[k-1] = tc
  let k = k + 1
end
let pulses = times[1,crossings-1] - times[0,crossings-2]
let narrowest = vecmin(pulses)
if vecmin(times) lt from or narrowest le 0
  echo "Error: out crossings not measured"
  let bad = 1
end
let min_pulse = 100 * narrowest / period

* CLOCK PULSES FOR REFERENCE
let tc = -1
let tc2 = -1
let tc3 = -1
let t0 = from + period / 4
meas tran tc when v(clk)=$&vhalf rise=1 td=$&t0 > /dev/null
meas tran tc2 when v(clk)=$&vhalf fall=1 td=$&tc > /dev/null
meas tran tc3 when v(clk)=$&vhalf rise=1 td=$&tc2 > /dev/null
let clock_high = 100 * (tc2 - tc) / period
let clock_low = 100 * (tc3 - tc2) / period
if tc lt t0 or tc2 le tc or tc3 le tc2
  echo "Error: clk pulses not measured"
  let bad = 1
end

* STOPS
* out must be low and still from 3 cycles after each fall of en until en
* rises again, or the run ends. en is low from the start, which counts as
* a fall at time zero.
let stops = 1
let peak = 2 * vsup
let wa = 3 * period
let wb = target[0]
meas tran peak max v(out) from=$&wa to=$&wb > /dev/null
if peak gt 0.05 * vsup
  let stops = 0
end
let i = 0
repeat $&events
  if rising[i] = 0
    let wa = target[i] + 3 * period
    if i lt events - 1
      let wb = target[i + 1]
    else
      let wb = tstop
    end
    if wb gt wa
      let peak = 2 * vsup
      meas tran peak max v(out) from=$&wa to=$&wb > /dev/null
      if peak gt 0.05 * vsup
        let stops = 0
      end
    end
  end
  let i = i + 1
end

* STARTS
* From 3 cycles after each rise of en until it falls, out gives exactly one
* rising edge for every rising edge of clk. Windows open and close in the
* low phase of clk, where neither has an edge.
let clock_above = v(clk) gt vhalf
let clock_rises = (clock_above[1,points-1] - clock_above[0,points-2]) gt 0.5
let out_rises = (above[1,points-1] - above[0,points-2]) gt 0.5
let starts = 1
let windows = 0
let i = 0
repeat $&events
  if rising[i] = 1 and i lt events - 1
    let wa = trise0 + (cycle[i] + 3) * period + clock_half + period / 4
    let wb = trise0 + (cycle[i + 1] - 1) * period + clock_half + period / 4
    if wb gt wa + period
      let span = (later gt wa) * (later lt wb)
      let clock_count = mean(clock_rises * span) * length(span)
      let out_count = mean(out_rises * span) * length(span)
      if out_count ne clock_count or clock_count lt 1
        let starts = 0
      end
      let windows = windows + 1
    end
  end
  let i = i + 1
end
if windows lt 6
  echo "Error: too few enabled windows"
  let bad = 1
end

* POWER
* Running: three periods with en high; stopped: two periods with en low.
let wa = trise0 + 42 * period + clock_half + period / 4
let wb = wa + 3 * period
let irun = 1
meas tran irun avg i(vsupply) from=$&wa to=$&wb > /dev/null
let wa = trise0 + 49 * period + clock_half + period / 4
let wb = wa + 2 * period
let istop = 1
meas tran istop avg i(vsupply) from=$&wa to=$&wb > /dev/null
if irun ge 0 or istop gt 0
  echo "Error: cgate power not measured"
  let bad = 1
end
let power = -1e6 * irun * vsup
let power_stopped = -1e6 * istop * vsup

if bad = 0
  echo "min_pulse_pct = $&min_pulse"
  echo "stops = $&stops"
  echo "starts = $&starts"
  echo "cgate_power_uw = $&power"
  echo "cgate_stopped_power_uw = $&power_stopped"
  echo "clk_high_pct = $&clock_high"
  echo "clk_low_pct = $&clock_low"
end
.endc

.end
