* ---------------------------------------------------------------------------
* combiner.spice   edge combiner, shape gating and output trees
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Pair cell
* ---------------------------------------------------------------------------
.subckt combiner_pair a b r xo vddc vss

* edge taps on the odd reservoir, threshold near V_res/2
XNA1   an    a     vss   vss   sg13_lv_nmos  w=1u   l=0.13u  ng=1
XPA1   an    a     r     r     sg13_lv_pmos  w=1u   l=0.13u  ng=1
XNA2   ap    an    vss   vss   sg13_lv_nmos  w=1u   l=0.13u  ng=1
XPA2   ap    an    r     r     sg13_lv_pmos  w=1u   l=0.13u  ng=1
XNB1   bn    b     vss   vss   sg13_lv_nmos  w=1u   l=0.13u  ng=1
XPB1   bn    b     r     r     sg13_lv_pmos  w=1u   l=0.13u  ng=1
XNB2   bp    bn    vss   vss   sg13_lv_nmos  w=1u   l=0.13u  ng=1
XPB2   bp    bn    r     r     sg13_lv_pmos  w=1u   l=0.13u  ng=1

* level shifters; each passes a single step per burst, so only its
* delay matters. The start path takes the raw edge and the end path the tap,
* which leaves a window near 90 ps at typical.
XLA1   afn   a     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ raw edge, trips near V_res/2
XLA2   afp   an    vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
XLA3   afn   afp   vddc  vddc  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XLA4   afp   afn   vddc  vddc  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XLB1   bfn   bp    vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=1
XLB2   bfp   bn    vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=1   $ wide against the 0.3u keeper, end edge fast
XLB3   bfn   bfp   vddc  vddc  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XLB4   bfp   bfn   vddc  vddc  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* pulse from the two fast edges: afn falls at the start, bfp at the end
XNS    as    afn   vss   vss   sg13_lv_nmos  w=1u      l=0.13u  ng=1
XPS    as    afn   vddc  vddc  sg13_lv_pmos  w=2u        l=0.13u  ng=1
XAND   as    bfp   xn    vddc  vss   combiner_nand2  wn=2u  wp=2u
XNX    xo    xn    vss   vss   sg13_lv_nmos  w=1.5u     l=0.13u  ng=1
XPX    xo    xn    vddc  vddc  sg13_lv_pmos  w=3u        l=0.13u  ng=1

.ends combiner_pair

* ---------------------------------------------------------------------------
* Symmetric gates
* ---------------------------------------------------------------------------
.subckt combiner_nand2 a b y vddc vss wn=2u wp=2u
XPA    y     a     vddc  vddc  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XPB    y     b     vddc  vddc  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XNAB1  sab   b     vss   vss   sg13_lv_nmos  w={wn}  l=0.13u  ng=1
XNAB2  y     a     sab   vss   sg13_lv_nmos  w={wn}  l=0.13u  ng=1
XNBA1  sba   a     vss   vss   sg13_lv_nmos  w={wn}  l=0.13u  ng=1
XNBA2  y     b     sba   vss   sg13_lv_nmos  w={wn}  l=0.13u  ng=1
.ends combiner_nand2

.subckt combiner_nor2 a b y vddc vss wn=1u wp=4u
XNA    y     a     vss   vss   sg13_lv_nmos  w={wn}  l=0.13u  ng=1
XNB    y     b     vss   vss   sg13_lv_nmos  w={wn}  l=0.13u  ng=1
XPAB1  sab   b     vddc  vddc  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XPAB2  y     a     sab   vddc  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XPBA1  sba   a     vddc  vddc  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XPBA2  y     b     sba   vddc  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
.ends combiner_nor2

* ---------------------------------------------------------------------------
* One output tree
* ---------------------------------------------------------------------------
.subckt combiner_tree x0 x1 x2 x3 x4 x5 x6 x7 sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7 s vddc vss

* shape gates, small to keep the pair buffers light
XG0    x0    sh0   g0    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG1    x1    sh1   g1    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG2    x2    sh2   g2    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG3    x3    sh3   g3    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG4    x4    sh4   g4    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG5    x5    sh5   g5    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG6    x6    sh6   g6    vddc  vss  combiner_nand2  wn=1u  wp=1u
XG7    x7    sh7   g7    vddc  vss  combiner_nand2  wn=1u  wp=1u

* first level
XL10   g0    g1    t10   vddc  vss  combiner_nand2
XL11   g2    g3    t11   vddc  vss  combiner_nand2
XL12   g4    g5    t12   vddc  vss  combiner_nand2
XL13   g6    g7    t13   vddc  vss  combiner_nand2

* second level
XL20   t10   t11   t20   vddc  vss  combiner_nor2
XL21   t12   t13   t21   vddc  vss  combiner_nor2

* output
XL30   t20   t21   s     vddc  vss  combiner_nand2  wn=3u  wp=3u   $ pre-driver gate and 5 fF of wire

* wire estimates
CG0    g0    vss   1f
CG1    g1    vss   1f
CG2    g2    vss   1f
CG3    g3    vss   1f
CG4    g4    vss   1f
CG5    g5    vss   1f
CG6    g6    vss   1f
CG7    g7    vss   1f
CT10   t10   vss   2f
CT11   t11   vss   2f
CT12   t12   vss   2f
CT13   t13   vss   2f
CT20   t20   vss   3f
CT21   t21   vss   3f

.ends combiner_tree

* ---------------------------------------------------------------------------
* Combiner
* ---------------------------------------------------------------------------
.subckt combiner e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ r0 r1 r2 r3 r4 r5 r6 r7
+ sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7 sh8 sh9 sh10 sh11
+ sh12 sh13 sh14 sh15 sh16 sh17 sh18 sh19 sh20 sh21 sh22 sh23
+ s0 s1 s2 vddc vss

* pair cells
XP0    e0    e1    r0    x0    vddc  vss  combiner_pair
XP1    e2    e3    r1    x1    vddc  vss  combiner_pair
XP2    e4    e5    r2    x2    vddc  vss  combiner_pair
XP3    e6    e7    r3    x3    vddc  vss  combiner_pair
XP4    e8    e9    r4    x4    vddc  vss  combiner_pair
XP5    e10   e11   r5    x5    vddc  vss  combiner_pair
XP6    e12   e13   r6    x6    vddc  vss  combiner_pair
XP7    e14   e15   r7    x7    vddc  vss  combiner_pair

* slice trees
XT0    x0 x1 x2 x3 x4 x5 x6 x7  sh0 sh3 sh6 sh9  sh12 sh15 sh18 sh21  s0  vddc  vss  combiner_tree
XT1    x0 x1 x2 x3 x4 x5 x6 x7  sh1 sh4 sh7 sh10 sh13 sh16 sh19 sh22  s1  vddc  vss  combiner_tree
XT2    x0 x1 x2 x3 x4 x5 x6 x7  sh2 sh5 sh8 sh11 sh14 sh17 sh20 sh23  s2  vddc  vss  combiner_tree

* wire estimates
CX0    x0    vss   3f
CX1    x1    vss   3f
CX2    x2    vss   3f
CX3    x3    vss   3f
CX4    x4    vss   3f
CX5    x5    vss   3f
CX6    x6    vss   3f
CX7    x7    vss   3f

.ends combiner
