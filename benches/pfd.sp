pfd: reset width, gain near zero phase, reset hold and power of the TSPC PFD

.csparam vsup={vdd}

* SUPPLIES
vdrv vdrv 0 {vdd}
vpfd vddd 0 {vdd}
vcell vcell 0 {vdd}

* REF, FB AND RSTPFD THROUGH INVERTERS
* Sources are the complements. Ref rises every 20 ns from 5 ns. Fb lags ref
* by 0, 0, 100 ps, 10 ps, -100 ps, 1 ns, 1 ns, 0, 0, 0 in cycles 0 to 9, and
* rstpfd is high over cycles 5 and 6.
vref refin 0 pulse({vdd} 0 5n 30p 30p 10n 20n)
vfb fbin 0 pwl(0 {vdd}
+ 5n {vdd} 5.03n 0 9n 0 9.03n {vdd}
+ 25n {vdd} 25.03n 0 29n 0 29.03n {vdd}
+ 45.1n {vdd} 45.13n 0 49.1n 0 49.13n {vdd}
+ 65.01n {vdd} 65.04n 0 69.01n 0 69.04n {vdd}
+ 84.9n {vdd} 84.93n 0 88.9n 0 88.93n {vdd}
+ 106n {vdd} 106.03n 0 110n 0 110.03n {vdd}
+ 126n {vdd} 126.03n 0 130n 0 130.03n {vdd}
+ 145n {vdd} 145.03n 0 149n 0 149.03n {vdd}
+ 165n {vdd} 165.03n 0 169n 0 169.03n {vdd}
+ 185n {vdd} 185.03n 0 189n 0 189.03n {vdd})
vrst rstin 0 pwl(0 {vdd} 95n {vdd} 95.1n 0 138n 0 138.1n {vdd})
xrefn ref refin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefp ref refin vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
xfbn fb fbin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xfbp fb fbin vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
xrstn rstpfd rstin 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xrstp rstpfd rstin vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=1

* PFD INTO THE PUMP'S SWITCH GATES
xdut ref fb rstpfd up upb dn dnb vddd 0 pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

* FLIP-FLOP AND RESET GATE ON THEIR OWN
* The flip-flop is clocked by a copy of ref with D = 1 1 0 1 0 1 1 1 1 0 at
* its ten edges, and reset at 131 ns (clock high) and 157 ns (clock low).
* The reset gate sees the same clock copy and qdn tied high.
vd dffdin 0 pwl(0 0 35n 0 35.03n {vdd} 55n {vdd} 55.03n 0 75n 0 75.03n {vdd}
+ 95n {vdd} 95.03n 0 175n 0 175.03n {vdd})
vdrst dffrstin 0 pwl(0 {vdd} 131n {vdd} 131.03n 0 133n 0 133.03n {vdd}
+ 157n {vdd} 157.03n 0 159n 0 159.03n {vdd})
xclkn clkcopy refin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xclkp clkcopy refin vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
xdn dffd dffdin 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xdp dffd dffdin vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=1
xdrn dffrst dffrstin 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrp dffrst dffrstin vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=1
xdff dffd clkcopy dffrst dffq dffqb dffqe vcell 0 tspc_dffr
cdffq dffq 0 10f
cdffqb dffqb 0 10f
cdffqe dffqe 0 2f
xgate clkcopy vcell rstpfd gaterst vcell 0 pfdrst
cgaterst gaterst 0 4f

.option method=trap

.control
set num_threads=1
tran 2p 205n 0 10p
let half = vsup / 2
let bad = 0

* pulse widths in each cycle, from the edge after the cycle's start
let starts = vector(5) * 20n + 4n
let k = 1
while k < 5
  let td = starts[k]
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=$&half rise=1 td=$&td targ v(up) val=$&half fall=1 td=$&td > /dev/null
  meas tran wdn trig v(dn) val=$&half rise=1 td=$&td targ v(dn) val=$&half fall=1 td=$&td > /dev/null
  if wup < 0
    let bad = 1
  end
  if wdn < 0
    let bad = 1
  end
  if wup > 5n
    let bad = 1
  end
  if wdn > 5n
    let bad = 1
  end
  if k = 1
    let rup = wup * 1e12
    let rdn = wdn * 1e12
  end
  if k = 2
    let up100 = wup * 1e12
    let dn100 = wdn * 1e12
  end
  if k = 3
    let up10 = wup * 1e12
    let dn10 = wdn * 1e12
  end
  if k = 4
    let uplag = wup * 1e12
    let dnlag = wdn * 1e12
  end
  let k = k + 1
