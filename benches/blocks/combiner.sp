combiner on the real chain: sub-pulses, widths, path spread, energy

* ---------------------------------------------------------------------------
* combiner.sp   combiner block bench on the real delay chain
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Tuning word and timing
* ---------------------------------------------------------------------------
* tuning word, bit 9 first
.param b9=0  b8=1  b7=1  b6=1  b5=1  b4=0  b3=1  b2=0  b1=0  b0=0

.param tbreak=10n  tshare=41.25n  tisolate=103.75n  tfire=135n  hold=10n  edge=100p
.csparam tfire={tfire}
.csparam treturn={tfire+hold}
.csparam supply={vdd}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vsup      sup         0        {vdd}
Rfeed     sup         vdd      10
Cfeed     vdd         0        250p
Rbranch   vdd         vddc     20
Cbranch   vddc        0        300p

* ---------------------------------------------------------------------------
* Divider control, as the sequencer drives it
* ---------------------------------------------------------------------------
Vpu_n0   pu_n0_src  0        pwl(0 {(1-b0)*vdd} {tbreak} {(1-b0)*vdd} {tbreak+edge} {vdd})
Vpu_n1   pu_n1_src  0        pwl(0 {(1-b1)*vdd} {tbreak} {(1-b1)*vdd} {tbreak+edge} {vdd})
Vpu_n2   pu_n2_src  0        pwl(0 {(1-b2)*vdd} {tbreak} {(1-b2)*vdd} {tbreak+edge} {vdd})
Vpu_n3   pu_n3_src  0        pwl(0 {(1-b3)*vdd} {tbreak} {(1-b3)*vdd} {tbreak+edge} {vdd})
Vpu_n4   pu_n4_src  0        pwl(0 {(1-b4)*vdd} {tbreak} {(1-b4)*vdd} {tbreak+edge} {vdd})
Vpu_n5   pu_n5_src  0        pwl(0 {(1-b5)*vdd} {tbreak} {(1-b5)*vdd} {tbreak+edge} {vdd})
Vpu_n6   pu_n6_src  0        pwl(0 {(1-b6)*vdd} {tbreak} {(1-b6)*vdd} {tbreak+edge} {vdd})
Vpu_n7   pu_n7_src  0        pwl(0 {(1-b7)*vdd} {tbreak} {(1-b7)*vdd} {tbreak+edge} {vdd})
Vpu_n8   pu_n8_src  0        pwl(0 {(1-b8)*vdd} {tbreak} {(1-b8)*vdd} {tbreak+edge} {vdd})
Vpu_n9   pu_n9_src  0        pwl(0 {(1-b9)*vdd} {tbreak} {(1-b9)*vdd} {tbreak+edge} {vdd})
Rpu_n0   pu_n0_src  pu_n0    100
Rpu_n1   pu_n1_src  pu_n1    100
Rpu_n2   pu_n2_src  pu_n2    100
Rpu_n3   pu_n3_src  pu_n3    100
Rpu_n4   pu_n4_src  pu_n4    100
Rpu_n5   pu_n5_src  pu_n5    100
Rpu_n6   pu_n6_src  pu_n6    100
Rpu_n7   pu_n7_src  pu_n7    100
Rpu_n8   pu_n8_src  pu_n8    100
Rpu_n9   pu_n9_src  pu_n9    100

