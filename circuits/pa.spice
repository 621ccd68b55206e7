* ---------------------------------------------------------------------------
* pa.spice   window-stack class-D PA, slices 1:2:4
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Window stacks
* ---------------------------------------------------------------------------
* The turn-on device sits at the drive node, where its gate edge decides the
* sub-pulse; the turn-off device holds the rail side.
.subckt pa_up on off drive upper k=1
XOFF   mid    off    upper  upper  sg13_lv_pmos  w={12u*k}  l=0.13u  ng={4*k}   $ twice the NMOS, so both windows move the node alike
XON    drive  on     mid    upper  sg13_lv_pmos  w={12u*k}  l=0.13u  ng={4*k}
.ends pa_up

.subckt pa_down on off drive lower vss k=1
XON    drive  on     mid    vss    sg13_lv_nmos  w={6u*k}   l=0.13u  ng={2*k}   $ 6u per unit weight keeps the 60 pJ supply row; twice that loses 15 pJ per burst
XOFF   mid    off    lower  vss    sg13_lv_nmos  w={6u*k}   l=0.13u  ng={2*k}
.ends pa_down

* ---------------------------------------------------------------------------
* One slice, weight k
* ---------------------------------------------------------------------------
.subckt pa_slice
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7
+ poff0 poff1 poff2 poff3 poff4 poff5 poff6 poff7
+ non0 non1 non2 non3 non4 non5 non6 non7
+ noff0 noff1 noff2 noff3 noff4 noff5 noff6 rest
+ drive pa_out upper lower vddc vss k=1 down=1

* pull-up windows, open from step 2i to step 2i+1
XU0    pon0  poff0  drive  upper  pa_up  k={k}
XU1    pon1  poff1  drive  upper  pa_up  k={k}
XU2    pon2  poff2  drive  upper  pa_up  k={k}
XU3    pon3  poff3  drive  upper  pa_up  k={k}
XU4    pon4  poff4  drive  upper  pa_up  k={k}
XU5    pon5  poff5  drive  upper  pa_up  k={k}
XU6    pon6  poff6  drive  upper  pa_up  k={k}
XU7    pon7  poff7  drive  upper  pa_up  k={k}

* pull-down windows, open from step 2i+1 to step 2i+2, scaled by down
XD0    non0  noff0  drive  lower  vss  pa_down  k={k*down}
XD1    non1  noff1  drive  lower  vss  pa_down  k={k*down}
XD2    non2  noff2  drive  lower  vss  pa_down  k={k*down}
XD3    non3  noff3  drive  lower  vss  pa_down  k={k*down}
XD4    non4  noff4  drive  lower  vss  pa_down  k={k*down}
XD5    non5  noff5  drive  lower  vss  pa_down  k={k*down}
XD6    non6  noff6  drive  lower  vss  pa_down  k={k*down}

* The last window has no turn-off, so it holds the node low from step 15
* until the rest device takes over on the return wave. Its rail-side device
* stays on to give it the strength and drain load of the others.
XD7    non7  vddc   drive  lower  vss  pa_down  k={k*down}

* rest device, holds the node low outside the burst, also in standby
XREST  drive  rest   vss    vss    sg13_lv_nmos  w={6u*k}   l=0.13u  ng={2*k}

* coupling to pa_out
XC     drive  pa_out cap_cmim  w={9.7u*k}  l=9.7u                      $ 143 fF per unit weight

.ends pa_slice

