* ---------------------------------------------------------------------------
* pa.spice   switched-capacitor class-D PA, slices 1:2:4
* ---------------------------------------------------------------------------

.subckt pa s0 s1 s2 vbn vbp pa_out vdd vss

* ---------------------------------------------------------------------------
* Head, tail and inner rails
* ---------------------------------------------------------------------------
XMHEAD  upper    vbp     vdd    vdd  sg13_lv_pmos  w=400u   l=0.13u  ng=80    $ triode, about 13 ohm with vbp 0.75 V below vdd
XMTAIL  lower    vbn     vss    vss  sg13_lv_nmos  w=160u   l=0.13u  ng=32    $ triode, about 11 ohm with vbn at 0.75 V

* inner rail decoupling
XCUPPER1  upper  vss  cap_cmim  w=57.7u  l=57.7u   $ 5 pF each, 20 pF in all
XCUPPER2  upper  vss  cap_cmim  w=57.7u  l=57.7u
XCLOWER1  lower  vss  cap_cmim  w=57.7u  l=57.7u
XCLOWER2  lower  vss  cap_cmim  w=57.7u  l=57.7u

* ---------------------------------------------------------------------------
* Slice 0, weight 1
* ---------------------------------------------------------------------------
* Every slice carries the full pre-driver of slice 2 and a spare output load, so
* the three paths match in delay by construction.
XMN01   p01      s0      vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1     $ input load fixed for the combiner
XMP01   p01      s0      vdd    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMN02   p02      p01     vss    vss  sg13_lv_nmos  w=1.7u   l=0.13u  ng=2     $ taper of 1.7 keeps edges near 45 ps at typical
XMP02   p02      p01     vdd    vdd  sg13_lv_pmos  w=3.4u   l=0.13u  ng=2
XMN03   p03      p02     vss    vss  sg13_lv_nmos  w=2.9u   l=0.13u  ng=3
XMP03   p03      p02     vdd    vdd  sg13_lv_pmos  w=5.8u   l=0.13u  ng=3
XMN04   p04      p03     vss    vss  sg13_lv_nmos  w=4.9u   l=0.13u  ng=5
XMP04   p04      p03     vdd    vdd  sg13_lv_pmos  w=9.8u   l=0.13u  ng=5
XMN05   p05      p04     vss    vss  sg13_lv_nmos  w=8.3u   l=0.13u  ng=8
XMP05   p05      p04     vdd    vdd  sg13_lv_pmos  w=16.6u  l=0.13u  ng=8
XMN06   p06      p05     vss    vss  sg13_lv_nmos  w=14u    l=0.13u  ng=14
XMP06   p06      p05     vdd    vdd  sg13_lv_pmos  w=28u    l=0.13u  ng=14
XMN07   p07      p06     vss    vss  sg13_lv_nmos  w=24u    l=0.13u  ng=24
XMP07   p07      p06     vdd    vdd  sg13_lv_pmos  w=48u    l=0.13u  ng=24

XMN0    drive0   p07     lower  vss  sg13_lv_nmos  w=10u    l=0.13u  ng=5
XMP0    drive0   p07     upper  vdd  sg13_lv_pmos  w=19u    l=0.13u  ng=8
XMN0S   spare0   p07     vss    vss  sg13_lv_nmos  w=30u    l=0.13u  ng=15    $ spare load up to four units
XMP0S   spare0   p07     vdd    vdd  sg13_lv_pmos  w=57u    l=0.13u  ng=23
XC0     drive0   pa_out  cap_cmim  w=9.7u  l=9.7u   $ 143 fF unit

