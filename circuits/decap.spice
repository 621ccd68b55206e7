* ---------------------------------------------------------------------------
* decap.spice   thick-oxide supply decoupling and vddc header
* ---------------------------------------------------------------------------

.subckt decap vdd vddc vss bias_en

* vdd decoupling
XCVDD   vss     vdd     vss  vss  sg13_hv_nmos  w=10u  l=2u     ng=1   m=3200   $ 4.2 fF/um2 at slow_hot gives 270 pF, short l keeps the channel ESR low

* vddc header drive
XMPI    header  bias_en vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMNI    header  bias_en mid  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1           $ stacked, since it holds off the full supply in standby
XMNS    mid     bias_en vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1

* vddc header
* In standby vddc is left to settle where the header's leakage meets the
* combiner's, which stays below about 25 nW at fast_hot. Every combiner input
* then rests at vss or vdd, so a low vddc costs no crossover current.
XMPH    vddc    header  vdd  vdd  sg13_lv_pmos  w=50u  l=0.26u  ng=10           $ about 120 ohm at slow_hot; l = 0.26u leaks a seventh of 0.13u when off

* vddc decoupling
XCVDDC  vss     vddc    vss  vss  sg13_hv_nmos  w=10u  l=2u     ng=1   m=3800   $ 320 pF at slow_hot

.ends decap
