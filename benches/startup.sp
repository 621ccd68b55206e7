bias start-up after bias_en and after a supply ramp

* ---------------------------------------------------------------------------
* startup.sp   bias settling with the PA on vbn and vbp
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Enable edge, supply steady
* ---------------------------------------------------------------------------
Vsup     sup       0         {vdd}
Rfeed    sup       vdd       10
Ven      en        0         pulse(0 {vdd} 1u 100p 100p 1 2)
Ren      en        bias_en   1k

Vcell    vdd       vddcell   0
Xbias    bias_en   vbn       vbp     vddcell  0  bias
* stack gates low: every pull-up conducts, so the head sees its largest load
Xpa      vbn       vbp     pa_out    vdd   vdd  0
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pa
Rload    pa_out    0         50

* ---------------------------------------------------------------------------
* Supply ramp, bias_en high
* ---------------------------------------------------------------------------
Vsupr    supr      0         pwl(0 0 1u 0 2u {vdd})
Rfeedr   supr      vddr      10
Renr     vddr      bias_enr  1k

Vcellr   vddr      vddcellr  0
Xbiasr   bias_enr  vbnr      vbpr    vddcellr 0  bias
Xpar     vbnr      vbpr    pa_outr   vddr  vddr  0
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pa
Rloadr   pa_outr   0         50

.tran 2n 8u 0 5n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The cell current is taken at its own supply pin, apart from the PA. Both
* events are at 1 us, so the ramp is timed from its start rather than its end.
.control
run
rusage time

let ien   = i(vcell)
let iramp = i(vcellr)
meas tran ien_final   avg ien   from=7u to=8u
meas tran iramp_final avg iramp from=7u to=8u

let outside_en   = abs(ien - ien_final) gt 0.05*ien_final
let outside_ramp = abs(iramp - iramp_final) gt 0.05*iramp_final
let settle_en_us   = (vecmax(time*outside_en) - 1u)*1e6
let settle_ramp_us = (vecmax(time*outside_ramp) - 1u)*1e6
let settle_us = (settle_en_us gt settle_ramp_us)*settle_en_us + (settle_en_us le settle_ramp_us)*settle_ramp_us

let last     = length(time) - 1
let ibias_ua = ien_final/2*1e6
let vbn_v    = v(vbn)[last]
let vbp_v    = v(vbp)[last]

echo settle_en_us = $&settle_en_us
echo settle_ramp_us = $&settle_ramp_us
echo settle_us = $&settle_us
echo ibias_ua = $&ibias_ua
echo vbn_v = $&vbn_v
echo vbp_v = $&vbp_v
.endc

.end