end

* up against upb and dn against dnb where they cross, ref leading by 100 ps
let tcr = -1
let tcf = -1
let tdr = -1
let tdf = -1
meas tran tcr when v(up)=v(upb) rise=1 td=44n > /dev/null
meas tran tcf when v(up)=v(upb) fall=1 td=44n > /dev/null
meas tran tdr when v(dn)=v(dnb) rise=1 td=44n > /dev/null
meas tran tdf when v(dn)=v(dnb) fall=1 td=44n > /dev/null
let times = vector(4)
let times[0] = tcr
let times[1] = tcf
let times[2] = tdr
let times[3] = tdf
if vecmin(times) < 44n
  let bad = 1
end
if vecmax(times) > 47n
  let bad = 1
end
let crossings = vector(4)
if bad = 0
  meas tran cr find v(up) at=tcr > /dev/null
  meas tran cf find v(up) at=tcf > /dev/null
  meas tran dr find v(dn) at=tdr > /dev/null
  meas tran df find v(dn) at=tdf > /dev/null
  let crossings[0] = cr
  let crossings[1] = cf
  let crossings[2] = dr
  let crossings[3] = df
end

* rstpfd holds both outputs low over two ref edges
meas tran upmax max v(up) from=100n to=138n > /dev/null
meas tran dnmax max v(dn) from=100n to=138n > /dev/null
let holds = 0
if upmax < 0.1 * vsup
  if dnmax < 0.1 * vsup
    let holds = 1
  end
end

* supply over two aligned cycles
meas tran iavg avg i(vpfd) from=165n to=205n > /dev/null
let power = -iavg * vsup * 1e6

* the flip-flop on its own against its expected q
compose tq values 8n 28n 48n 68n 88n 108n 128n 134n 140n 148n 156n 160n 164n 168n 188n
compose eq values 1 1 0 1 0 1 1 0 0 1 1 0 0 1 0
let dffbad = 0
let k = 0
while k < length(tq)
  let at = tq[k]
  meas tran qat find v(dffq) at=$&at > /dev/null
  meas tran qbat find v(dffqb) at=$&at > /dev/null
  if eq[k] = 1
    if qat < 0.9 * vsup
      let dffbad = 1
    end
    if qbat > 0.1 * vsup
      let dffbad = 1
    end
  else
    if qat > 0.1 * vsup
      let dffbad = 1
    end
    if qbat < 0.9 * vsup
      let dffbad = 1
    end
  end
  let k = k + 1
end

* the reset gate on its own, from the clock copy to rst
let grise = -1
let gfall = -1
meas tran grise trig v(clkcopy) val=$&half rise=1 td=24n targ v(gaterst) val=$&half rise=1 td=24n > /dev/null
meas tran gfall trig v(clkcopy) val=$&half fall=1 td=24n targ v(gaterst) val=$&half fall=1 td=24n > /dev/null
meas tran gmin min v(gaterst) from=100n to=138n > /dev/null

if bad = 0
  let reset = rup
  if rdn < rup
    let reset = rdn
  end
  let cross_min = vecmin(crossings)
  let cross_max = vecmax(crossings)
  echo "reset_ps = $&reset"
  echo "reset_up_ps = $&rup"
  echo "reset_dn_ps = $&rdn"
  echo "up_ps = $&up100"
  echo "dn_ps = $&dn100"
  echo "up_10_ps = $&up10"
  echo "dn_10_ps = $&dn10"
  echo "up_lag_ps = $&uplag"
  echo "dn_lag_ps = $&dnlag"
  echo "cross_min_v = $&cross_min"
  echo "cross_max_v = $&cross_max"
else
  echo "pfd pulse widths not measured: an output pulse is missing, stuck or misplaced"
end
echo "rst_holds = $&holds"
echo "pfd_power_uw = $&power"
if dffbad = 0
  echo "dff_ok = 1"
else
  echo "dff_ok = 0"
end
if grise > 0
  if gfall > 0
    let pfdrst_rise_ps = grise * 1e12
    let pfdrst_fall_ps = gfall * 1e12
    echo "pfdrst_rise_ps = $&pfdrst_rise_ps"
    echo "pfdrst_fall_ps = $&pfdrst_fall_ps"
  end
end
if gmin > 0.9 * vsup
  echo "pfdrst_holds = 1"
else
  echo "pfdrst_holds = 0"
end
.endc
.end
