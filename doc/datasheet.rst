.. ---------------------------------------------------------------------------
.. datasheet.rst   UWB pulse generator on IHP SG13G2
.. ---------------------------------------------------------------------------

===========================================
UWB pulse generator, IHP SG13G2, datasheet
===========================================

1. Description
==============

The pulse generator turns a trigger edge into a shaped burst of eight
carrier cycles between 6.5 and 8.0 GHz at a 50 ohm antenna port. Sixteen
inverter delay units form the carrier. Each unit runs from its own reservoir
capacitor C_R, which a 10-bit switched capacitive divider sets before every
burst and which is isolated while the burst runs. A combiner turns pairs of
staggered unit edges into sub-pulses, three shape bits per sub-pulse select
the slices of a switched-capacitor class-D amplifier (weights 1, 2 and 4),
and a matching network with coils of Q = 10 drives the antenna. A sequencer
of kit standard cells times the divider phases around each trigger, and a
constant-gm cell biases the amplifier's head and tail devices.

All figures in this sheet come from schematic netlists with estimated wire
loads. Each names the run that made it.

2. Pins
=======

The table lists the pins of the top level ``pulser``.

==============  =========  ==================================================
Pin             Direction  Function
==============  =========  ==================================================
vdd, vss        supply     1.1 to 1.3 V
clk             in         sequencer clock, 32 MHz nominal, 50 MHz at most
rst_n           in         asynchronous reset, low active, released on clk
en              in         enable; low with clk stopped is standby
trig            in         a rising edge launches one burst
tune[9:0]       in         tuning word D, static in IDLE
shape[23:0]     in         bits 3i to 3i+2 set the amplitude of sub-pulse i
ready           out        high when a trigger will be taken
rfout           out        antenna port, 50 ohm, with the bond pad
==============  =========  ==================================================

3. Operation
============

Each trigger passes a two-flop synchroniser, and the sequencer then steps
through the phases below on clk. In IDLE every plate of every divider is
driven from the word and every reservoir is recharged to vdd. SHARE joins
the plates of each core to its reservoir, ISOLATE opens them again, and
during FIRE each unit runs from its own C_R alone. The reservoir then holds

    V_res = vdd (C_R + C_f D) / C_tot

with C_f the charge of one LSB cell including its node, about 2.2 fF.

=========  ======  ========================================================
Phase      Cycles  Divider
=========  ======  ========================================================
IDLE       3 min.  plates from the word, reservoir recharged
BREAK      1       every switch open
SHARE      2       plates joined to the reservoir
ISOLATE    1       share switches open
FIRE       2       fire high, the launch wave runs the chain
RELEASE    1       fire low, the return wave runs back
=========  ======  ========================================================

A trigger reaches the chain 6 to 7 clk cycles after its edge, and triggers
are accepted 10 cycles apart. Unused phase codes decode to IDLE.

In standby (en low, clk stopped) the raw en pin turns the bias off and
takes every divider to its standby state at once, without clk. The standby
state grounds each reservoir through its own plates (share and pull-downs
on, pull-ups and recharge off), so no unit input is left floating. This
differs from the plan, which opened every switch; a floating reservoir would
leave the units' outputs and the combiner's inputs at undefined levels.

4. Tuning
=========

Each core holds C_R of 2.39 pF and ten plate bits of minimum cap_cmim cells
(1 to 512 cells), with carry trims on bits 3 to 9 that cover the fixed
switch and landing charge of the bits below. The ratio C_R/C_tot is about
0.52, so V_res spans about 0.52 vdd to vdd over the word. The tune bench
sweeps V_res(D) over all 1024 words on an even and an odd core in their
rest states with 50 MHz phase lengths, measures the carrier on a six-unit
segment at 33 words, composes the two and checks the composed steps by
direct segment runs at the largest step and at the carries 15/16, 255/256
and 511/512. The table gives the figures of the sign-off run of 2026-12-20
(commit 8909084, 17 carrier samples at that run).

=================  ========  ========  =========  =====
Figure             typical   fast_hot  fast_cold  Unit
=================  ========  ========  =========  =====
Carrier at D = 0   1.58      3.66      3.06       GHz
Carrier at 1023    13.96     17.31     18.76      GHz
Largest step       16.9      17.8      21.1       MHz
Smallest step      3.54      0.57      -0.03      MHz
Direct check       1.72      1.72      1.00       MHz
=================  ========  ========  =========  =====

The odd cores settle about 6 to 9 mV above the even cores, because their
loads hold charge from the reservoir at rest. At the slow corners the direct
checks disagreed with the composition by 4.2 and 5.8 MHz at the carry
255/256, low on the curve near 2 GHz, so the bench failed there.

5. Burst
========

The burst bench finds the words for 6.5, 7.5 and 8.0 GHz on the chain
segment, then runs the whole pulser with three triggers at those words and
a fourth, shaped trigger (1, 3, 5, 7, 7, 5, 3, 1) at the 7.5 GHz word, with
clk at 32 MHz through 100 ohm and vdd through 10 ohm. Its run at typical on
2026-12-20 found the words 455, 533 and 570. Each trigger reached fire
after 6.9 clk cycles. The combiner passed no sub-pulse at the 6.5 GHz word
and two merged pulses per slice at the 7.5 and 8.0 GHz words, so pa_out
swung about 1.7 V peak to peak without the eight-cycle structure and the
antenna peak was 0.43 V. The pulse and supply energy rows stay open until
the combiner passes separate sub-pulses.

6. Bias
=======

The constant-gm cell runs about 5 uA in each of two branches at typical from
a kit rppd resistor, and gives vbn of 0.70 to 0.77 V and vdd - vbp of 0.66
to 0.76 V over the corners. The start-up bench loads vbn and vbp with the
PA and times the bias current into a 5 % band after bias_en rises and after
a 1 us supply ramp. The table gives the larger of the two settling times
from the sign-off run of 2026-12-20.

===========  =====  =========  ========  ========  =========
Figure       typ    slow_cold  slow_hot  fast_hot  fast_cold
===========  =====  =========  ========  ========  =========
Settling     1.03   1.35       1.28      1.00      1.00
Bias (uA)    4.94   3.61       3.97      6.77      6.13
===========  =====  =========  ========  ========  =========

Standby power (en low, clk stopped as en falls) was 0.070 uW at typical,
0.027 uW at slow_hot, 0.29 uW at fast_cold and 2.72 uW at fast_hot in the
same run; the whole pulser's operating point did not converge at slow_cold.
With en high and clk running the pulser drew 21 uW at typical between
triggers (standby bench, `signoff sim` of 2026-12-20).

7. Area of capacitors
=====================

The table gives the MIM and thick-oxide decoupling of the schematic. The MIM
budget of the block is 60,000 um2, against the kit's recommended 174,800 um2
per chip.

==================================  =============  ==========================
Item                                MIM (um2)      Thick-oxide gate (um2)
==================================  =============  ==========================
divider and C_R, 18 cores           56,300         none
PA slices and inner rails           14,000         none
matching network                    1,200          none
bias cell windows                   1,000          none
vdd decoupling, 286 pF at typical   none           64,000
vddc decoupling, 340 pF at typical  none           76,000
==================================  =============  ==========================

The MIM of the schematic adds up to about 72,500 um2, which is over the
block's 60,000 um2 budget. The PA's 20 pF of inner-rail MIM (13,300 um2)
can move to thick-oxide capacitors, which brings the block inside it.
