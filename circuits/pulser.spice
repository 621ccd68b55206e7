* ---------------------------------------------------------------------------
* pulser.spice   UWB pulser top level
* ---------------------------------------------------------------------------

.subckt pulser vdd vss clk rst_n en trig
+ tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 tune8 tune9
+ shape0 shape1 shape2 shape3 shape4 shape5 shape6 shape7 shape8 shape9 shape10 shape11 shape12 shape13 shape14 shape15 shape16 shape17 shape18 shape19 shape20 shape21 shape22 shape23
+ ready rfout

* sequencer, synthesised to kit cells
Xseq     clk rst_n en trig tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 tune8 tune9
+        pu_n0 pu_n1 pu_n2 pu_n3 pu_n4 pu_n5 pu_n6 pu_n7 pu_n8 pu_n9
+        pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+        rchg_n share share_n fire bias_en ready vdd vss sequencer

* delay chain
Xchain   fire e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+        r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
+        pu_n0 pu_n1 pu_n2 pu_n3 pu_n4 pu_n5 pu_n6 pu_n7 pu_n8 pu_n9
+        pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+        rchg_n share share_n chain

* taps and gate buffers on vddc
Xcomb    e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+        r0 r1 r2 r3 r4 r5 r6 r7
+        shape0 shape1 shape2 shape3 shape4 shape5 shape6 shape7 shape8 shape9 shape10 shape11
+        shape12 shape13 shape14 shape15 shape16 shape17 shape18 shape19 shape20 shape21 shape22 shape23
+        pon0_0 pon0_1 pon0_2 pon0_3 pon0_4 pon0_5 pon0_6 pon0_7
+        poff0_0 poff0_1 poff0_2 poff0_3 poff0_4 poff0_5 poff0_6 poff0_7
+        non0_0 non0_1 non0_2 non0_3 non0_4 non0_5 non0_6 non0_7
+        noff0_0 noff0_1 noff0_2 noff0_3 noff0_4 noff0_5 noff0_6 rest0
+        pon1_0 pon1_1 pon1_2 pon1_3 pon1_4 pon1_5 pon1_6 pon1_7
+        poff1_0 poff1_1 poff1_2 poff1_3 poff1_4 poff1_5 poff1_6 poff1_7
+        non1_0 non1_1 non1_2 non1_3 non1_4 non1_5 non1_6 non1_7
+        noff1_0 noff1_1 noff1_2 noff1_3 noff1_4 noff1_5 noff1_6 rest1
+        pon2_0 pon2_1 pon2_2 pon2_3 pon2_4 pon2_5 pon2_6 pon2_7
+        poff2_0 poff2_1 poff2_2 poff2_3 poff2_4 poff2_5 poff2_6 poff2_7
+        non2_0 non2_1 non2_2 non2_3 non2_4 non2_5 non2_6 non2_7
+        noff2_0 noff2_1 noff2_2 noff2_3 noff2_4 noff2_5 noff2_6 rest2
+        vddc vss combiner

* bias and window-stack PA
Xbias    bias_en vbn vbp vdd vss bias
Xpa      vbn vbp pa_out vddc vdd vss
+        pon0_0 pon0_1 pon0_2 pon0_3 pon0_4 pon0_5 pon0_6 pon0_7
+        poff0_0 poff0_1 poff0_2 poff0_3 poff0_4 poff0_5 poff0_6 poff0_7
+        non0_0 non0_1 non0_2 non0_3 non0_4 non0_5 non0_6 non0_7
+        noff0_0 noff0_1 noff0_2 noff0_3 noff0_4 noff0_5 noff0_6 rest0
+        pon1_0 pon1_1 pon1_2 pon1_3 pon1_4 pon1_5 pon1_6 pon1_7
+        poff1_0 poff1_1 poff1_2 poff1_3 poff1_4 poff1_5 poff1_6 poff1_7
+        non1_0 non1_1 non1_2 non1_3 non1_4 non1_5 non1_6 non1_7
+        noff1_0 noff1_1 noff1_2 noff1_3 noff1_4 noff1_5 noff1_6 rest1
+        pon2_0 pon2_1 pon2_2 pon2_3 pon2_4 pon2_5 pon2_6 pon2_7
+        poff2_0 poff2_1 poff2_2 poff2_3 poff2_4 poff2_5 poff2_6 poff2_7
+        non2_0 non2_1 non2_2 non2_3 non2_4 non2_5 non2_6 non2_7
+        noff2_0 noff2_1 noff2_2 noff2_3 noff2_4 noff2_5 noff2_6 rest2 pa

* output network
Xmatch   pa_out rfout vss matching

* supply decoupling
Xdecap   vdd vddc vss bias_en decap

.ends pulser
