.. ---------------------------------------------------------------------------
.. datasheet.rst   UWB pulse generator on IHP SG13G2
.. ---------------------------------------------------------------------------

===========================================
UWB pulse generator, IHP SG13G2, datasheet
===========================================

1. Description
==============

The pulse generator turns a trigger edge into a shaped burst of eight
carrier cycles between 6.5 and 8.0 GHz at a 50 ohm antenna port. A chain of
sixteen inverter delay units forms the carrier. Each unit runs from its own
reservoir capacitor C_R, which a 10-bit switched capacitive divider sets
before every burst and which is isolated while the burst runs. Every chain
edge passes a level-shifter tap onto its own step line, and each step line
carries one transition on the launch wave. The sub-pulses are formed in the
output stage itself. Each of the three slices of a switched-capacitor
class-D amplifier (weights 1, 2 and 4) holds eight pull-up and eight
pull-down window stacks on its drive node, and every stack conducts between
two steps. Three shape bits per sub-pulse select the slices, and a matching
network with coils of Q = 10 drives the antenna. A sequencer of kit
standard cells times the divider phases around each trigger, and a
constant-gm cell biases the amplifier's head and tail devices.

The delay core is drawn, and the chain and pulser figures in this sheet
come from its extracted netlist, with every other block as a schematic with
estimated wire loads, unless a figure says otherwise. Each figure names the
run that made it. The rows of the specification at all five corners are
tabulated in the project README from the latest sign-off run.

2. Pins
=======

The table lists the pins of the top level ``pulser``.

==============  =========  ==================================================
Pin             Direction  Function
==============  =========  ==================================================
vdd, vss        supply     1.1 to 1.3 V
clk             in         sequencer clock, 32 MHz nominal, 50 MHz at most
rst_n           in         asynchronous reset, low active, released on clk
en              in         enable, low is standby, entered without clk (stop
                           clk for the standby draw, section 3)
trig            in         a rising edge launches one burst. trig is sampled
                           on clk, so it must stay high, and then low, for
                           more than one clk period each
tune[9:0]       in         tuning word D, static in IDLE
shape[23:0]     in         bits 3i to 3i+2 set the amplitude of sub-pulse i
ready           out        high when a trigger will be taken
rfout           out        antenna port, 50 ohm, with the bond pad
==============  =========  ==================================================

3. Operation
============

Each trigger passes a two-flop synchroniser and an edge detector, and the
sequencer then steps through the phases below on clk. In IDLE every plate
of every divider is driven from the word and every reservoir is recharged
to vdd. SHARE joins the plates of each core to its reservoir, ISOLATE opens
them again, and during FIRE each unit runs from its own C_R alone. SHARE
lasts six cycles because the minimum share switches need 120 ns or more to
settle within 0.1 LSB at slow_cold.

The table gives the length of each phase in clk cycles.

=========  =============  ===================================================
Phase      Cycles         Divider and chain
=========  =============  ===================================================
IDLE       until trigger  plates from the word, reservoir recharged
BREAK      1              every switch open
SHARE      6              plates joined to the reservoir
ISOLATE    1              share switches open
FIRE       2              fire high, the launch wave runs the chain
RELEASE    1              fire low, the return wave runs back
=========  =============  ===================================================

A trigger reaches fire 11 to 12 clk cycles after its edge. The next trigger
is accepted 15 cycles after the last, which allows 2.13 MHz at a 32 MHz
clk, and a trigger that arrives earlier is ignored. ready does not count
the trigger synchroniser, so it rises three clk cycles after the next
trigger can be taken, 17 to 18 cycles after the last taken trigger. A host
that waits for ready therefore stays below 2 MHz at the 32 MHz clk. At
2 MHz the triggers must be spaced by the accept spacing. Unused phase codes
decode to IDLE.

The en pin clears its synchroniser and a wake flop asynchronously, so en
low puts the pulser in standby at once, without clk. In standby bias_en is
low, which turns the bias cell off and opens the vddc header (section 8).
Every divider then grounds its reservoir through its own plates (share and
pull-downs on, pull-ups and recharge off), so no unit input is left
floating. Waking takes three clk edges, after which the sequencer stays in
IDLE for a full precharge before ready rises.

The standby figures of this sheet hold with clk stopped. With en low the
wake path's clock gate stays open and the trigger synchroniser sees every
clk edge, so a running clk costs microwatts in standby, and clk should be
stopped.

The reset synchroniser, the en synchroniser with the wake flop, and the
state machine with its phase flags each run on a kit clock gate
(sg13g2_lgcp_1) that opens only while something they hold is about to
change. In the settled IDLE only the trigger synchroniser sees every clk
edge, which cut the sequencer's IDLE draw at typical from 11.6 uW to
3.8 uW in a transient of its synthesised netlist. The 500 ns energy period
of one pulse is busy for 14 of its 16 clk cycles, so the gates save only
about 0.4 pJ per pulse at 2 MHz.

