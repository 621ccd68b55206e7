* ---------------------------------------------------------------------------
* combiner.spice   edge taps, step lines and window-stack gate buffers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Phase splitter
* ---------------------------------------------------------------------------
* Both branches carry the same edge with equal delay, so either polarity can
* serve a step line without an extra stage. The weak pair keeps the two
* outputs complementary while they cross.
.subckt combiner_split in inv tg sup vss
XNI    inv   in    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XPI    inv   in    sup   sup   sg13_lv_pmos  w=1.6u   l=0.13u  ng=1
XNT    in    sup   tg    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XPT    in    vss   tg    sup   sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ sets the branch delay equal to the inverter's
XNK1   tg    inv   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XPK1   tg    inv   sup   sup   sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XNK2   inv   tg    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XPK2   inv   tg    sup   sup   sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
.ends combiner_split

* ---------------------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------------------
.subckt combiner_inv a y sup vss wn=1u wp=1.6u ng=1
XN     y     a     vss   vss   sg13_lv_nmos  w={wn}   l=0.13u  ng={ng}
XP     y     a     sup   sup   sg13_lv_pmos  w={wp}   l=0.13u  ng={ng}
.ends combiner_inv

* ---------------------------------------------------------------------------
* NAND2, output stage of every gate buffer
* ---------------------------------------------------------------------------
* a is the step and b the static select. The step device sits at the output
* so that every buffer switches through the same device whatever its select.
.subckt combiner_nand a b y sup vss wn=2u wp=2u ng=1
XPA    y     a     sup   sup   sg13_lv_pmos  w={wp}   l=0.13u  ng={ng}
XPB    y     b     sup   sup   sg13_lv_pmos  w={wp}   l=0.13u  ng={ng}
XNA    y     a     mid   vss   sg13_lv_nmos  w={wn}   l=0.13u  ng={ng}
XNB    mid   b     vss   vss   sg13_lv_nmos  w={wn}   l=0.13u  ng={ng}
.ends combiner_nand

* ---------------------------------------------------------------------------
* Taps
* ---------------------------------------------------------------------------
* Every tap is the same level shifter, so no chain edge passes a gate in the
* reservoir domain. A rising edge (even tap) switches it through a
* common-source NMOS and a falling edge (odd tap) through a common-gate NMOS
* whose gate sits on the odd reservoir. Both trip about one threshold from
* mid-swing, so fall drops at the same point of either edge. The other side
* restores the latch on the return wave.
.subckt combiner_tap_even e r line vddc vss
XNS    fall  e     vss   vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1   $ with XNG about 20 fF of load on the chain edge
XNG    rise  r     e     vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
XPS    fall  rise  vddc  vddc  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1   $ weak, so the NMOS wins within a few ps
XPR    rise  fall  vddc  vddc  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XB     fall  fb    vddc  vss   combiner_inv  wn=1u   wp=2u
XS     fb    inv   tg    vddc  vss   combiner_split
XL1    inv   mid   vddc  vss   combiner_inv  wn=1u   wp=2u            $ P/N set so odd and even lines match at every corner
XLD    tg    dummy vddc  vss   combiner_inv  wn=1u   wp=2u
XL2    mid   line  vddc  vss   combiner_inv  wn=6u   wp=14u   ng=3    $ 9 buffer inputs and 20 fF of wire
Cline  line  vss   20f                                                 $ wire to three slices
.ends combiner_tap_even

* Even lines fall and odd lines rise at the gate buffers, so the odd tap takes
* the other branch of the splitter. The branch left over carries an equal
* dummy load.
.subckt combiner_tap_odd e r line vddc vss
XNG    fall  r     e     vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
XNS    rise  e     vss   vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
XPS    fall  rise  vddc  vddc  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XPR    rise  fall  vddc  vddc  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XB     fall  fb    vddc  vss   combiner_inv  wn=1u   wp=2u
XS     fb    inv   tg    vddc  vss   combiner_split
XL1    tg    mid   vddc  vss   combiner_inv  wn=1u   wp=2u
XLD    inv   dummy vddc  vss   combiner_inv  wn=1u   wp=2u
XL2    mid   line  vddc  vss   combiner_inv  wn=6u   wp=14u   ng=3
Cline  line  vss   20f
.ends combiner_tap_odd