Vpd0     pd0_src    0        pwl(0 {(1-b0)*vdd} {tbreak} {(1-b0)*vdd} {tbreak+edge} 0)
Vpd1     pd1_src    0        pwl(0 {(1-b1)*vdd} {tbreak} {(1-b1)*vdd} {tbreak+edge} 0)
Vpd2     pd2_src    0        pwl(0 {(1-b2)*vdd} {tbreak} {(1-b2)*vdd} {tbreak+edge} 0)
Vpd3     pd3_src    0        pwl(0 {(1-b3)*vdd} {tbreak} {(1-b3)*vdd} {tbreak+edge} 0)
Vpd4     pd4_src    0        pwl(0 {(1-b4)*vdd} {tbreak} {(1-b4)*vdd} {tbreak+edge} 0)
Vpd5     pd5_src    0        pwl(0 {(1-b5)*vdd} {tbreak} {(1-b5)*vdd} {tbreak+edge} 0)
Vpd6     pd6_src    0        pwl(0 {(1-b6)*vdd} {tbreak} {(1-b6)*vdd} {tbreak+edge} 0)
Vpd7     pd7_src    0        pwl(0 {(1-b7)*vdd} {tbreak} {(1-b7)*vdd} {tbreak+edge} 0)
Vpd8     pd8_src    0        pwl(0 {(1-b8)*vdd} {tbreak} {(1-b8)*vdd} {tbreak+edge} 0)
Vpd9     pd9_src    0        pwl(0 {(1-b9)*vdd} {tbreak} {(1-b9)*vdd} {tbreak+edge} 0)
Rpd0     pd0_src    pd0      100
Rpd1     pd1_src    pd1      100
Rpd2     pd2_src    pd2      100
Rpd3     pd3_src    pd3      100
Rpd4     pd4_src    pd4      100
Rpd5     pd5_src    pd5      100
Rpd6     pd6_src    pd6      100
Rpd7     pd7_src    pd7      100
Rpd8     pd8_src    pd8      100
Rpd9     pd9_src    pd9      100

Vrchg_n   rchg_n_src  0        pwl(0 0 {tbreak} 0 {tbreak+edge} {vdd})
Vshare    share_src   0        pwl(0 0 {tshare} 0 {tshare+edge} {vdd} {tisolate} {vdd} {tisolate+edge} 0)
Vshare_n  share_n_src 0        pwl(0 {vdd} {tshare} {vdd} {tshare+edge} 0 {tisolate} 0 {tisolate+edge} {vdd})
Vfire     fire_src    0        pwl(0 0 {tfire} 0 {tfire+edge} {vdd} {tfire+hold} {vdd} {tfire+hold+edge} 0)
Rrchg_n   rchg_n_src  rchg_n   100
Rshare    share_src   share    100
Rshare_n  share_n_src share_n  100
Rfire     fire_src    fire     100

* ---------------------------------------------------------------------------
* Chain
* ---------------------------------------------------------------------------
.include circuits/chain.spice

Xchain fire e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 r0 r1 r2 r3 r4 r5 r6 r7 vdd 0
+ pu_n0 pu_n1 pu_n2 pu_n3 pu_n4 pu_n5 pu_n6 pu_n7 pu_n8 pu_n9
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 rchg_n share share_n chain

* ---------------------------------------------------------------------------
* Combiner, with meters on its supplies and on two e pins
* ---------------------------------------------------------------------------
Rsh0     vdd         sh0        1k
Rsh1     vdd         sh1        1k
Rsh2     vdd         sh2        1k
Rsh3     vdd         sh3        1k
Rsh4     vdd         sh4        1k
Rsh5     vdd         sh5        1k
Rsh6     vdd         sh6        1k
Rsh7     vdd         sh7        1k
Rsh8     vdd         sh8        1k
Rsh9     vdd         sh9        1k
Rsh10    vdd         sh10       1k
Rsh11    vdd         sh11       1k
Rsh12    vdd         sh12       1k
Rsh13    vdd         sh13       1k
Rsh14    vdd         sh14       1k
Rsh15    vdd         sh15       1k
Rsh16    vdd         sh16       1k
Rsh17    vdd         sh17       1k
Rsh18    vdd         sh18       1k
Rsh19    vdd         sh19       1k
Rsh20    vdd         sh20       1k
Rsh21    vdd         sh21       1k
Rsh22    vdd         sh22       1k
Rsh23    vdd         sh23       1k

