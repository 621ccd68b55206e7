standby power of the whole pulser, en low and clk stopped

* ---------------------------------------------------------------------------
* standby.sp   whole pulser from power-up with en low and no clk
* ---------------------------------------------------------------------------

.include circuits/chain.spice
.include circuits/pulser.spice
.include build/seq/sequencer.spice

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
* The run starts from zero with uic and a ramped supply, so no operating
* point is solved and none can fall back silently to a transient one. rst_n
* is held low through the ramp and released without a clk edge, which keeps
* every flop in its reset state.
*
* The meter source reads the pin current directly; the drop across the feed
* resistor is far below the simulator's tolerance at microwatt levels.
Vsup     sup      0       pwl(0 0 10n {vdd})
Vmeter   sup      feed    0
Rfeed    feed     vdd     10

Vclk     clk_src  0       0
Rclk     clk_src  clk     100
Vrst     rst_src  0       pwl(0 0 10n 0 11n {vdd})
Rrst     rst_src  rst_n   1k
Ven      en_src   0       0
Ren      en_src   en      1k
Vtrig    trig_src 0       0
Rtrig    trig_src trig    100

Vlo      tie_lo  0       0
Rt0   tie_lo  tune0     1k
Rt1   tie_lo  tune1     1k
Rt2   tie_lo  tune2     1k
Rt3   tie_lo  tune3     1k
Rt4   tie_lo  tune4     1k
Rt5   tie_lo  tune5     1k
Rt6   tie_lo  tune6     1k
Rt7   tie_lo  tune7     1k
Rt8   tie_lo  tune8     1k
Rt9   tie_lo  tune9     1k
Rs0   sup     shape0    1k
Rs1   sup     shape1    1k
Rs2   sup     shape2    1k
Rs3   sup     shape3    1k
Rs4   sup     shape4    1k
Rs5   sup     shape5    1k
Rs6   sup     shape6    1k
Rs7   sup     shape7    1k
Rs8   sup     shape8    1k
Rs9   sup     shape9    1k
Rs10  sup     shape10   1k
Rs11  sup     shape11   1k
Rs12  sup     shape12   1k
Rs13  sup     shape13   1k
Rs14  sup     shape14   1k
Rs15  sup     shape15   1k
Rs16  sup     shape16   1k
Rs17  sup     shape17   1k
Rs18  sup     shape18   1k
Rs19  sup     shape19   1k
Rs20  sup     shape20   1k
Rs21  sup     shape21   1k
Rs22  sup     shape22   1k
Rs23  sup     shape23   1k

Xdut     vdd 0 clk rst_n en trig
+        tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 tune8 tune9
+        shape0 shape1 shape2 shape3 shape4 shape5 shape6 shape7 shape8 shape9 shape10 shape11 shape12 shape13 shape14 shape15 shape16 shape17 shape18 shape19 shape20 shape21 shape22 shape23
+        ready rfout pulser
Xpad     rfout   bondpad
Cpad     rfout   0       60f
Rant     rfout   0       50

* vddc starts at zero behind the open header. The header's leakage falls as
* vddc rises, so this start gives the upper bound of the standby current.
.tran 10n 600n 0 100n uic

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.control
run
rusage time

meas tran istby    avg i(vmeter)     from=300n to=600n
meas tran vpin     avg v(vdd)        from=300n to=600n
meas tran vbn      find v(xdut.vbn)  at=600n
meas tran vres_u7  find v(xdut.r3)   at=600n
meas tran vddc     find v(xdut.vddc) at=600n

let power_uw   = istby*vpin*1e6
let vbn_mv     = vbn*1e3
let vres_u7_mv = vres_u7*1e3
let vddc_mv    = vddc*1e3

echo power_uw = $&power_uw
echo vbn_mv = $&vbn_mv
echo vres_u7_mv = $&vres_u7_mv
echo vddc_mv = $&vddc_mv
.endc

.end
