div: every modulus, top frequency, power and delay of the 8 to 15 divider

.csparam vsup={vdd}

* SUPPLIES AND MODULUS BITS
vdrv vdrv 0 {vdd}
vdiv vddd 0 {vdd}
vcell vcell 0 {vdd}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0

* CLOCK THROUGH A C2C-SIZED INVERTER
vclk clkin 0 pulse(0 {vdd} 0 20p 20p 694p 1428.6p)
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

* Cases: the eight moduli at 700 MHz, then N = 15 and 8 up the frequency
* list until one fails, then N = 12 at 600 MHz for power and delay. The
* cell on its own is read in the first two cases (p0 = 0, then 1).
compose cn values 8 9 10 11 12 13 14 15 15 8 15 8 15 8 12
compose cf values 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 1.3 1.3 2.0 2.0 3.0 3.0 0.6
let ncase = length(cn)
let skip = 3
let div_bad = 0
let fmax = 0
let fstop = 0
let case = 0

while case < ncase
  let n = const.cn[case]
  let fin = const.cf[case] * 1e9
  let fmhz = fin / 1e6
  let sweep = 0
  if case >= 8
    if case < ncase - 1
      let sweep = 1
    end
  end
  let run = 1
  let periods = 3
  if sweep = 1
    let periods = 2
    if fstop = 1
      let run = 0
    end
  end

  if run = 1
    let tin = 1 / fin
    let thigh = tin / 2 - 20p
    let bits = n - 8
    let b2 = floor(bits / 4)
    let b1 = floor((bits - 4 * b2) / 2)
    let b0 = bits - 4 * b2 - 2 * b1
    let vb0 = b0 * vsup
    let vb1 = b1 * vsup
    let vb2 = b2 * vsup
    let tstep = tin / 50
    let tstop = (skip + periods + 1) * n * tin
    alter @vclk[pulse] = [ 0 $&vsup 0 20p 20p $&thigh $&tin ]
    alter vp0 dc = $&vb0
    alter vp1 dc = $&vb1
    alter vp2 dc = $&vb2
    destroy all
    tran $&tstep $&tstop 0 $&tstep uic

* fb rising edges: each period after the first few must hold exactly n input periods
    let half = vsup / 2
    let vf = v(fb)
    let tv = time
    let npts = length(tv)
    let i = 1
    let edges = 0
    let tfirst = 0
    let tlast = 0
    let good = 0
    let wrong = 0
    while i < npts
      if vf[i] >= half
        if vf[i - 1] < half
          let edge = tv[i - 1] + (half - vf[i - 1]) * (tv[i] - tv[i - 1]) / (vf[i] - vf[i - 1])
          let edges = edges + 1
          if edges > skip
            let count = (edge - tlast) / tin
            if abs(count - n) < 0.25
              let good = good + 1
            else
              let wrong = wrong + 1
            end
          end
          if edges = skip
            let tfirst = edge
          end
          let tlast = edge
        end
      end
      let i = i + 1
    end

* the cell on its own: every period after the first few holds 2 + p0 input periods
    if case < 2
      let vc = v(cellout)
      let celln = 2 + b0
      let i = 1
      let cedges = 0
      let cwrong = 0
      let cfirst = 0
      let clast = 0
      while i < npts
        if vc[i] >= half
          if vc[i - 1] < half
            let edge = tv[i - 1] + (half - vc[i - 1]) * (tv[i] - tv[i - 1]) / (vc[i] - vc[i - 1])
            let cedges = cedges + 1
            if cedges > skip
              if abs((edge - clast) / tin - celln) >= 0.25
                let cwrong = cwrong + 1
              end
            end
            if cedges = skip
              let cfirst = edge
            end
            let clast = edge
          end
        end
        let i = i + 1
      end
      if cedges > skip + periods
        if cwrong = 0
          let cellratio = (clast - cfirst) / ((cedges - skip) * tin)
          echo "div23_ratio_p$&b0 = $&cellratio"
        else
          echo "div23_ratio_p$&b0 not measured: $&cwrong periods off"
        end
      else
        echo "div23_ratio_p$&b0 not measured: too few output edges"
      end
    end

    let counted = edges - skip
    let ok = 0
    if counted >= periods
      if wrong = 0
        let ok = 1
      end
    end

    if case < 8
      if counted >= periods
        let ratio = (tlast - tfirst) / (counted * tin)
        echo "ratio_$&n = $&ratio"
      else
        echo "ratio_$&n not measured: $&counted fb periods after the first $&skip"
      end
      if ok = 0
        let div_bad = 1
      end
    end

    if sweep = 1
      echo "modulus $&n at $&fmhz MHz: $&good exact periods, $&wrong wrong"
      if ok = 0
        let fstop = 1
      end
      if n = 8
        if fstop = 0
          let fmax = fmhz
        end
      end
    end

    if case = ncase - 1
      let t0 = tstop - 4 * n * tin
      meas tran iavg avg i(vdiv) from=$&t0 to=$&tstop > /dev/null
      let power = -iavg * vsup * 1e6
* delay from the input's rising edge to the last fb edge
      let vk = v(clk)
      let i = 1
      let tclock = 0
      while tv[i] < tlast
        if vk[i] >= half
          if vk[i - 1] < half
            let tclock = tv[i - 1] + (half - vk[i - 1]) * (tv[i] - tv[i - 1]) / (vk[i] - vk[i - 1])
          end
        end
        let i = i + 1
      end
      let delay = (tlast - tclock) * 1e12
      if ok = 1
        echo "div_power_uw = $&power"
        echo "div_delay_ps = $&delay"
      else
        echo "div_power_uw not measured: N = 12 at 600 MHz did not divide"
      end
    end
  end
  let case = case + 1
end

if div_bad = 0
  echo "div_ok = 1"
else
  echo "div_ok = 0"
end
if fmax > 0
  echo "div_fmax_mhz = $&fmax"
  if fstop = 0
    echo "div divided at every frequency of the list"
  end
else
  echo "div_fmax_mhz not measured: N = 8 or 15 failed at the lowest frequency of the sweep"
end
.endc
.end