Vmeter    vddc        vddc_pin 0
Vr0       r0          r0_pin   0
Vr1       r1          r1_pin   0
Vr2       r2          r2_pin   0
Vr3       r3          r3_pin   0
Vr4       r4          r4_pin   0
Vr5       r5          r5_pin   0
Vr6       r6          r6_pin   0
Vr7       r7          r7_pin   0
Ve2       e2          e2_pin   0
Ve3       e3          e3_pin   0

Xdut e0 e1 e2_pin e3_pin e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ r0_pin r1_pin r2_pin r3_pin r4_pin r5_pin r6_pin r7_pin
+ sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7 sh8 sh9 sh10 sh11
+ sh12 sh13 sh14 sh15 sh16 sh17 sh18 sh19 sh20 sh21 sh22 sh23
+ s0 s1 s2 vddc_pin 0 combiner

* ---------------------------------------------------------------------------
* Second combiner in standby: reservoirs and edges grounded, shape high
* ---------------------------------------------------------------------------
Rquiet    quiet       0        1k
Vidle     vddc        idle_pin 0

Xidle quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet
+ sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7 sh8 sh9 sh10 sh11
+ sh12 sh13 sh14 sh15 sh16 sh17 sh18 sh19 sh20 sh21 sh22 sh23
+ idle0 idle1 idle2 idle_pin 0 combiner

* ---------------------------------------------------------------------------
* Loads: first pre-driver inverter of each PA slice and its wire
* ---------------------------------------------------------------------------
XNload0   drive0      s0       0        0     sg13_lv_nmos  w=1u  l=0.13u
XPload0   drive0      s0       vdd      vdd   sg13_lv_pmos  w=2u  l=0.13u
Cwire0    s0          0        5f
XNload1   drive1      s1       0        0     sg13_lv_nmos  w=1u  l=0.13u
XPload1   drive1      s1       vdd      vdd   sg13_lv_pmos  w=2u  l=0.13u
Cwire1    s1          0        5f
XNload2   drive2      s2       0        0     sg13_lv_nmos  w=1u  l=0.13u
XPload2   drive2      s2       vdd      vdd   sg13_lv_pmos  w=2u  l=0.13u
Cwire2    s2          0        5f

.option method=gear reltol=1e-4
.save v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15)
.save v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(s0) v(s1) v(s2) v(vddc)
.save i(Vmeter) i(Vidle) i(Vr0) i(Vr1) i(Vr2) i(Vr3) i(Vr4) i(Vr5) i(Vr6) i(Vr7) i(Ve2) i(Ve3)
.tran 1n {tfire+hold+5n}

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.control
run
let missing = 0
let half = supply / 2
let back = treturn + 0.1n
let finish = treturn + 5n
let start = tfire - 0.2n
let settle = finish - 2n

* reservoirs before the launch
let vres = vector(8)
foreach i 0 1 2 3 4 5 6 7
  let level = -1
  meas tran level find v(r$i) at=$&tfire
  let vres[$i] = level
end
if minimum(vres) lt 0.3
  echo Error: a reservoir was not found charged at fire
  let missing = missing + 1
else
  let vres_v = mean(vres)
  echo vres_v = $&vres_v
end

* sub-pulses on the launch and return waves
let n = length(time)
let early = time[1,n-1] lt back
let late = time[1,n-1] ge back
let returns = 0
foreach k 0 1 2
  let high = v(s$k) gt half
  let up = (high[1,n-1] - high[0,n-2]) gt 0.5
  let count = mean(up * early) * length(up)
  let returns = returns + mean(up * late) * length(up)
  echo s_pulses_$k = $&count
end
echo return_pulses = $&returns

* carrier from the even edges
let first = -1
let last = -1
let mid = vres[1] / 2
meas tran first when v(e2)=$&mid rise=1 from=$&tfire
let mid = vres[7] / 2
meas tran last when v(e14)=$&mid rise=1 from=$&tfire
if (first lt 0) or (last le first)
  echo Error: carrier not measured
  let missing = missing + 1
