* ---------------------------------------------------------------------------
* chain.spice   launch buffer, dummy cores and sixteen delay units
* ---------------------------------------------------------------------------

* line driver, one for each divider control line
.subckt linedrv a y vdd vss
XMN1  mid  a    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ light load on the sequencer's cell
XMP1  mid  a    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN2  y    mid  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ 0.2 pF line in about 150 ps
XMP2  y    mid  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
.ends linedrv

.subckt chain fire e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
+ pu_n0 pu_n1 pu_n2 pu_n3 pu_n4 pu_n5 pu_n6 pu_n7
+ pu_n8 pu_n9 pd0 pd1 pd2 pd3 pd4 pd5
+ pd6 pd7 pd8 pd9 rchg_n share share_n

* launch buffer
XLN1  lb   fire vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XLP1  lb   fire vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XLN2  din  lb   vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=3   $ drives the front dummy's 0.15 pF gate
XLP2  din  lb   vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=6

* divider control lines, doubled twice to keep the sequencer's outputs true
XDpu_n0    pu_n0    pu_n0_b  vdd vss  linedrv
XDpu_n1    pu_n1    pu_n1_b  vdd vss  linedrv
XDpu_n2    pu_n2    pu_n2_b  vdd vss  linedrv
XDpu_n3    pu_n3    pu_n3_b  vdd vss  linedrv
XDpu_n4    pu_n4    pu_n4_b  vdd vss  linedrv
XDpu_n5    pu_n5    pu_n5_b  vdd vss  linedrv
XDpu_n6    pu_n6    pu_n6_b  vdd vss  linedrv
XDpu_n7    pu_n7    pu_n7_b  vdd vss  linedrv
XDpu_n8    pu_n8    pu_n8_b  vdd vss  linedrv
XDpu_n9    pu_n9    pu_n9_b  vdd vss  linedrv
XDpd0      pd0      pd0_b  vdd vss  linedrv
XDpd1      pd1      pd1_b  vdd vss  linedrv
XDpd2      pd2      pd2_b  vdd vss  linedrv
XDpd3      pd3      pd3_b  vdd vss  linedrv
XDpd4      pd4      pd4_b  vdd vss  linedrv
XDpd5      pd5      pd5_b  vdd vss  linedrv
XDpd6      pd6      pd6_b  vdd vss  linedrv
XDpd7      pd7      pd7_b  vdd vss  linedrv
XDpd8      pd8      pd8_b  vdd vss  linedrv
XDpd9      pd9      pd9_b  vdd vss  linedrv
XDrchg_n   rchg_n   rchg_n_b  vdd vss  linedrv
XDshare    share    share_b  vdd vss  linedrv
XDshare_n  share_n  share_n_b  vdd vss  linedrv

* line wire estimates, 18 cores at 40 um pitch
CWpu_n0    pu_n0_b  vss  150f
CWpu_n1    pu_n1_b  vss  150f
CWpu_n2    pu_n2_b  vss  150f
CWpu_n3    pu_n3_b  vss  150f
CWpu_n4    pu_n4_b  vss  150f
CWpu_n5    pu_n5_b  vss  150f
CWpu_n6    pu_n6_b  vss  150f
CWpu_n7    pu_n7_b  vss  150f
CWpu_n8    pu_n8_b  vss  150f
CWpu_n9    pu_n9_b  vss  150f
CWpd0      pd0_b  vss  150f
CWpd1      pd1_b  vss  150f
CWpd2      pd2_b  vss  150f
CWpd3      pd3_b  vss  150f
CWpd4      pd4_b  vss  150f
CWpd5      pd5_b  vss  150f
CWpd6      pd6_b  vss  150f
CWpd7      pd7_b  vss  150f
CWpd8      pd8_b  vss  150f
CWpd9      pd9_b  vss  150f
CWrchg_n   rchg_n_b  vss  150f
CWshare    share_b  vss  150f
CWshare_n  share_n_b  vss  150f

* cores; odd reservoirs bias the taps
XDF   din  dfo  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b rdf core
XU0   dfo  e0   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res0 core
XU1   e0   e1   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r0 core
XU2   e1   e2   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res2 core
XU3   e2   e3   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r1 core
XU4   e3   e4   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res4 core
XU5   e4   e5   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r2 core
XU6   e5   e6   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res6 core
XU7   e6   e7   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r3 core
XU8   e7   e8   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res8 core
XU9   e8   e9   vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r4 core
XU10  e9   e10  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res10 core
XU11  e10  e11  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r5 core
XU12  e11  e12  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res12 core
XU13  e12  e13  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r6 core
XU14  e13  e14  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b res14 core
XU15  e14  e15  vdd vss pu_n0_b pu_n1_b pu_n2_b pu_n3_b pu_n4_b pu_n5_b pu_n6_b pu_n7_b pu_n8_b pu_n9_b pd0_b pd1_b pd2_b pd3_b pd4_b pd5_b pd6_b pd7_b pd8_b pd9_b rchg_n_b share_b share_n_b r7 core

* end dummy, the unit alone on U14's reservoir, whose edge is past when it switches
XDEN  e16  e15  vss    vss    sg13_lv_nmos  w=16u   l=0.18u  ng=8    $ same devices as the core's unit
XDEP  e16  e15  res14  res14  sg13_lv_pmos  w=32u   l=0.18u  ng=16

* unit-to-unit wire estimates
CWdfo      dfo  vss  2f
CWe0       e0  vss  2f
CWe1       e1  vss  2f
CWe2       e2  vss  2f
CWe3       e3  vss  2f
CWe4       e4  vss  2f
CWe5       e5  vss  2f
CWe6       e6  vss  2f
CWe7       e7  vss  2f
CWe8       e8  vss  2f
CWe9       e9  vss  2f
CWe10      e10  vss  2f
CWe11      e11  vss  2f
CWe12      e12  vss  2f
CWe13      e13  vss  2f
CWe14      e14  vss  2f
CWe15      e15  vss  2f
CWe16      e16  vss  2f

.ends chain
