* ---------------------------------------------------------------------------
* decap.spice   thick-oxide supply decoupling and vddc filter
* ---------------------------------------------------------------------------

.subckt decap vdd vddc vss

* vdd decoupling
XCVDD   vss  vdd   vss  vss  sg13_hv_nmos  w=10u  l=2u  ng=1  m=3200   $ 4.2 fF/um2 at slow_hot gives 270 pF, short l keeps the channel ESR low

* vddc filter
XRVDDC  vdd  vddc  vss  rsil  w=5u   l=13u  b=0                    $ 20 ohm at typical
XCVDDC  vss  vddc  vss  vss  sg13_hv_nmos  w=10u  l=2u  ng=1  m=3800   $ 320 pF at slow_hot

.ends decap
