filter: impedance, preset level, preset time and leakage of the loop filter

* SUPPLIES
vsup vddc 0 {vdd}
vdrv vddd 0 {vdd}

* PRESET CONTROL
* The drivers invert, so a low source turns the preset on.
.subckt drv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

vpre pre 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
xpre pre vc_preset vddd 0 drv
voff off 0 dc {vdd}
xoff off vc_off vddd 0 drv

* FILTER UNDER TEST
* 1 A of AC current into vctrl makes v(vctrl) the impedance. rhold gives
* vctrl a DC level at vdd/2 and is far above the filter impedance at the
* lowest frequency read.
iac 0 vctrl dc 0 ac 1
rhold vctrl hold 1e12
vhold hold 0 {vdd/2}
xdut vctrl vc_preset vddc 0 lf

* LEAKAGE COPY
* A second filter with its preset off and vctrl held by vleak.
vleak vleak 0 dc {vdd/2}
xleak vleak vc_off vddc 0 lf

.ic v(vctrl)=0 v(xdut.vz)=0
.option method=trap

.control
set num_threads=1

* PRESET LEVEL
op
let vsupply = v(vddc)
let vpreset = v(vctrl)
let idiv = -i(vsup) * 1e6
set vdd_v = "$&vsupply"
set vpreset_v = "$&vpreset"
echo vpreset_v = $&vpreset
echo idiv_ua = $&idiv

* LEAKAGE WITH THE PRESET OFF
* Worst end of the control window.
let vstop = vsupply - 0.35
set vstop_v = "$&vstop"
alter vleak dc = 0.35
op
let leak = i(vleak) * 1e12
set leak_lo_v = "$&leak"
alter vleak dc = $vstop_v
op
let leak = i(vleak) * 1e12
if abs(leak) < abs($leak_lo_v)
  let leak = $leak_lo_v
end
echo ileak_pa = $&leak

* IMPEDANCE
* Admittance Y = 1/Z. C2 is Im(Y)/w at 1 GHz, far above the pole, and
* C1 + C2 is Im(Y)/w at 1 kHz, far below the zero. R is the real part of
* the C1 branch, 1/(Y - jwC2), at 1 MHz, where the branch is mostly R.
alter vpre dc = $vdd_v
ac dec 10 100 10g
let f = frequency
let y = 1 / v(vctrl)
let k = 0
let klo = -1
let kmid = -1
let khi = -1
while k < length(f)
  if abs(f[k] / 1e3 - 1) < 1e-3
    let klo = k
  end
  if abs(f[k] / 1e6 - 1) < 1e-3
    let kmid = k
  end
  if abs(f[k] / 1e9 - 1) < 1e-3
    let khi = k
  end
  let k = k + 1
end
if klo >= 0 and kmid >= 0 and khi >= 0
  let wlo = 2 * pi * f[klo]
  let wmid = 2 * pi * f[kmid]
  let whi = 2 * pi * f[khi]
  let c2 = imag(y[khi]) / whi
  let c1 = imag(y[klo]) / wlo - c2
  let zb = 1 / (y[kmid] - j(wmid * c2))
  let r_kohm = real(zb) / 1e3
  let c1_pf = c1 * 1e12
  let c2_pf = c2 * 1e12
  echo r_kohm = $&r_kohm
  echo c1_pf = $&c1_pf
  echo c2_pf = $&c2_pf
else
  echo filter: missing frequency points
end

* PRESET TIME
* The preset turns on at 10 ns with C1 and vctrl at 0 V. tpreset is the
* time C1 takes to come within 10 mV of the preset level.
alter @vpre[pulse] = [ $vdd_v 0 10n 50p 50p 1 2 ]
tran 5n 12u 0 20n
let target = $vpreset_v - 0.01
let vz = v(xdut.vz)
let tcross = -1
let k = 1
while k < length(time)
  if vz[k] >= target
    let tcross = time[k-1] + (target - vz[k-1]) / (vz[k] - vz[k-1]) * (time[k] - time[k-1])
    break
  end
  let k = k + 1
end
if tcross > 0
  let tpreset_us = (tcross - 10n) * 1e6
  echo tpreset_us = $&tpreset_us
else
  echo filter: C1 did not reach the preset level
end
.endc
.end