* ---------------------------------------------------------------------------
* PA
* ---------------------------------------------------------------------------
.subckt pa vbn vbp pa_out vddc vdd vss
+ pon0_0 pon0_1 pon0_2 pon0_3 pon0_4 pon0_5 pon0_6 pon0_7
+ poff0_0 poff0_1 poff0_2 poff0_3 poff0_4 poff0_5 poff0_6 poff0_7
+ non0_0 non0_1 non0_2 non0_3 non0_4 non0_5 non0_6 non0_7
+ noff0_0 noff0_1 noff0_2 noff0_3 noff0_4 noff0_5 noff0_6 rest0
+ pon1_0 pon1_1 pon1_2 pon1_3 pon1_4 pon1_5 pon1_6 pon1_7
+ poff1_0 poff1_1 poff1_2 poff1_3 poff1_4 poff1_5 poff1_6 poff1_7
+ non1_0 non1_1 non1_2 non1_3 non1_4 non1_5 non1_6 non1_7
+ noff1_0 noff1_1 noff1_2 noff1_3 noff1_4 noff1_5 noff1_6 rest1
+ pon2_0 pon2_1 pon2_2 pon2_3 pon2_4 pon2_5 pon2_6 pon2_7
+ poff2_0 poff2_1 poff2_2 poff2_3 poff2_4 poff2_5 poff2_6 poff2_7
+ non2_0 non2_1 non2_2 non2_3 non2_4 non2_5 non2_6 non2_7
+ noff2_0 noff2_1 noff2_2 noff2_3 noff2_4 noff2_5 noff2_6 rest2

* head and tail in triode, copies of the bias devices at their gate voltages
XMHEAD  upper  vbp    vdd    vdd    sg13_lv_pmos  w=400u  l=0.13u  ng=80   $ about 13 ohm with vbp 0.75 V below vdd
XMTAIL  lower  vbn    vss    vss    sg13_lv_nmos  w=160u  l=0.13u  ng=32   $ about 11 ohm with vbn at 0.75 V

* inner rail decoupling
XCUPPER1  upper  vss  cap_cmim  w=57.7u  l=57.7u                          $ 5 pF each, 20 pF in all
XCUPPER2  upper  vss  cap_cmim  w=57.7u  l=57.7u
XCLOWER1  lower  vss  cap_cmim  w=57.7u  l=57.7u
XCLOWER2  lower  vss  cap_cmim  w=57.7u  l=57.7u

* slices
* The weight-1 slice has the pull-down stacks of the weight-2 slice. When it
* runs alone, its drive node works into the MIMs of the resting slices, and
* with 6u stacks its falls at slow_hot stayed under 50 mV.
XS0    pon0_0 pon0_1 pon0_2 pon0_3 pon0_4 pon0_5 pon0_6 pon0_7
+      poff0_0 poff0_1 poff0_2 poff0_3 poff0_4 poff0_5 poff0_6 poff0_7
+      non0_0 non0_1 non0_2 non0_3 non0_4 non0_5 non0_6 non0_7
+      noff0_0 noff0_1 noff0_2 noff0_3 noff0_4 noff0_5 noff0_6 rest0
+      drive0 pa_out upper lower vddc vss pa_slice k=1 down=2
XS1    pon1_0 pon1_1 pon1_2 pon1_3 pon1_4 pon1_5 pon1_6 pon1_7
+      poff1_0 poff1_1 poff1_2 poff1_3 poff1_4 poff1_5 poff1_6 poff1_7
+      non1_0 non1_1 non1_2 non1_3 non1_4 non1_5 non1_6 non1_7
+      noff1_0 noff1_1 noff1_2 noff1_3 noff1_4 noff1_5 noff1_6 rest1
+      drive1 pa_out upper lower vddc vss pa_slice k=2
XS2    pon2_0 pon2_1 pon2_2 pon2_3 pon2_4 pon2_5 pon2_6 pon2_7
+      poff2_0 poff2_1 poff2_2 poff2_3 poff2_4 poff2_5 poff2_6 poff2_7
+      non2_0 non2_1 non2_2 non2_3 non2_4 non2_5 non2_6 non2_7
+      noff2_0 noff2_1 noff2_2 noff2_3 noff2_4 noff2_5 noff2_6 rest2
+      drive2 pa_out upper lower vddc vss pa_slice k=4

.ends pa