* ---------------------------------------------------------------------------
* Gate buffers of one window stack gate
* ---------------------------------------------------------------------------
* Sized for a fan-out of 1.5 into a stack gate of weight k: NMOS gates of
* 6u and PMOS gates of 12u per unit of k, which is the slice weight. Each
* device has two fingers per unit of k, so that the weight-1 buffers share
* their drains like the wider ones. With a single finger their unshared drain
* junction made the weight-1 gates about 16 ps late at slow_hot.
.subckt combiner_nbuf line sel gate vddc vss k=1
XI     line  a     vddc  vss   combiner_inv   wn={1u*k}  wp={1.6u*k}  ng={2*k}
XN     a     sel   gate  vddc  vss  combiner_nand  wn={2u*k}  wp={2u*k}  ng={2*k}
.ends combiner_nbuf

.subckt combiner_pbuf line sel gate vddc vss k=1
XI     line  a     vddc  vss   combiner_inv   wn={2u*k}  wp={3.2u*k}  ng={2*k}
XN     a     sel   gate  vddc  vss  combiner_nand  wn={4u*k}  wp={4u*k}  ng={2*k}
.ends combiner_pbuf

* Disabled sub-pulse: the select of the pull-down window before it follows
* the next odd line, so that window closes one step later and the drive node
* is never left floating. With the sub-pulse enabled the select stays high.
.subckt combiner_select line off sel vddc vss k=1
XI     line  a     vddc  vss   combiner_inv   wn={1u*k}  wp={1.6u*k}  ng={2*k}
XN     a     off   sel   vddc  vss  combiner_nand  wn={1u*k}  wp={1u*k}  ng={2*k}
.ends combiner_select

* ---------------------------------------------------------------------------
* One slice of gate buffers, weight k
* ---------------------------------------------------------------------------
* Every step line carries three equal inputs in each slice: even lines a
* pull-up turn-on, a pull-down turn-off and a dummy select, odd lines a
* pull-up turn-off, a pull-down turn-on and the select of the sub-pulse.
.subckt combiner_slice l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7
+ pon0 pon1 pon2 pon3 pon4 pon5 pon6 pon7
+ poff0 poff1 poff2 poff3 poff4 poff5 poff6 poff7
+ non0 non1 non2 non3 non4 non5 non6 non7
+ noff0 noff1 noff2 noff3 noff4 noff5 noff6 rest
+ vddc vss k=1 down=1

* shape bits, inverted for the selects
XV0    sh0   off0  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV1    sh1   off1  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV2    sh2   off2  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV3    sh3   off3  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV4    sh4   off4  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV5    sh5   off5  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV6    sh6   off6  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u
XV7    sh7   off7  vddc  vss   combiner_inv  wn=0.3u  wp=0.5u

* pull-up turn-on, held off by a cleared shape bit
XPON0  l0    sh0   pon0  vddc  vss  combiner_pbuf  k={k}
XPON1  l2    sh1   pon1  vddc  vss  combiner_pbuf  k={k}
XPON2  l4    sh2   pon2  vddc  vss  combiner_pbuf  k={k}
XPON3  l6    sh3   pon3  vddc  vss  combiner_pbuf  k={k}
XPON4  l8    sh4   pon4  vddc  vss  combiner_pbuf  k={k}
XPON5  l10   sh5   pon5  vddc  vss  combiner_pbuf  k={k}
XPON6  l12   sh6   pon6  vddc  vss  combiner_pbuf  k={k}
XPON7  l14   sh7   pon7  vddc  vss  combiner_pbuf  k={k}