else
  let carrier_ghz = 6 / (last - first) / 1e9
  echo carrier_ghz = $&carrier_ghz
end

* delay and width of each sub-pulse at s0
let delay = vector(8)
let change = vector(8)
let width = vector(8)
let lost = 0
foreach i 0 1 2 3 4 5 6 7
  let lead = 2 * $i
  let trail = 2 * $i + 1
  let mid = vres[$i] / 2
  let tin = -1
  let tout = -1
  let sup = -1
  let sdown = -1
  meas tran tin when v(e$&lead)=$&mid rise=1 from=$&tfire
  meas tran tout when v(e$&trail)=$&mid fall=1 from=$&tfire
  if (tin gt 0) and (tout gt tin)
    meas tran sup when v(s0)=$&half rise=1 from=$&tin to=$&tout
  end
  if sup gt 0
    meas tran sdown when v(s0)=$&half fall=1 from=$&sup
  end
  if (sup lt 0) or (sdown lt 0)
    let lost = lost + 1
  else
    let delay[$i] = (sup - tin) * 1e12
    let width[$i] = (sdown - sup) * 1e12
    let change[$i] = ((sdown - sup) - (tout - tin)) * 1e12
  end
end
if lost gt 0
  echo Error: $&lost sub-pulses have no rising edge at s0 between their input edges
  let missing = missing + 1
else
  let width_first_ps = width[0]
  let width_last_ps = width[7]
  let width_change_first_ps = change[0]
  let width_change_last_ps = change[7]
  let width_change_max_ps = maximum(abs(change))
  let path_delay_ps = mean(delay)
  let path_spread_ps = maximum(delay) - minimum(delay)
  echo width_first_ps = $&width_first_ps
  echo width_last_ps = $&width_last_ps
  echo width_change_first_ps = $&width_change_first_ps
  echo width_change_last_ps = $&width_change_last_ps
  echo width_change_max_ps = $&width_change_max_ps
  echo path_delay_ps = $&path_delay_ps
  echo path_spread_ps = $&path_spread_ps
end

* charge into one rising and one falling e pin
let rising = -1
let falling = 1
let swing = -1
meas tran rising integ i(Ve2) from=$&tfire to=$&back
meas tran falling integ i(Ve3) from=$&tfire to=$&back
meas tran swing find v(e2) at=$&back
if (rising le 0) or (falling ge 0) or (swing lt 0.3)
  echo Error: e pin charge not measured
  let missing = missing + 1
else
  let rising_ff = rising / swing * 1e15
  let falling_ff = -falling / swing * 1e15
  let e_load_ff = rising_ff
  if falling_ff gt rising_ff
    let e_load_ff = falling_ff
  end
  echo e_load_ff = $&e_load_ff
end

* energy over the launch and return waves
let power = v(vddc) * i(Vmeter)
foreach i 0 1 2 3 4 5 6 7
  let power = power + v(r$i) * i(Vr$i)
end
let burst = -1
meas tran burst integ power from=$&start to=$&finish
if burst le 0
  echo Error: energy not measured
  let missing = missing + 1
else
  let energy_pj = burst * 1e12
  echo energy_pj = $&energy_pj
end

* currents at rest and in standby
let drain = i(Vmeter)
foreach i 0 1 2 3 4 5 6 7
  let drain = drain + i(Vr$i)
end
let rest = 1
let idle = 1
meas tran rest avg drain from=$&settle to=$&finish
meas tran idle avg i(Vidle) from=$&settle to=$&finish
if (rest gt 0.5) or (idle gt 0.5)
  echo Error: currents not measured
  let missing = missing + 1
else
  let rest_current_na = rest * 1e9
  let standby_current_na = idle * 1e9
  echo rest_current_na = $&rest_current_na
  echo standby_current_na = $&standby_current_na
end

if missing gt 0
  echo Error: $&missing figures could not be measured
  quit 1
end
.endc

.end
