c2c: duty, delay, power and input capacitance of the CML-to-CMOS buffer

.csparam vsup={vdd}

* SUPPLY
vsupply vddd 0 {vdd}

* RING STAGE
* Each side is a sine of 0.2 V amplitude about vdd - 0.2 V, behind the ring's
* load resistance and the ring node's own capacitance.
vcm cm 0 {vdd-0.2}
vp srcp cm dc 0 sin(0 0.2 600e6 0 0 0) ac 1
vn srcn cm dc 0 sin(0 0.2 600e6 0 0 180) ac -1
rp srcp ringp 600
rn srcn ringn 600
cp ringp 0 30f
cn ringn 0 30f
vsensep ringp inp 0
vsensen ringn inn 0

* BUFFER AND ITS LOAD
* A cgate clock pin is about 12 fF, and its wire about 4 fF.
xdut inp inn out vddd 0 c2c
cload out 0 15f

.control
set num_threads=1
option method=trap
let vhalf = vsup / 2

* INPUT CAPACITANCE
* Differential drive at the crossing point, where the pair is balanced.
ac lin 1 600e6 600e6
let cin_ff = real(imag(i(vsensep) / v(inp)) / (2 * pi * 600e6)) * 1e15
if cin_ff gt 0
  echo "c2c_cin_ff = $&cin_ff"
else
  echo "Error: c2c input capacitance not measured"
end

* DUTY AT EACH FREQUENCY
foreach freq 600e6 325e6 1100e6
  alter @vp[sin] = [ 0 0.2 $freq 0 0 0 ]
  alter @vn[sin] = [ 0 0.2 $freq 0 0 180 ]
  setplot const
  let period = 1 / $freq
  let tstop = 12 * period
  let tstep = period / 400
  let tstart = 6 * period
  tran $&tstep $&tstop 0 $&tstep
  let ok = 1
  let vdiff = v(inp) - v(inn)

  * three whole periods from the sixth
  let rise = vector(4) * 0 - 1
  let fall = vector(3) * 0 - 1
  let t0 = tstart
  let n = 0
  let edge = 0
  repeat 4
    meas tran edge when v(out)=$&vhalf rise=1 td=$&t0 > /dev/null
    if edge gt t0
      let rise[n] = edge
      let t0 = edge
    end
    if n lt 3
      meas tran edge when v(out)=$&vhalf fall=1 td=$&t0 > /dev/null
      if edge gt t0
        let fall[n] = edge
        let t0 = edge
      end
    end
    let n = n + 1
  end
  if vecmin(rise) gt 0 and vecmin(fall) gt 0
    let high = fall[0] - rise[0] + fall[1] - rise[1] + fall[2] - rise[2]
    let duty = 100 * high / (rise[3] - rise[0])
    let fperiod = (rise[3] - rise[0]) / 3
    let ferror = abs(fperiod * $freq - 1)
    if ferror gt 0.01
      echo "Error: c2c output period does not follow the input at $freq Hz"
      let ok = 0
    end
  else
    echo "Error: c2c output edges missing at $freq Hz"
    let ok = 0
    let duty = 0
  end

  if $freq = 600e6
    if ok = 1
      echo "duty_pct = $&duty"
    end

    * delay from the input crossing to the output, both edges
    let tin = -1
    let tout = -1
    meas tran tin when vdiff=0 rise=1 td=$&tstart > /dev/null
    meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null
    let drise = tout - tin
    let tin2 = -1
    let tout2 = -1
    meas tran tin2 when vdiff=0 fall=1 td=$&tstart > /dev/null
    meas tran tout2 when v(out)=$&vhalf fall=1 td=$&tin2 > /dev/null
    let dfall = tout2 - tin2
    if tin gt 0 and tin2 gt 0 and drise gt 0 and dfall gt 0 and drise lt period and dfall lt period
      let delay = 0.5e12 * (drise + dfall)
      let delay_rise = drise * 1e12
      let delay_fall = dfall * 1e12
      echo "c2c_delay_ps = $&delay"
      echo "c2c_delay_rise_ps = $&delay_rise"
      echo "c2c_delay_fall_ps = $&delay_fall"
    else
      echo "Error: c2c delay not measured"
      let ok = 0
    end

    * supply power over the same three periods
    let iavg = 0
    let from = rise[0]
    let to = rise[3]
    meas tran iavg avg i(vsupply) from=$&from to=$&to > /dev/null
    if iavg lt 0
      let power = -1e6 * iavg * vsup
      echo "c2c_power_uw = $&power"
    else
      echo "Error: c2c power not measured"
      let ok = 0
    end
  end
  if $freq = 325e6
    if ok = 1
      echo "duty_325_pct = $&duty"
    end
  end
  if $freq = 1100e6
    if ok = 1
      echo "duty_1100_pct = $&duty"
    end
  end
end
.endc

.end