* pull-up turn-off
XPOF0  l1    vddc  poff0 vddc  vss  combiner_pbuf  k={k}
XPOF1  l3    vddc  poff1 vddc  vss  combiner_pbuf  k={k}
XPOF2  l5    vddc  poff2 vddc  vss  combiner_pbuf  k={k}
XPOF3  l7    vddc  poff3 vddc  vss  combiner_pbuf  k={k}
XPOF4  l9    vddc  poff4 vddc  vss  combiner_pbuf  k={k}
XPOF5  l11   vddc  poff5 vddc  vss  combiner_pbuf  k={k}
XPOF6  l13   vddc  poff6 vddc  vss  combiner_pbuf  k={k}
XPOF7  l15   vddc  poff7 vddc  vss  combiner_pbuf  k={k}

* pull-down turn-on, scaled like the stacks
XNON0  l1    vddc  non0  vddc  vss  combiner_nbuf  k={k*down}
XNON1  l3    vddc  non1  vddc  vss  combiner_nbuf  k={k*down}
XNON2  l5    vddc  non2  vddc  vss  combiner_nbuf  k={k*down}
XNON3  l7    vddc  non3  vddc  vss  combiner_nbuf  k={k*down}
XNON4  l9    vddc  non4  vddc  vss  combiner_nbuf  k={k*down}
XNON5  l11   vddc  non5  vddc  vss  combiner_nbuf  k={k*down}
XNON6  l13   vddc  non6  vddc  vss  combiner_nbuf  k={k*down}
XNON7  l15   vddc  non7  vddc  vss  combiner_nbuf  k={k*down}

* selects of the pull-down turn-off, one per sub-pulse
XSEL0  l1    off0  sel0  vddc  vss  combiner_select  k={k}
XSEL1  l3    off1  sel1  vddc  vss  combiner_select  k={k}
XSEL2  l5    off2  sel2  vddc  vss  combiner_select  k={k}
XSEL3  l7    off3  sel3  vddc  vss  combiner_select  k={k}
XSEL4  l9    off4  sel4  vddc  vss  combiner_select  k={k}
XSEL5  l11   off5  sel5  vddc  vss  combiner_select  k={k}
XSEL6  l13   off6  sel6  vddc  vss  combiner_select  k={k}
XSEL7  l15   off7  sel7  vddc  vss  combiner_select  k={k}

* rest device, and pull-down turn-off scaled like the stacks
XREST  l0    sel0  rest  vddc  vss  combiner_nbuf  k={k}
XNOF0  l2    sel1  noff0 vddc  vss  combiner_nbuf  k={k*down}
XNOF1  l4    sel2  noff1 vddc  vss  combiner_nbuf  k={k*down}
XNOF2  l6    sel3  noff2 vddc  vss  combiner_nbuf  k={k*down}
XNOF3  l8    sel4  noff3 vddc  vss  combiner_nbuf  k={k*down}
XNOF4  l10   sel5  noff4 vddc  vss  combiner_nbuf  k={k*down}
XNOF5  l12   sel6  noff5 vddc  vss  combiner_nbuf  k={k*down}
XNOF6  l14   sel7  noff6 vddc  vss  combiner_nbuf  k={k*down}

* dummy inputs, the third on even lines
XD0    l0    vddc  d0    vddc  vss  combiner_select  k={k}
XD2    l2    vddc  d2    vddc  vss  combiner_select  k={k}
XD4    l4    vddc  d4    vddc  vss  combiner_select  k={k}
XD6    l6    vddc  d6    vddc  vss  combiner_select  k={k}
XD8    l8    vddc  d8    vddc  vss  combiner_select  k={k}
XD10   l10   vddc  d10   vddc  vss  combiner_select  k={k}
XD12   l12   vddc  d12   vddc  vss  combiner_select  k={k}
XD14   l14   vddc  d14   vddc  vss  combiner_select  k={k}

