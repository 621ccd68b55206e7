pa and matching network, one burst into the 50 ohm antenna

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
.param tau  = 66.7p
.param edge = 25p
.param t0   = 0.5n

Vsup    sup     0       {vdd}
Rfeed   sup     vdd     10
Cdecap  vdd     0       250p          $ estimate of the decap block
Vpin    vdd     vdd_pa  0

Vbn     bn_src  0       0.75
Rbn     bn_src  vbn     10k
Vbp     bp_src  0       {vdd-0.75}
Rbp     bp_src  vbp     10k

* ---------------------------------------------------------------------------
* Eight sub-pulses on every slice
* ---------------------------------------------------------------------------
V0      src0    0       pulse(0 {vdd} {t0} {edge} {edge} {tau-edge} {2*tau} 8)
R0      src0    s0      100
V1      src1    0       pulse(0 {vdd} {t0} {edge} {edge} {tau-edge} {2*tau} 8)
R1      src1    s1      100
V2      src2    0       pulse(0 {vdd} {t0} {edge} {edge} {tau-edge} {2*tau} 8)
R2      src2    s2      100

* ---------------------------------------------------------------------------
* PA, matching, pad and antenna
* ---------------------------------------------------------------------------
Xpa     s0 s1 s2 vbn vbp pa_out vdd_pa 0  pa
Xmatch  pa_out rfout 0  matching
Xpad    rfout   bondpad
Cpad    rfout   0       60f           $ pad capacitance estimate, the kit cell is empty
Rant    rfout   0       50

.option method=gear reltol=1e-4
.tran 0.5p 3.5n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran pulse_energy_pj  integ par('v(rfout)*v(rfout)/50*1e12')  from=0 to=3.5n
.meas tran pa_supply_pj     integ par('v(vdd_pa)*i(Vpin)*1e12')       from=0 to=3.5n
.meas tran peak_current_ma  max   par('i(Vpin)*1e3')                  from=0 to=3.5n
.meas tran mean_current_ma  param='pa_supply_pj/(16*tau*1e12)/vdd*1e3'

* slice delays to the output-stage gates, where every slice swings rail to rail
.meas tran rise0  trig v(s0) val={vdd/2} rise=1  targ v(xpa.p07) val={vdd/2} fall=1
.meas tran rise1  trig v(s1) val={vdd/2} rise=1  targ v(xpa.p17) val={vdd/2} fall=1
.meas tran rise2  trig v(s2) val={vdd/2} rise=1  targ v(xpa.p27) val={vdd/2} fall=1
.meas tran fall0  trig v(s0) val={vdd/2} fall=1  targ v(xpa.p07) val={vdd/2} rise=1
.meas tran fall1  trig v(s1) val={vdd/2} fall=1  targ v(xpa.p17) val={vdd/2} rise=1
.meas tran fall2  trig v(s2) val={vdd/2} fall=1  targ v(xpa.p27) val={vdd/2} rise=1
.meas tran slice_skew_ps  param='max(max(max(rise0,rise1),rise2)-min(min(rise0,rise1),rise2),max(max(fall0,fall1),fall2)-min(min(fall0,fall1),fall2))*1e12'
.meas tran slice_delay_ps param='(rise2+fall2)/2*1e12'
.end