4. Delay chain and tuning
=========================

The chain contains a launch buffer, a front dummy, the units U0 to U15 and
an end dummy, with outputs e0 to e16. The front dummy is a full core, which
gives U0 the same input edge as every other unit. The end dummy is the unit
inverter alone and gives U15 the same load as the others. It is powered from
U14's reservoir, whose edge has passed by the time the end dummy draws from
it. Each unit is one inverter of 16 um NMOS and 32 um PMOS at l = 0.18 um,
with the PMOS source and well on the reservoir. The carrier is

    f_c = 1 / (t_r + t_f)

with t_r and t_f the rise and fall delays of one unit. At the 7.5 GHz word
t_r/t_f is about 1.14 to 1.17 (Design failures, item 17). The launch wave
runs e0 up, e1 down, e2 up and so on, and between bursts even edges rest
low and odd edges rest high.

Each core holds C_R of 3.15 pF and ten plate bits of cap_cmim cells of
1.15 um square (1 to 512 cells), with carry trims on bits 2 to 9 that
cover the fixed switch and wiring charge of the bits below. After SHARE and
ISOLATE the reservoir holds

    V_res = vdd (C_R + C_f D) / C_tot

with C_f the charge of one LSB cell including its node, about 2.2 fF. The
MIM on the reservoir and the divider adds up to 6.39 pF per core, and the
ratio C_R/C_tot is about 0.48, so V_res spans about 0.48 vdd to vdd over
the word. V_res is a fixed fraction of vdd, so the word must be set for the
supply in use. Only droop during the burst is held off. The core is drawn
(section 5), and every figure of the chain in this datasheet comes from its
extracted netlist unless it says schematic.

The tuning rows in the README (tune_fmin, tune_fmax, core_fmin and
core_fmax) are the chain's own carrier at words 0 and 1023, read on a chain
segment with a capacitor in place of each level-shifter tap. The taps fail
at the lowest words. On the chain of extracted cores with its taps at
word 0, the odd (common-gate) taps did not switch at the slow corners, and
at typical the step lines left out of order. A burst reaches rfout only for
words in and near the band.

5. Drawn core
=============

The core is drawn by layout/core.py from the kit's PCells and plain
shapes, and the figure shows it (``make picture``). The divider is an
array of MIM columns under TopMetal1 stripes. A coarse column holds two
coarse units (32 fine cells) of one bit, and the coarse columns mirror
about the bit 5 column, so the coarse bits share one centroid. Bit 4 and
the fine bits take short columns at the right edge, topped up with cells
on res that belong to the reservoir, and dummies on vss close the array on
the left and at the top. Each bit's switches sit under one of its own
columns, and res runs to the four reservoir MIMs and the unit on the right.

.. image:: core_layout.png
   :width: 100%

signoff/core.toml checks the drawing with the kit's KLayout rules, Magic
and Netgen, and runs the span bench on the extracted core at every corner.
Magic gives every MIM cell and every transistor finger its own device, so
layout/reduce.py merges the cells of one node pair into one device of the
same area and perimeter, and the fingers of one transistor into one
instance with their count in ng (Design failures, item 33). signoff checks
that the merged netlist still matches the schematic and holds Magic's
capacitance, and every configuration simulates it. The table gives the
figures of the drawing from the core configuration's sign-off in the CI
run named in the README.

==================================  ===============
Figure                              Value
==================================  ===============
Area                                16,018 um2
DRC violations (kit deck)           0
LVS                                 66 devices and 28 ports match
Extracted wiring capacitance        518.5 fF
MIM on res and the divider          6.39 pF
Carry trims, bits 2 to 9            1.02 pF
==================================  ===============

The fixed wiring and switch charge on each divider node came to 1.5 to
3.1 fF on the fine nodes, several times the 0.3 fF that the divider was
planned with, so the carry trims and C_R are about three and 1.3 times
their schematic values (Design failures, item 32).

6. Edge path
============

Every chain edge has its own level-shifter tap, so no edge passes a gate in
the reservoir domain. The edges of each even unit and the odd unit after it
take the odd unit's reservoir as their reference. Each
tap holds two input NMOS on one cross-coupled latch on vddc. An even
(rising) edge switches it through a common-source NMOS, and an odd (falling)
edge through a common-gate NMOS whose source takes the edge and whose gate
sits on the odd unit's reservoir. Both trip about one threshold from
mid-swing, and the other device restores the latch on the return wave. A
phase splitter on vddc follows, with an inverter branch and a
transmission-gate branch of equal delay, and then a two-stage line driver on
vddc. Even taps take one branch and odd taps the other, so even step lines
fall and odd step lines rise through the same number of stages. The unused
branch carries an equal dummy load.

