* ---------------------------------------------------------------------------
* core.spice   delay unit with its divider and reservoir
* ---------------------------------------------------------------------------

.subckt core in out vdd vss
+ pu_n0 pu_n1 pu_n2 pu_n3 pu_n4 pu_n5 pu_n6 pu_n7 pu_n8 pu_n9
+ pd0   pd1   pd2   pd3   pd4   pd5   pd6   pd7   pd8   pd9
+ rchg_n share share_n res

* delay unit
XMN     out  in    vss  vss  sg13_lv_nmos  w=16u   l=0.18u  ng=8    $ 2.9 um2 gate for 1 % delay sigma at 0.85 V
XMP     out  in    res  res  sg13_lv_pmos  w=32u   l=0.18u  ng=16   $ 2:1 for equal edges; well on res keeps vdd off the unit

* reservoir
XCR1    res  vss   cap_cmim  w=21.61u  l=21.61u                   $ C_R 3.15 pF, 0.49 of the MIM on res and the divider
XCR2    res  vss   cap_cmim  w=21.61u  l=21.61u
XCR3    res  vss   cap_cmim  w=21.61u  l=21.61u
XCR4    res  vss   cap_cmim  w=21.61u  l=21.61u
XCR5    res  vss   cap_cmim  w=1.15u   l=1.15u  m=155             $ array cells around the fine columns, whose stripes then face divider nodes only
XMR     res  rchg_n vdd vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1    $ C_R to 0.1 LSB in three 50 MHz cycles; drain adds 0.7 fF from vdd

* fine bits, one smallest square MIM each (1.30 um2 or more)
XC0     n0   vss   cap_cmim  w=1.15u   l=1.15u  m=1
XC1     n1   vss   cap_cmim  w=1.15u   l=1.15u  m=2
XC2     n2   vss   cap_cmim  w=1.15u   l=1.15u  m=4
XC3     n3   vss   cap_cmim  w=1.15u   l=1.15u  m=8

* coarse bits, units of 16 fine cells
XC4     n4   vss   cap_cmim  w=1.15u   l=1.15u  m=16
XC5     n5   vss   cap_cmim  w=1.15u   l=1.15u  m=32
XC6     n6   vss   cap_cmim  w=1.15u   l=1.15u  m=64
XC7     n7   vss   cap_cmim  w=1.15u   l=1.15u  m=128
XC8     n8   vss   cap_cmim  w=1.15u   l=1.15u  m=256
XC9     n9   vss   cap_cmim  w=1.15u   l=1.15u  m=512

* carry trims, each sized for a carry of about 0.57 LSB at fast_cold, where
* the MIM shrinks by 0.9 and the node wiring and junctions do not
XT2     n2   vss   cap_cmim  w=1.15u   l=1.15u                     $ smallest MIM, carry 3/4 short without it
XT3     n3   vss   cap_cmim  w=1.31u   l=2.90u                     $ 6.04 fF, over two rows of its column
XT4     n4   vss   cap_cmim  w=1.50u   l=6.04u                     $ 14.2 fF, over four rows of its column
XT5     n5   vss   cap_cmim  w=4.365u  l=4.365u                    $ 29.3 fF
XT6     n6   vss   cap_cmim  w=6.39u   l=6.39u                     $ 62.3 fF
XT7     n7   vss   cap_cmim  w=9.205u  l=9.205u                    $ 129 fF
XT8     n8   vss   cap_cmim  w=13.16u  l=13.16u                    $ 262 fF
XT9     n9   vss   cap_cmim  w=18.515u l=18.515u                   $ 517 fF

* plate switches, minimum up to bit 6
XPU0    n0   pu_n0 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU1    n1   pu_n1 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU2    n2   pu_n2 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU3    n3   pu_n3 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU4    n4   pu_n4 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU5    n5   pu_n5 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU6    n6   pu_n6 vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XPU7    n7   pu_n7 vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1    $ 0.27 pF in 20 ns
XPU8    n8   pu_n8 vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XPU9    n9   pu_n9 vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XPD0    n0   pd0   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD1    n1   pd1   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD2    n2   pd2   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD3    n3   pd3   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD4    n4   pd4   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD5    n5   pd5   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD6    n6   pd6   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD7    n7   pd7   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XPD8    n8   pd8   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XPD9    n9   pd9   vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1

* share switches, transmission gates with the well on res
XSN0    n0   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN1    n1   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN2    n2   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN3    n3   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN4    n4   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN5    n5   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN6    n6   share   res  vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XSN7    n7   share   res  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XSN8    n8   share   res  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XSN9    n9   share   res  vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ 1.1 pF to 0.1 LSB in 40 ns at slow_cold
XSP0    n0   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP1    n1   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP2    n2   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP3    n3   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP4    n4   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP5    n5   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP6    n6   share_n res  res  sg13_lv_pmos  w=0.15u l=0.13u  ng=1
XSP7    n7   share_n res  res  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XSP8    n8   share_n res  res  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XSP9    n9   share_n res  res  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1

.ends core