.ends combiner_slice

* ---------------------------------------------------------------------------
* Combiner
* ---------------------------------------------------------------------------
.subckt combiner e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ r0 r1 r2 r3 r4 r5 r6 r7
+ sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7 sh8 sh9 sh10 sh11
+ sh12 sh13 sh14 sh15 sh16 sh17 sh18 sh19 sh20 sh21 sh22 sh23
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
+ vddc vss

* taps, each pair of edges on the reservoir of its odd unit
XT0    e0    r0    l0    vddc  vss  combiner_tap_even
XT1    e1    r0    l1    vddc  vss  combiner_tap_odd
XT2    e2    r1    l2    vddc  vss  combiner_tap_even
XT3    e3    r1    l3    vddc  vss  combiner_tap_odd
XT4    e4    r2    l4    vddc  vss  combiner_tap_even
XT5    e5    r2    l5    vddc  vss  combiner_tap_odd
XT6    e6    r3    l6    vddc  vss  combiner_tap_even
XT7    e7    r3    l7    vddc  vss  combiner_tap_odd
XT8    e8    r4    l8    vddc  vss  combiner_tap_even
XT9    e9    r4    l9    vddc  vss  combiner_tap_odd
XT10   e10   r5    l10   vddc  vss  combiner_tap_even
XT11   e11   r5    l11   vddc  vss  combiner_tap_odd
XT12   e12   r6    l12   vddc  vss  combiner_tap_even
XT13   e13   r6    l13   vddc  vss  combiner_tap_odd
XT14   e14   r7    l14   vddc  vss  combiner_tap_even
XT15   e15   r7    l15   vddc  vss  combiner_tap_odd
Ce16   e16   vss   20f                                                 $ tap load, so the end dummy switches like the units

* slices, weights 1, 2 and 4; slice k takes bit k of every sub-pulse's level.
* Slice 0 drives the doubled pull-down stacks of its PA slice.
XB0    l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+      sh0 sh3 sh6 sh9 sh12 sh15 sh18 sh21
+      pon0_0 pon0_1 pon0_2 pon0_3 pon0_4 pon0_5 pon0_6 pon0_7
+      poff0_0 poff0_1 poff0_2 poff0_3 poff0_4 poff0_5 poff0_6 poff0_7
+      non0_0 non0_1 non0_2 non0_3 non0_4 non0_5 non0_6 non0_7
+      noff0_0 noff0_1 noff0_2 noff0_3 noff0_4 noff0_5 noff0_6 rest0
+      vddc vss combiner_slice k=1 down=2
XB1    l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+      sh1 sh4 sh7 sh10 sh13 sh16 sh19 sh22
+      pon1_0 pon1_1 pon1_2 pon1_3 pon1_4 pon1_5 pon1_6 pon1_7
+      poff1_0 poff1_1 poff1_2 poff1_3 poff1_4 poff1_5 poff1_6 poff1_7
+      non1_0 non1_1 non1_2 non1_3 non1_4 non1_5 non1_6 non1_7
+      noff1_0 noff1_1 noff1_2 noff1_3 noff1_4 noff1_5 noff1_6 rest1
+      vddc vss combiner_slice k=2
XB2    l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+      sh2 sh5 sh8 sh11 sh14 sh17 sh20 sh23
+      pon2_0 pon2_1 pon2_2 pon2_3 pon2_4 pon2_5 pon2_6 pon2_7
+      poff2_0 poff2_1 poff2_2 poff2_3 poff2_4 poff2_5 poff2_6 poff2_7
+      non2_0 non2_1 non2_2 non2_3 non2_4 non2_5 non2_6 non2_7
+      noff2_0 noff2_1 noff2_2 noff2_3 noff2_4 noff2_5 noff2_6 rest2
+      vddc vss combiner_slice k=4

.ends combiner
