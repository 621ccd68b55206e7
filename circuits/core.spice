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
XCR1    res  vss   cap_cmim  w=22u     l=22u                      $ C_R 2.39 pF in four MIMs, 0.52 of C_tot
XCR2    res  vss   cap_cmim  w=22u     l=22u
XCR3    res  vss   cap_cmim  w=22u     l=22u
XCR4    res  vss   cap_cmim  w=11.5u   l=11.5u
XMR     res  rchg_n vdd vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1    $ C_R to 0.1 LSB in three 50 MHz cycles; drain adds 0.7 fF from vdd
Cres    res  vss   10f                                             $ wire estimate, unit and switch landings

* fine bits, one minimum MIM each
XC0     n0   vss   cap_cmim  w=1.14u   l=1.14u  m=1
XC1     n1   vss   cap_cmim  w=1.14u   l=1.14u  m=2
XC2     n2   vss   cap_cmim  w=1.14u   l=1.14u  m=4
XC3     n3   vss   cap_cmim  w=1.14u   l=1.14u  m=8

* coarse bits, 4 by 4 blocks of fine cells
XC4     n4   vss   cap_cmim  w=1.14u   l=1.14u  m=16
XC5     n5   vss   cap_cmim  w=1.14u   l=1.14u  m=32
XC6     n6   vss   cap_cmim  w=1.14u   l=1.14u  m=64
XC7     n7   vss   cap_cmim  w=1.14u   l=1.14u  m=128
XC8     n8   vss   cap_cmim  w=1.14u   l=1.14u  m=256
XC9     n9   vss   cap_cmim  w=1.14u   l=1.14u  m=512

* carry trims: each covers the fixed switch and landing charge of the bits
* below it, so every carry steps forward
XT3     n3   vss   cap_cmim  w=1.14u   l=1.14u                     $ 2.1 fF, carry 7/8 fell to 0 at fast_cold
XT4     n4   vss   cap_cmim  w=1.72u   l=1.72u                     $ 4.7 fF
XT5     n5   vss   cap_cmim  w=2.60u   l=2.60u                     $ 10.6 fF, every carry 0.5 LSB or more at bcs
XT6     n6   vss   cap_cmim  w=3.78u   l=3.78u                     $ 22.0 fF
XT7     n7   vss   cap_cmim  w=5.42u   l=5.42u                     $ 44.9 fF
XT8     n8   vss   cap_cmim  w=7.70u   l=7.70u                     $ 90.2 fF
XT9     n9   vss   cap_cmim  w=10.93u  l=10.93u                    $ 181 fF

* node landings, 0.3 fF fixed plus 0.05 fF per fine cell
Cn0     n0   vss   0.35f
Cn1     n1   vss   0.4f
Cn2     n2   vss   0.5f
Cn3     n3   vss   0.7f
Cn4     n4   vss   1.1f
Cn5     n5   vss   1.9f
Cn6     n6   vss   3.5f
Cn7     n7   vss   6.7f
Cn8     n8   vss   13.1f
Cn9     n9   vss   25.9f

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
