bias cell operating point, zero-state start, restart after collapse, standby leakage and decoupling

* ---------------------------------------------------------------------------
* bias.sp   bias and decap block characterisation
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* Everything starts from 0 V (uic) and the figures come from one transient,
* because the operating point of several bias cells side by side fails to
* converge at slow_cold.

* ---------------------------------------------------------------------------
* Running cell, at vdd and 60 mV below
* ---------------------------------------------------------------------------
Vsup     sup       0         {vdd}
Rfeed    sup       vdd       10
Ren      vdd       bias_en   1k
Xrun     bias_en   vbn       vbp     vdd    0  bias
Cn       vbn       0         1.5p
Cp       vbp       vdd       1.5p

Vsupd    supd      0         {vdd-0.06}
Rfeedd   supd      vddd      10
Rend     vddd      bias_end  1k
Xdroop   bias_end  vbnd      vbpd    vddd   0  bias
Cnd      vbnd      0         1.5p
Cpd      vbpd      vddd      1.5p

* ---------------------------------------------------------------------------
* Standby, bias_en low
* ---------------------------------------------------------------------------
Vsupo    supo      0         {vdd}
Rfeedo   supo      vddo      10
Reno     bias_eno  0         1k
Xoff     bias_eno  vbno      vbpo    vddo   0  bias
Cno      vbno      0         1.5p
Cpo      vbpo      vddo      1.5p

* ---------------------------------------------------------------------------
* Collapse after settling
* ---------------------------------------------------------------------------
* The pull-down holds vbn at vss from 10 us to 10.5 us, long after both
* windows have closed, so only the re-armed kick and the start-up diode can
* bring the cell back.
Vsupk    supk      0         {vdd}
Rfeedk   supk      vddk      10
Renk     vddk      bias_enk  1k
Xcol     bias_enk  vbnk      vbpk    vddk   0  bias
Cnk      vbnk      0         1.5p
Cpk      vbpk      vddk      1.5p
Vpull    pull      0         pwl(0 0 10u 0 10.001u {vdd} 10.5u {vdd} 10.501u 0)
XMpull   vbnk      pull      0       0      sg13_lv_nmos  w=2u  l=0.13u  ng=1

* ---------------------------------------------------------------------------
* Zero state
* ---------------------------------------------------------------------------
* Both windows start expired and the keeper starts in its running state, so
* the cell leaves the zero state only through the keeper and the start-up diode.
Vsupz    supz      0         {vdd}
Rfeedz   supz      vddz      10
Renz     vddz      bias_enz  1k
Xzero    bias_enz  vbnz      vbpz    vddz   0  bias
Cnz      vbnz      0         1.5p
Cpz      vbpz      vddz      1.5p
.ic v(vddz)={vdd} v(bias_enz)={vdd} v(vbnz)=0 v(vbpz)={vdd}
.ic v(xzero.window)=0 v(xzero.kickwin)=0 v(xzero.latch)=0 v(xzero.enb)=0
.ic v(xzero.boost_n)={vdd} v(xzero.boost)=0 v(xzero.kickoff)={vdd}
.ic v(xzero.sense)=0 v(xzero.rearm_n)={vdd}

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
* A 20 mV/us supply ramp gives the capacitance, and the 1 mA load on the
* second copy gives the on-resistance of the vddc header.
Vsupc    supc      0         pwl(0 {vdd} 6u {vdd} 7u {vdd+0.02})
Rfeedc   supc      vddcap    10
Xcap     vddcap    vddccap   0       vddcap    decap

Vsupr    supr      0         {vdd}
Rfeedr   supr      vddres    10
Xres     vddres    vddcres   0       vddres    decap
Iload    vddcres   0         1m

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.control
tran 5n 30u 0 10n uic

let isup   = -i(vsup)
let isupd  = -i(vsupd)
let isupo  = -i(vsupo)
let isupz  = -i(vsupz)
let isupc  = -i(vsupc)
let vbpgap = v(vdd) - v(vbp)
let kick   = v(vbp) - v(vbn)
let rdrop  = v(vddres) - v(vddcres)
let lag    = v(vddcap) - v(vddccap)

meas tran irun    avg isup                from=29u   to=30u
meas tran idroop  avg isupd               from=29u   to=30u
meas tran ioff    avg isupo               from=29u   to=30u
meas tran izero   avg isupz               from=29u   to=30u
meas tran vbn_v   avg v(vbn)              from=29u   to=30u
meas tran vbp_drop_v avg vbpgap           from=29u   to=30u
meas tran kickvgs avg kick                from=29u   to=30u
meas tran window  avg v(xrun.window)      from=29u   to=30u
meas tran vbnoff  avg v(vbno)             from=29u   to=30u
meas tran vbpoff  avg v(vbpo)             from=29u   to=30u
meas tran vddoff  avg v(vddo)             from=29u   to=30u
meas tran ileak   avg isupc               from=5u    to=6u
meas tran iramp   avg isupc               from=6.5u  to=7u
meas tran vdrop   avg rdrop               from=5u    to=6u
meas tran lagavg  avg lag                 from=6.5u  to=7u
meas tran vbnk_v  avg v(vbnk)             from=9u    to=10u

let ibias_ua        = irun/2*1e6
let ibias_droop_ua  = idroop/2*1e6
let droop_shift_pct = (idroop/irun - 1)*100
let kick_vgs_mv     = kickvgs*1e3
let window_mv       = window*1e3
let off_leak_na     = ioff*1e9
let vbn_off_mv      = vbnoff*1e3
let vbp_off_mv      = (vddoff - vbpoff)*1e3
let outside         = abs(isupz - izero) gt 0.05*izero
let zero_start_us   = vecmax(time*outside)*1e6
let astray          = (abs(v(vbnk) - vbnk_v) gt 0.01*vbnk_v) * (time gt 10.5u)
let restart_us      = (vecmax(time*astray) - 10.5u)*1e6
let decap_leak_na   = ileak*1e9
let rvddc_ohm       = vdrop/1m
let cvddc_pf        = lagavg/(rvddc_ohm*0.02e6)*1e12
let cvdd_pf         = (iramp - ileak)/0.02e6*1e12 - cvddc_pf

echo ibias_ua = $&ibias_ua
echo ibias_droop_ua = $&ibias_droop_ua
echo droop_shift_pct = $&droop_shift_pct
echo kick_vgs_mv = $&kick_vgs_mv
echo window_mv = $&window_mv
echo off_leak_na = $&off_leak_na
echo vbn_off_mv = $&vbn_off_mv
echo vbp_off_mv = $&vbp_off_mv
echo zero_start_us = $&zero_start_us
echo restart_us = $&restart_us
echo decap_leak_na = $&decap_leak_na
echo rvddc_ohm = $&rvddc_ohm
echo cvdd_pf = $&cvdd_pf
echo cvddc_pf = $&cvddc_pf
.endc

.end
