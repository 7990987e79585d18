div4: ratio, top frequency and power of the divide-by-4

.csparam vsup={vdd}

* SUPPLIES
vdrv vdrv 0 {vdd}
vdiv vddd 0 {vdd}

* CLOCK THROUGH A C2C-SIZED INVERTER
vclk clkin 0 pulse(0 {vdd} 0 20p 20p 813p 1666.7p)
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1

* DIVIDER INTO THE LOGIC'S CLOCK
xdut clk clk_r4 vddd 0 div4
cload clk_r4 0 10f

.option method=trap

.control
set num_threads=1

* 600 MHz first, for ratio and power, then up the list until a run fails
compose cf values 0.6 1.0 1.5 2.0 2.5 3.0 4.0
let ncase = length(cf)
let skip = 3
let periods = 4
let fmax = 0
let fstop = 0
let case = 0

while case < ncase
  if fstop = 0
    let fin = const.cf[case] * 1e9
    let fmhz = fin / 1e6
    let tin = 1 / fin
    let thigh = tin / 2 - 20p
    let tstep = tin / 50
    let tstop = (skip + periods + 1) * 4 * tin
    alter @vclk[pulse] = [ 0 $&vsup 0 20p 20p $&thigh $&tin ]
    destroy all
    tran $&tstep $&tstop 0 $&tstep uic

* clk_r4 rising edges: each period after the first few must hold exactly four input periods
    let half = vsup / 2
    let vf = v(clk_r4)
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
            if abs(count - 4) < 0.25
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
    let counted = edges - skip
    let ok = 0
    if counted >= periods
      if wrong = 0
        let ok = 1
      end
    end
    echo "div4 at $&fmhz MHz: $&good exact periods, $&wrong wrong"
    if ok = 0
      let fstop = 1
    else
      let fmax = fmhz
    end

    if case = 0
      if counted >= periods
        let ratio = (tlast - tfirst) / (counted * tin)
        echo "div4_ratio = $&ratio"
      else
        echo "div4_ratio not measured: $&counted periods after the first $&skip"
      end
      let t0 = tstop - 4 * 4 * tin
      meas tran iavg avg i(vdiv) from=$&t0 to=$&tstop > /dev/null
      let power = -iavg * vsup * 1e6
      if ok = 1
        echo "div4_power_uw = $&power"
      else
        echo "div4_power_uw not measured: 600 MHz did not divide by four"
      end
    end
  end
  let case = case + 1
end

if fmax > 0
  echo "div4_fmax_mhz = $&fmax"
  if fstop = 0
    echo "div4 divided at every frequency of the list"
  end
else
  echo "div4_fmax_mhz not measured: 600 MHz failed"
end
.endc
.end
