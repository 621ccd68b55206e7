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
Xchain   fire e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+        r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
+        pu_n0 pu_n1 pu_n2 pu_n3 pu_n4 pu_n5 pu_n6 pu_n7 pu_n8 pu_n9
+        pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+        rchg_n share share_n chain

* combiner on the filtered branch
Xcomb    e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+        r0 r1 r2 r3 r4 r5 r6 r7
+        shape0 shape1 shape2 shape3 shape4 shape5 shape6 shape7 shape8 shape9 shape10 shape11 shape12 shape13 shape14 shape15 shape16 shape17 shape18 shape19 shape20 shape21 shape22 shape23
+        s0 s1 s2 vddc vss combiner

* bias and power amplifier
Xbias    bias_en vbn vbp vdd vss bias
Xpa      s0 s1 s2 vbn vbp pa_out vdd vss pa

* output network
Xmatch   pa_out rfout vss matching

* supply decoupling
Xdecap   vdd vddc vss decap

.ends pulser