* ---------------------------------------------------------------------------
* Slice 1, weight 2
* ---------------------------------------------------------------------------
XMN11   p11      s1      vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1     $ input load fixed for the combiner
XMP11   p11      s1      vdd    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMN12   p12      p11     vss    vss  sg13_lv_nmos  w=1.7u   l=0.13u  ng=2
XMP12   p12      p11     vdd    vdd  sg13_lv_pmos  w=3.4u   l=0.13u  ng=2
XMN13   p13      p12     vss    vss  sg13_lv_nmos  w=2.9u   l=0.13u  ng=3
XMP13   p13      p12     vdd    vdd  sg13_lv_pmos  w=5.8u   l=0.13u  ng=3
XMN14   p14      p13     vss    vss  sg13_lv_nmos  w=4.9u   l=0.13u  ng=5
XMP14   p14      p13     vdd    vdd  sg13_lv_pmos  w=9.8u   l=0.13u  ng=5
XMN15   p15      p14     vss    vss  sg13_lv_nmos  w=8.3u   l=0.13u  ng=8
XMP15   p15      p14     vdd    vdd  sg13_lv_pmos  w=16.6u  l=0.13u  ng=8
XMN16   p16      p15     vss    vss  sg13_lv_nmos  w=14u    l=0.13u  ng=14
XMP16   p16      p15     vdd    vdd  sg13_lv_pmos  w=28u    l=0.13u  ng=14
XMN17   p17      p16     vss    vss  sg13_lv_nmos  w=24u    l=0.13u  ng=24
XMP17   p17      p16     vdd    vdd  sg13_lv_pmos  w=48u    l=0.13u  ng=24

XMN1    drive1   p17     lower  vss  sg13_lv_nmos  w=20u    l=0.13u  ng=10
XMP1    drive1   p17     upper  vdd  sg13_lv_pmos  w=38u    l=0.13u  ng=16
XMN1S   spare1   p17     vss    vss  sg13_lv_nmos  w=20u    l=0.13u  ng=10
XMP1S   spare1   p17     vdd    vdd  sg13_lv_pmos  w=38u    l=0.13u  ng=16
XC1     drive1   pa_out  cap_cmim  w=9.7u  l=19.4u

* ---------------------------------------------------------------------------
* Slice 2, weight 4
* ---------------------------------------------------------------------------
XMN21   p21      s2      vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1     $ input load fixed for the combiner
XMP21   p21      s2      vdd    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMN22   p22      p21     vss    vss  sg13_lv_nmos  w=1.7u   l=0.13u  ng=2
XMP22   p22      p21     vdd    vdd  sg13_lv_pmos  w=3.4u   l=0.13u  ng=2
XMN23   p23      p22     vss    vss  sg13_lv_nmos  w=2.9u   l=0.13u  ng=3
XMP23   p23      p22     vdd    vdd  sg13_lv_pmos  w=5.8u   l=0.13u  ng=3
XMN24   p24      p23     vss    vss  sg13_lv_nmos  w=4.9u   l=0.13u  ng=5
XMP24   p24      p23     vdd    vdd  sg13_lv_pmos  w=9.8u   l=0.13u  ng=5
XMN25   p25      p24     vss    vss  sg13_lv_nmos  w=8.3u   l=0.13u  ng=8
XMP25   p25      p24     vdd    vdd  sg13_lv_pmos  w=16.6u  l=0.13u  ng=8
XMN26   p26      p25     vss    vss  sg13_lv_nmos  w=14u    l=0.13u  ng=14
XMP26   p26      p25     vdd    vdd  sg13_lv_pmos  w=28u    l=0.13u  ng=14
XMN27   p27      p26     vss    vss  sg13_lv_nmos  w=24u    l=0.13u  ng=24
XMP27   p27      p26     vdd    vdd  sg13_lv_pmos  w=48u    l=0.13u  ng=24

XMN2    drive2   p27     lower  vss  sg13_lv_nmos  w=40u    l=0.13u  ng=20    $ 15 ohm at typical, 10 ohm for all slices
XMP2    drive2   p27     upper  vdd  sg13_lv_pmos  w=76u    l=0.13u  ng=30    $ 1.9:1 gives the least gate for the summed on-resistance
XC2     drive2   pa_out  cap_cmim  w=9.7u  l=38.8u

.ends pa