Each switched gate of the PA has its own two-stage gate buffer, an inverter
followed by a NAND2 with a static select, sized for a fan-out of about 1.5.
The step device of the NAND sits at its output, so every buffer switches
through the same device whatever its select. Every step line carries three
equal inputs in each slice, which keeps the even and odd lines matched. The
table lists the inputs of the 16 step lines in one slice. The end dummy's
edge e16 carries a 20 fF load estimate in place of a tap, so it switches
like the other edges.

================  =====  =====================================================
Step line         Edge   Inputs in each slice
================  =====  =====================================================
0                 falls  pull-up 0 turn-on, rest device, dummy
2i, i = 1 to 7    falls  pull-up i turn-on, pull-down i-1 turn-off, dummy
2i+1, i = 0 to 7  rises  pull-up i turn-off, pull-down i turn-on, select of i
================  =====  =====================================================

A cleared shape bit holds the pull-up turn-on gate of its sub-pulse off in
that slice. Its select then makes the pull-down window before it (the rest
device for sub-pulse 0) close one step later, at step 2i+1 instead of 2i,
so the drive node is driven low through the missing sub-pulse and does not
float. With the bit set the select stays high.

7. Power amplifier
==================

The amplifier has three slices of weight 1, 2 and 4. Each slice drives its
own node, which couples to pa_out through its own MIM. The table gives the
devices of one slice per unit weight. The transistors are thin-oxide at
l = 0.13 um.

=============================  ========  ==================================
Device                         Count     Size per unit weight
=============================  ========  ==================================
pull-up window stack           8         two PMOS in series, 12 um each
pull-down window stack         8         two NMOS in series, 6 um each
rest NMOS to vss               1         6 um
coupling MIM to pa_out         1         143 fF
=============================  ========  ==================================

In each stack the turn-on device sits at the drive node, where its gate
edge sets the sub-pulse, and the turn-off device sits at the rail side.
Pull-up window i is open from step 2i to step 2i+1, and pull-down window i
from step 2i+1 to step 2i+2. A window opens only on the launch wave, when
its first step has arrived and its second has not, so the return wave
radiates nothing. The last pull-down stack has its rail-side device held
on, so it holds the node low after step 15 until the rest device takes over
on the return wave. It keeps the strength and drain load of the other
stacks. The rest NMOS holds the node low outside the burst.

The weight-1 slice has the pull-down stacks and gate buffers of the
weight-2 slice. With the shaped word it runs alone at sub-pulse 0, where
its node works into the MIMs of the resting slices, and with 6 um stacks
its falls stayed under 50 mV at slow_hot (Design failures, item 30). The
pull-up stacks and the coupling MIM still set the antenna amplitude: each
slice alone at slow_hot gave amplitudes of 1, 1.72 and 3.26 in the slice
block bench. Every gate buffer has two
fingers per unit of weight, so the weight-1 buffers share their drains
like the wider ones.

The pull-up stacks share an upper rail, fed from vdd through a head PMOS,
and the pull-down stacks a lower rail, returned to vss through a tail NMOS.
Both devices run in triode from the bias cell's vbp and vbn, and each inner
rail carries 10 pF of MIM decoupling.

8. Supply
=========

The combiner runs from vddc, which comes from vdd through a PMOS header
(50 um, l = 0.26 um, about 120 ohm at slow_hot). The header is driven from
bias_en and opens in standby. vddc then settles where the header's leakage
meets the combiner's, and every combiner input rests at vss or vdd, so a
low vddc draws no crossover current. The chain and dividers, the sequencer,
the bias cell and the PA head run from vdd.

The table gives the thick-oxide MOS decoupling (sg13_hv_nmos) at slow_hot.

=====  ===========  =========================
Rail   Capacitance  Gate area (um2)
=====  ===========  =========================
vdd    270 pF       64,000
vddc   320 pF       76,000
=====  ===========  =========================

9. Slice block bench
====================

The slice block bench runs the chain, the taps, the gate buffers, the PA,
the bias cell, the decoupling and the matching network together, with the
bond pad and a 50 ohm antenna at rfout. The word is found on a chain
segment for 7.5 GHz at typical, 8.0 GHz at slow_hot and 6.5 GHz at
fast_cold. A sub-pulse is counted at a drive node when it rises by at least
50 mV, the floor of the antenna count, and each edge is read at the middle
of its own swing. Pulse
energy is taken in the antenna, and combiner and PA energy from their
supplies over one burst.

The table gives the figures with the full shape word (level 7 for every
sub-pulse) from the runs of 2026-12-21 on the present edge path, with the
schematic core of that day
(``signoff sim benches/blocks/blocks.toml slice --corner CORNER``). The
sub-pulses are given for the slices of weight 1, 2 and 4, and the high time
over all three drive nodes.

