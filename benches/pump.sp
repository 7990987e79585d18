pump: current, leakage, mismatch charge, power and noise of the steering pump

* SUPPLIES AND REFERENCE
vsup vddc 0 {vdd}
vdrv vddd 0 {vdd}
ibias ibcp 0 dc 16u ac 1

* CONTROL VOLTAGE
* vvc holds vctrl, so its current is the pump output.
vvc vctrl 0 {vdd/2}
hsense nsense 0 vvc 1

* DRIVERS
* Each pump input comes from its own inverter, so up and upb switch together.
.subckt drv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

vua ua 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
vub ub 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
vda da 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
vdb db 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
ven en 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
xua ua up vddd 0 drv
xub ub upb vddd 0 drv
xda da dn vddd 0 drv
xdb db dnb vddd 0 drv
xen en cp_en vddd 0 drv

xdut up upb dn dnb cp_en ibcp vctrl vddc 0 cp

.option method=trap

.control
set num_threads=1
op
let vsupply = v(vddc)
let vstep = (vsupply - 0.7) / 4
let vstop = vsupply - 0.35 + vstep / 100
let vmid = vsupply / 2
set vdd_v = "$&vsupply"
set vstep_v = "$&vstep"
set vstop_v = "$&vstop"
set vmid_v = "$&vmid"

* CURRENT OVER THE WINDOW
* Five points from 0.35 V to vdd - 0.35 V. The drivers invert, so a low
* driver input gives a high pump input.
alter vua dc = 0
alter vub dc = $vdd_v
alter vda dc = $vdd_v
alter vdb dc = 0
alter ven dc = 0
dc vvc 0.35 $vstop_v $vstep_v
let iup = i(vvc) * 1e6
let devup = vecmax(abs(iup - 16))
set devup_v = "$&devup"
if length(iup) = 5
  let x = iup[0]
  echo iup_1_ua = $&x
  let x = iup[1]
  echo iup_2_ua = $&x
  let x = iup[2]
  echo iup_3_ua = $&x
  let x = iup[3]
  echo iup_4_ua = $&x
  let x = iup[4]
  echo iup_5_ua = $&x
else
  echo pump: up sweep has the wrong number of points
end

alter vua dc = $vdd_v
alter vub dc = 0
alter vda dc = 0
alter vdb dc = $vdd_v
dc vvc 0.35 $vstop_v $vstep_v
let idn = -i(vvc) * 1e6
let devdn = vecmax(abs(idn - 16))
if length(idn) = 5
  let x = idn[0]
  echo idn_1_ua = $&x
  let x = idn[1]
  echo idn_2_ua = $&x
  let x = idn[2]
  echo idn_3_ua = $&x
  let x = idn[3]
  echo idn_4_ua = $&x
  let x = idn[4]
  echo idn_5_ua = $&x
  if devdn > $devup_v
    let spread = 100 * devdn / 16
  else
    let spread = 100 * $devup_v / 16
  end
  echo icp_spread_pct = $&spread
else
  echo pump: down sweep has the wrong number of points
end

* LEAKAGE
* Worst point of the window, with its sign.
alter vda dc = $vdd_v
alter vdb dc = 0
dc vvc 0.35 $vstop_v $vstep_v
let ileak = i(vvc) * 1e9
let worst = 0
let k = 0
while k < length(ileak)
  if abs(ileak[k]) > abs(worst)
    let worst = ileak[k]
  end
  let k = k + 1
end
echo ileak_na = $&worst

alter vua dc = 0
alter vub dc = $vdd_v
alter vda dc = 0
alter vdb dc = $vdd_v
alter ven dc = $vdd_v
dc vvc 0.35 $vstop_v $vstep_v
let idump = i(vvc) * 1e9
let worst = 0
let k = 0
while k < length(idump)
  if abs(idump[k]) > abs(worst)
    let worst = idump[k]
  end
  let k = k + 1
end
echo idump_na = $&worst

* RESET PULSES AT ZERO PHASE ERROR
* Up and down are on together for 150 ps every 20 ns, as in the locked
* PFD. The average current over five whole periods, from the pulse at
* 25 ns to the end at 125 ns, is the mismatch charge per cycle. The
* averages are integrals over the masked time, because meas would print
* its own name = value lines.
alter vvc dc = $vmid_v
alter ven dc = 0
alter vua dc = $vdd_v
alter vub dc = 0
alter vda dc = $vdd_v
alter vdb dc = 0
alter @vua[pulse] = [ $vdd_v 0 5n 20p 20p 150p 20n ]
alter @vda[pulse] = [ $vdd_v 0 5n 20p 20p 150p 20n ]
alter @vub[pulse] = [ 0 $vdd_v 5n 20p 20p 150p 20n ]
alter @vdb[pulse] = [ 0 $vdd_v 5n 20p 20p 150p 20n ]
tran 2p 125n 0 20p
let window = time ge 25n
let qnet = integ(i(vvc) * window)
let qsup = integ(i(vsup) * window)
let last = length(time) - 1
if time[last] > 124.99n
  let inet_na = qnet[last] / 100n * 1e9
  let power_uw = -qsup[last] / 100n * $vdd_v * 1e6
  echo inet_na = $&inet_na
  echo cp_power_uw = $&power_uw
else
  echo pump: transient stopped early
end

* OUTPUT NOISE WITH UP ON
* hsense turns the vctrl current into a voltage, 1 V per A.
alter vua dc = 0
alter vub dc = $vdd_v
alter vda dc = $vdd_v
alter vdb dc = 0
noise v(nsense) ibias dec 10 10k 100meg
setplot previous
let f = frequency
let density = onoise_spectrum
let in1m = -1
let k = 0
while k < length(f)
  if abs(f[k] / 1e6 - 1) < 1e-3
    let in1m = density[k] * 1e12
  end
  let k = k + 1
end
if in1m > 0
  echo in_pa_rthz_1mhz = $&in1m
else
  echo pump: no noise point at 1 MHz
end
.endc
.end
