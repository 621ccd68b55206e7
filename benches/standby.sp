standby power of the whole pulser, en low and clk stopped

* ---------------------------------------------------------------------------
* standby.sp   whole pulser with en and clk removed together
* ---------------------------------------------------------------------------

.include circuits/chain.spice
.include circuits/pulser.spice
.include build/seq/sequencer.spice

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
* The meter source reads the pin current directly; the drop across the feed
* resistor is far below the simulator's tolerance at microwatt levels.
Vsup     sup     0       {vdd}
Vmeter   sup     feed    0
Rfeed    feed    vdd     10

* clk runs until en falls at 1 us, then stops low at the same instant
Vclk     clk_src 0       pwl(0 0 15625p 0 15725p {vdd} 31250p {vdd} 31350p 0 46875p 0
+                         46975p {vdd} 62500p {vdd} 62600p 0 78125p 0 78225p {vdd} 93750p {vdd}
+                         93850p 0 109375p 0 109475p {vdd} 125000p {vdd} 125100p 0 140625p 0
+                         140725p {vdd} 156250p {vdd} 156350p 0 171875p 0 171975p {vdd}
+                         187500p {vdd} 187600p 0 203125p 0 203225p {vdd} 218750p {vdd}
+                         218850p 0 234375p 0 234475p {vdd} 250000p {vdd} 250100p 0 265625p 0
+                         265725p {vdd} 281250p {vdd} 281350p 0 296875p 0 296975p {vdd}
+                         312500p {vdd} 312600p 0 328125p 0 328225p {vdd} 343750p {vdd}
+                         343850p 0 359375p 0 359475p {vdd} 375000p {vdd} 375100p 0 390625p 0
+                         390725p {vdd} 406250p {vdd} 406350p 0 421875p 0 421975p {vdd}
+                         437500p {vdd} 437600p 0 453125p 0 453225p {vdd} 468750p {vdd}
+                         468850p 0 484375p 0 484475p {vdd} 500000p {vdd} 500100p 0 515625p 0
+                         515725p {vdd} 531250p {vdd} 531350p 0 546875p 0 546975p {vdd}
+                         562500p {vdd} 562600p 0 578125p 0 578225p {vdd} 593750p {vdd}
+                         593850p 0 609375p 0 609475p {vdd} 625000p {vdd} 625100p 0 640625p 0
+                         640725p {vdd} 656250p {vdd} 656350p 0 671875p 0 671975p {vdd}
+                         687500p {vdd} 687600p 0 703125p 0 703225p {vdd} 718750p {vdd}
+                         718850p 0 734375p 0 734475p {vdd} 750000p {vdd} 750100p 0 765625p 0
+                         765725p {vdd} 781250p {vdd} 781350p 0 796875p 0 796975p {vdd}
+                         812500p {vdd} 812600p 0 828125p 0 828225p {vdd} 843750p {vdd}
+                         843850p 0 859375p 0 859475p {vdd} 875000p {vdd} 875100p 0 890625p 0
+                         890725p {vdd} 906250p {vdd} 906350p 0 921875p 0 921975p {vdd}
+                         937500p {vdd} 937600p 0 953125p 0 953225p {vdd} 968750p {vdd}
+                         968850p 0 984375p 0 984475p {vdd} 1000000p {vdd} 1000100p 0)
Rclk     clk_src clk     100

Vrst     rst_src 0       pwl(0 0 100n 0 100.1n {vdd})
Rrst     rst_src rst_n   1k
Ven      en_src  0       pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Ren      en_src  en      1k
Vtrig    trig_src 0      0
Rtrig    trig_src trig   100

Vlo      tie_lo  0       0
Vhi      tie_hi  0       {vdd}
Rt0   tie_lo  tune0     1k
Rt1   tie_lo  tune1     1k
Rt2   tie_lo  tune2     1k
Rt3   tie_lo  tune3     1k
Rt4   tie_lo  tune4     1k
Rt5   tie_lo  tune5     1k
Rt6   tie_lo  tune6     1k
Rt7   tie_lo  tune7     1k
Rt8   tie_lo  tune8     1k
Rt9   tie_lo  tune9     1k
Rs0   tie_hi  shape0    1k
Rs1   tie_hi  shape1    1k
Rs2   tie_hi  shape2    1k
Rs3   tie_hi  shape3    1k
Rs4   tie_hi  shape4    1k
Rs5   tie_hi  shape5    1k
Rs6   tie_hi  shape6    1k
Rs7   tie_hi  shape7    1k
Rs8   tie_hi  shape8    1k
Rs9   tie_hi  shape9    1k
Rs10  tie_hi  shape10   1k
Rs11  tie_hi  shape11   1k
Rs12  tie_hi  shape12   1k
Rs13  tie_hi  shape13   1k
Rs14  tie_hi  shape14   1k
Rs15  tie_hi  shape15   1k
Rs16  tie_hi  shape16   1k
Rs17  tie_hi  shape17   1k
Rs18  tie_hi  shape18   1k
Rs19  tie_hi  shape19   1k
Rs20  tie_hi  shape20   1k
Rs21  tie_hi  shape21   1k
Rs22  tie_hi  shape22   1k
Rs23  tie_hi  shape23   1k

Xdut     vdd 0 clk rst_n en trig
+        tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 tune8 tune9
+        shape0 shape1 shape2 shape3 shape4 shape5 shape6 shape7 shape8 shape9 shape10 shape11 shape12 shape13 shape14 shape15 shape16 shape17 shape18 shape19 shape20 shape21 shape22 shape23
+        ready rfout pulser
Xpad     rfout   bondpad
Cpad     rfout   0       60f
Rant     rfout   0       50

.option method=gear reltol=1e-4
.tran 10n 4u

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran iwake   avg i(vmeter) from=0.6u to=0.99u
.meas tran istby   avg i(vmeter) from=3u   to=4u
.meas tran vpin    avg v(vdd)    from=3u   to=4u
.meas tran power_uw    param='istby*vpin*1e6'
.meas tran awake_uw    param='iwake*vdd*1e6'
.meas tran vbn        find v(xdut.vbn) at=4u
.meas tran vres_u7    find v(xdut.r3)  at=4u
.meas tran vbn_mv      param='vbn*1e3'
.meas tran vres_u7_mv  param='vres_u7*1e3'
.end