===================  ========  ========  =====
Figure               typical   slow_hot  Unit
===================  ========  ========  =====
Word                 572       899
Sub-pulses           8, 8, 8   8, 8, 8
Cycles at rfout      8         8
High time (%)        35 to 45  43 to 51
Period spread (%)    1.8       7.1
Pulse energy         0.20      0.07      pJ
Combiner energy      8.7       7.0       pJ
PA energy            2.8       1.4       pJ
===================  ========  ========  =====

With the shaped word (1, 3, 5, 7, 7, 5, 3, 1) the slices show 8, 4 and 4
sub-pulses at slow_hot and 8, 4 and 5 at typical, where the resting
weight-4 node is kicked by about 60 mV through pa_out. The bench also
fails its own checks of the high time and of six cycles at rfout for the
shaped word, which gives three or four. The combiner and PA energies cover
the launch wave only; the return wave costs about as much again.

10. Bias
========

The constant-gm cell runs about 5 uA in each of two branches at typical
from a kit rppd resistor. A kick window and a boost window start it at
bias_en. A keeper senses vbn on a small stack of its own and, when the
cell collapses after its windows have closed, pulls the kick window back
up through an inverter and a PMOS, so the kick runs again. The keeper
draws 28 nA at the fast corners while the cell runs and about 1 nA in
standby.

The start-up bench loads vbn and vbp with the PA and times the bias
current into a 5 % band after bias_en rises and after a 1 us supply ramp.
The bias block bench (``make blocks``) holds vbn of a settled cell at vss
for 0.5 us and times its return to within 1 % of the settled vbn. The
table gives the larger of the two start-up times and the settled current
from the sign-off run named in the README, and the restart times from the
bias block bench on the committed bias cell
(``signoff sim benches/blocks/blocks.toml bias --corner CORNER``).

==============  =====  =========  ========  ========  =========
Figure          typ    slow_cold  slow_hot  fast_hot  fast_cold
==============  =====  =========  ========  ========  =========
Settling (us)   1.05   1.37       1.31      1.00      1.00
Bias (uA)       4.95   3.61       3.97      6.78      6.15
Restart (us)    0.58   0.80       0.87      0.32      0.24
==============  =====  =========  ========  ========  =========

11. Area of capacitors
======================

The MIM budget of the block is 75,000 um2, against the kit's recommended
174,800 um2 per chip. The table gives the MIM area from the device sizes of
the schematic.

==================================  =========
Item                                MIM (um2)
==================================  =========
divider and C_R, 17 cores           69,700
PA coupling MIMs                    700
PA inner rails, 20 pF               13,300
matching network                    1,200
bias cell windows                   1,000
==================================  =========

The MIM adds up to about 85,900 um2, over the block's budget of 75,000 um2
and within the kit's recommendation. The drawn core needs 4,100 um2 of MIM
where the plan allowed about 3,300 um2, because of its larger carry trims
and C_R (section 5).

12. Comparison with the state of the art
========================================

The table compares this build with the transmitter of A Fully Integrated
Programmable 6.0–8.5-GHz UWB IR Transmitter Front-End for Energy-Harvesting
Devices, section IV. The figures of this build come from the clean-clone CI
run named in the README, at typical, on the extracted core. The supply energy
is the whole pulser's over one 500 ns period at the 7.5 GHz word, refresh of
the dividers, sequencer and bias included.

========================  ===================  ===============================
Figure                    Published            This build
========================  ===================  ===============================
Pulse energy              1.8 pJ               0.19 pJ
Supply energy per pulse   63 pJ at 7.5 GHz     73.3 pJ at 7.41 GHz
Tuning resolution         28 MHz               19.3 MHz largest step
Static power              380 nW               54 nW in standby with clk
                                               stopped (2.07 uW at fast_hot)
========================  ===================  ===============================

13. Open items
==============

The following items are open in this build:

* The pulse energy is far below the 1 pJ that the specification requires,
  at every corner.
* The period spread at the drive nodes is above 1 %. The first sub-pulse
  period at a node is off the others while the node's mean climbs from its
  rest level.
* The high time at the drive nodes stays short of 50 %. It follows
  t_f / (t_r + t_f) of the chain, and t_r/t_f of the unit is above 1
  (section 4).
* Supply energy is 73.3 pJ per pulse at typical on the extracted core,
  against 60 pJ. The drawn divider's trims and C_R raise its MIM to
  6.39 pF per core (section 5).
* Standby power is 2.07 uW at fast_hot with clk stopped, against the 1 uW
  stretch row. The PA head leaks 0.74 uA with its gate at vdd.
* Without the trap at twice the carrier, the second harmonic at rfout is
  less than 30 dB below the carrier in whole-pulser runs on transistors,
  which fails its stretch row. The model that measures the row is not
  written yet.
* The MIM area is over the block's budget (section 11).
