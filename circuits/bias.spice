* ---------------------------------------------------------------------------
* bias.spice   constant-gm bias with start-up and power-down
* ---------------------------------------------------------------------------

* Four short devices in series stand in for one long device. They keep the
* threshold of the PA head and tail at l = 0.13u, so the PA resistances track
* the bias resistor, and they leave the headroom that a long device with its
* lower threshold would take at 1.1 V.

.subckt bias_nstack d g s b w=0.4u ng=1
XM1  d   g  s3  b  sg13_lv_nmos  w={w}  l=0.13u  ng={ng}
XM2  s3  g  s2  b  sg13_lv_nmos  w={w}  l=0.13u  ng={ng}
XM3  s2  g  s1  b  sg13_lv_nmos  w={w}  l=0.13u  ng={ng}
XM4  s1  g  s   b  sg13_lv_nmos  w={w}  l=0.13u  ng={ng}
.ends bias_nstack

.subckt bias_pstack d g s b w=0.8u ng=1
XM1  d   g  s3  b  sg13_lv_pmos  w={w}  l=0.13u  ng={ng}
XM2  s3  g  s2  b  sg13_lv_pmos  w={w}  l=0.13u  ng={ng}
XM3  s2  g  s1  b  sg13_lv_pmos  w={w}  l=0.13u  ng={ng}
XM4  s1  g  s   b  sg13_lv_pmos  w={w}  l=0.13u  ng={ng}
.ends bias_pstack

.subckt bias bias_en vbn vbp vdd vss

* core
XMN1   vbn      vbn      vss      vss  bias_nstack  w=0.4u  ng=1   $ vbn near 0.75 V at 5 uA
XMN2   vbp      vbn      source   vss  bias_nstack  w=1.6u  ng=4   $ K = 4
XMP3   vbn      vbp      vdd      vdd  bias_pstack  w=0.8u  ng=1   $ vdd - vbp near 0.75 V at 5 uA
XMP4   vbp      vbp      vdd      vdd  bias_pstack  w=0.8u  ng=1
XRS    source   vss      vss      rppd  w=0.5u  l=11u  b=3            $ 24 kohm, sets about 5 uA

* boost copy
XMN1B  vbn      vbn      nboost   vss  bias_nstack  w=1.2u  ng=3   $ three core copies for a quarter of the time constant
XMN2B  vbp      vbn      sourceb  vss  bias_nstack  w=4.8u  ng=12
XMP3B  vbn      vbp      pboost   vdd  bias_pstack  w=2.4u  ng=3
XMP4B  vbp      vbp      pboost   vdd  bias_pstack  w=2.4u  ng=3
XRSB   sourceb  rboost   vss      rppd  w=1.5u  l=11u  b=3            $ a third of XRS, same segments
XSW1   nboost   boost    vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2   $ drop of a few mV at the boosted current
XSW2   rboost   boost    vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2
XSW3   pboost   boost_n  vdd      vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=4   $ shared, so both copies see the same drop

* boost window
XMPS   window   bias_en  vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMWS   window   vbn      vss      vss  bias_nstack  w=0.15u ng=1   $ a third of the core current sets the window
XCW    window   vdd      cap_cmim  w=30u  l=30u                    $ 1.35 pF to vdd so a supply ramp opens the window too
XML1   window   boost_n  latch    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XML2   latch    bias_en  vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* boost gate
XMG1   boost_n  window   vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMG2   boost_n  bias_en  vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMG3   boost_n  window   stack    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMG4   stack    bias_en  vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMG5   boost    boost_n  vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMG6   boost    boost_n  vdd      vdd  sg13_lv_pmos  w=0.6u  l=0.26u  ng=1   $ off in standby, l = 0.26u leaks a seventh of 0.13u

* kick window
XMPK   kickwin  bias_en  vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMWK   kickwin  vbn      vss      vss  bias_nstack  w=0.15u ng=1
XCK    kickwin  vdd      cap_cmim  w=10u  l=10u                    $ closes well before the boost window
XMT1   kickoff  kickwin  vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMT2   kickoff  kickwin  vdd      vdd  sg13_lv_pmos  w=0.6u  l=0.26u  ng=1   $ off in standby

* kick re-arm
* The keeper passes a few tens of nA into sense, which the sense stack sinks
* while vbn is up. When the cell collapses after its windows have closed,
* sense rises and rearm_n pulls kickwin back to vdd, so the kick runs again
* until vbn has recovered and XMWK empties kickwin.
XMRS   sense    vbn      vss      vss  bias_nstack  w=0.15u ng=1
XMRK   sense    vbn      vdd      vdd  sg13_lv_pmos  w=0.15u l=32u    ng=1   $ about 30 nA at fast corners while running, 60 nA at slow_cold collapsed
XMRN   rearm_n  sense    vss      vss  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XMRP   rearm_n  sense    vdd      vdd  sg13_lv_pmos  w=0.15u l=0.26u  ng=1   $ off in standby
XMRA   kickwin  rearm_n  vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* start-up
XMK1   push     enb      vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.26u  ng=1   $ XMK2 sets the kick current; off in standby
XMK2   vbn      kickoff  push     vdd  sg13_lv_pmos  w=0.3u  l=1u     ng=1   $ below the boosted cell current, so vbn is not overdriven
XMS1   vbp      vbp      kick     vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1   $ conducts only while vbp is a threshold above vbn
XMS2   kick     bias_en  vbn      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ blocks the diode in standby; narrow, since it leaks into vbn there

* power-down
XMI1   enb      bias_en  vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMI2   enb      bias_en  vdd      vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XMD1   vbn      enb      vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ minimum, only leakage to hold
XMD2   vbp      bias_en  vdd      vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

* decoupling
XCN    vss      vbn      vss      vss  sg13_lv_nmos  w=5u    l=8u     ng=1   $ 0.5 pF, no bias across it in standby
XCP    vdd      vbp      vdd      vdd  sg13_lv_pmos  w=5u    l=8u     ng=1

.ends bias
