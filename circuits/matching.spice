* ---------------------------------------------------------------------------
* matching.spice   band-pass match from pa_out to 50 ohm
* ---------------------------------------------------------------------------

.subckt matching pa_out rfout vss

* shunt coil
LSHUNT   pa_out  shunt   3n                                 $ DC return for pa_out, sets 22 ohm with the PA capacitors
RSHUNT   shunt   vss     13.7                               $ coil model, Q = 10 at 7.25 GHz

* DC block
XCBLOCK  pa_out  mid     cap_cmim  w=31u    l=31u           $ 1.45 pF

* low-pass step to the antenna
LSERIES  mid     series  1.3n                               $ with the shunt capacitor, 2f0 about 9 dB down
RSERIES  series  rfout   5.92                               $ coil model, Q = 10 at 7.25 GHz
XCSHUNT  rfout   vss     cap_cmim  w=15.8u  l=15.8u         $ 380 fF, plus the pad

.ends matching
