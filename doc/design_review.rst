.. ---------------------------------------------------------------------------
.. design_review.rst   review findings, their fixes and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

The pulser was reviewed three times: the plan before any design work, the
first complete build, and the revised edge path that replaced the first
combiner and pre-drivers. Each finding is given with its failing case, its
severity, the fix as built and the bench figure or run that covers it.
Figures are named by bench and figure (``burst.burst_errors``). The slice
bench is the block bench of the edge path (``benches/blocks/slice.py``). It
runs the chain, taps, gate buffers, window stacks and match at one word,
once with the full and once with a shaped word. A fix that is not yet built
stays listed as pending in the sign-off configuration.

1. Review of the plan
=====================

The plan was reviewed by working concrete cases through it. The table gives
each finding and what the build does about it.

=====  ============================================  ===========  ====================================================  ============================================
No.    Failing case                                  Severity     Fix                                                   Covered by
=====  ============================================  ===========  ====================================================  ============================================
DR1    Switches scaled with bit weight put 153 um    high         Switches sized for settling: minimum up to bit 6,     ``burst.supply_energy_pj``,
       of gate per switch kind in each core: 18 pJ                two to eight times wider on bits 7 to 9. 1.5 um       ``tune.step_max_mhz``, ``standby.power_uw``;
       of line energy, 0.6 fF per fine cell, vdd                  recharge device on the reservoir.                     sizes and reasons in the core netlist
       coupling into the reservoirs and microwatts
       of leakage
DR2    Node parasitics do not scale with bit         high         Carry trims on bits 2 to 9 (2.2 to 517 fF on the      ``tune.carry_min_lsb``,
       weight, so carries step backwards                          drawn core), each covering the fixed charge of the    ``tune.step_min_mhz`` and every carry
                                                                  bits below, sized from the carries of the extracted   printed by the tune bench, on the extracted
                                                                  core. The fine nodes carry 1.5 to 3.1 fF of fixed     core
                                                                  charge in the drawing.
DR3    Pair cell at the fast corners: V_res near     high         No pair cell. The 6.5 GHz word leaves V_res at        ``burst.burst_errors`` with three words at
       the lv threshold, full-swing node against a                0.77 V (fast_hot) and 0.79 V (fast_cold), and the     every corner, which also counts antenna
       full pull-up                                               chain edges reach only the NMOS of the level-shifter  activity outside every burst; slice bench at
                                                                  taps. Sub-pulses are formed in the window stacks.     fast_cold (6.5 GHz)
DR4    Voltage-mode slices short each other at       medium       Switched-capacitor class-D, one MIM per slice         ``burst.supply_energy_pj``;
       intermediate shape levels                                  (143 fF per unit weight, weights 1:2:4).              ``slice.shaped_pulse_energy_pj`` and the
                                                                                                                        shaped sub-pulse counts of the slice bench
DR5    Pair named as an exclusive OR rests high and  low          No pair cell. A window opens only on the launch       ``burst.burst_errors``, which counts every
       radiates on the return wave                                wave, when its first step has arrived and its second  antenna crossing of 50 mV outside every
                                                                  has not, so the return wave drives no stack.          burst
DR6    en and rst_n reach the state machine          medium       Two-flop synchronisers on trig and en, reset          Logic bench and Icarus reset test, not yet
       unsynchronised; an illegal state can fire                  synchroniser, unused codes decode to IDLE, binary     built (open items logic-bench and
                                                                  code kept through synthesis.                          reset-test)
DR7    Decoupling in MIM would take 2.7 times a      medium       Thick-oxide MOS decoupling, 270 pF on vdd and 320 pF  ``standby.power_uw`` with the decoupling in
       chip's MIM allowance                                       on vddc.                                              the netlist
DR8    Combiner and reservoir droop approach the     medium       vddc comes from vdd through a PMOS header with        ``burst.period_var_pct``,
       1 % period row                                             320 pF of thick-oxide decoupling behind it. Minimum   ``burst.droop_vddc_mv`` and the reservoir
                                                                  switches. Period row on the full shape word.          sag figures of the burst bench
DR9    Head and tail gates load the bias cell for    medium       Head and tail in triode. Windowed start-up boost in   ``startup.settle_us`` with the PA on vbn and
       18 us                                                      the bias cell.                                        vbp, from en and from a supply ramp
DR10   Reservoir sag and the units' own charge are   medium       V_res(D) from an even and an odd core in their rest   ``tune.fmax_ghz`` and
       missing from V_res                                         states. f(V_res) taken from each segment run's own    ``tune.direct_error_mhz``
                                                                  V_res. Composed steps checked by direct runs.
DR11   Period measured before the PA misses slice    medium       Period from the drive nodes' own half-swing           ``burst.period_var_pct``, with
       skew                                                       crossings with the full shape word. The row is the    ``burst.slice_skew_ps`` printed
                                                                  largest spread over the three slices.
DR12   Mismatch figure mixes rise and fall           medium       U6 against the mean of the interior rising units in   ``mismatch.unit_dev_pct``; a run without
                                                                  the same run.                                         mismatch reads -0.04 %
=====  ============================================  ===========  ====================================================  ============================================

A second reading of the plan gave four more cases. The table gives what was
done with each.

=====  ============================================  ===========  ====================================================  ============================================
No.    Failing case                                  Severity     Fix                                                   Covered by
=====  ============================================  ===========  ====================================================  ============================================
R1     The period row taken on the full word only;   medium       The period is taken at each drive node at half its    ``burst.period_var_pct``; shaped sub-pulse
       a shaped burst with a late slice spreads                   own swing, so a late slice does not bend it.          counts of the slice bench
       1.3 %                                                      ``period_var_pct`` is the largest spread over the
                                                                  three slices with the full shape word. The shaped
                                                                  burst is judged per slice by its count of
                                                                  sub-pulses.
R2     The mismatch row judges only the falling U7;  medium       The row is U6 against the interior rising units U2    ``mismatch.unit_dev_pct``,
       the rising half of the chain enters no                     to U12. U7 against the interior falling units is      ``mismatch.unit_dev_u7_pct``
       figure                                                     printed.
R3     Share settling budgeted in clk cycles         medium       SHARE of 6 cycles. The tune bench runs its divider    ``tune.step_min_mhz`` and
       without the clk rate; 40 ns at 50 MHz leaves               sweep and every segment run with 50 MHz phases        ``tune.direct_error_mhz``
       2 LSB                                                      (20 ns).
R4     The bias stays on when clk stops together     medium       bias_en follows the wake flop, which en clears        ``standby.power_uw``, clk stopped as en
       with en                                                    asynchronously, so it falls without clk. The divider  falls
                                                                  lines go to standby the same way.
=====  ============================================  ===========  ====================================================  ============================================

2. Review of the first build
============================

The first complete pulser was reviewed by reading its netlists, benches and
logic, and by short single-corner runs of its block benches, chain segments
and sign-off logs. Its pair cells, trees and pre-drivers were then replaced
by window stacks. The table gives the findings.

=====  ============================================  ===========  ====================================================  ============================================
No.    Failing case                                  Severity     Fix                                                   Covered by
=====  ============================================  ===========  ====================================================  ============================================
DR13   Carrier-rate pulses cannot cross CMOS stages  high         Window stacks. One tap per chain edge (e0 to e15)     ``burst.burst_errors`` at every corner;
       at slow_hot. Pair cells, trees and                         feeds 16 step lines on vddc. Each stack gate has its  ``slice.full_rfout_cycles`` and the high
       pre-drivers merge or lose them.                            own two-stage buffer (an inverter, then a NAND2       times (``slice.full_high_min_s0_pct`` and
                                                                  whose second input is a static select) sized for a    the like) at slow_hot (8.0 GHz) and
                                                                  fan-out of about 1.5. Each slice has 8 pull-up        fast_cold (6.5 GHz)
                                                                  stacks (two PMOS in series, the turn-on device at
                                                                  the drive node), 8 pull-down stacks (two NMOS) and a
                                                                  rest NMOS to vss. The last pull-down stack has its
                                                                  rail-side device held on. Each drive node couples to
                                                                  pa_out through its MIM.
DR14   Output stage too weak at slow_hot, about      medium       Stack devices of 12 um PMOS and 6 um NMOS per unit    ``burst.pulse_energy_pj`` at slow_hot and
       34 ohm against the 10 ohm assumed                          weight, smaller than the 25 ohm target needs, to      ``slice.full_pulse_energy_pj``; the row
                                                                  keep the supply energy row. The pulse energy row is   stays pending with its figure
                                                                  open.
DR15   Second harmonic only 6 to 10 dB below the     stretch row  Not yet built. The trap at twice the carrier is       ``model.h2_dbc``, not yet built (open item
       carrier in the match                                       missing from the matching network.                    harmonic2); the drive nodes' high times of
                                                                                                                        the slice bench
DR16   A 40 ns SHARE does not settle at slow_cold,   high         SHARE of 6 clk cycles. Triggers are accepted          ``tune.step_min_mhz`` and
       and carry 127/128 steps back by 0.59 mV                    15 cycles apart, and trigger to fire takes 11 to      ``tune.direct_error_mhz`` at slow_cold, the
                                                                  12 cycles.                                            divider and segment runs with 50 MHz phases
                                                                                                                        (20 ns) and SHARE of 6 cycles
DR17   Carry margin lost at the bcs cap corner       medium       Trims set from the extracted core at fast_cold,       ``tune.carry_min_lsb`` and
       (255/256 and 767/768 at 0.12 LSB at                        where every carry reads 0.57 LSB or more in the CI    ``tune.step_min_mhz`` at the fast corners,
       fast_cold)                                                 run named in the README.                              every carry printed
DR18   The tune bench drops stalled words, its       high         Each segment run waits 12 ns, and a word whose        ``tune.direct_error_mhz``, 0.06 to 0.45 MHz
       tolerance swamps the 2 MHz check, and it                   carrier cannot be measured fails the bench. Direct    at the five corners; ``tune.cpu_min``, about
       takes 12 to 14 CPU minutes                                 runs at reltol 1e-5 at the largest step and three     5.5 to 6.1 per corner
                                                                  carries must agree within 2 MHz. V_res is taken at
                                                                  32 divider words (the ends, each bit alone, both
                                                                  sides of every carry with bit 9 off and on) and
                                                                  rebuilt from the bit weights.
DR19   The mismatch figure was not one unit's        medium       Chain segment with its real taps, one run per sample  ``mismatch.unit_dev_pct`` and
       sigma, and its reference held the chain-end                at a fixed word near 7.5 GHz. The row is U6 against   ``mismatch.unit_dev_u7_pct``; a run without
       units                                                      U2, U4, U8, U10 and U12. U7 against U3 to U13 is      mismatch reads -0.04 % (U6) and +0.15 % (U7)
                                                                  printed.
DR20   The burst bench cannot read a perfect burst   high         Sub-pulses are counted at each drive node at half     ``burst.burst_errors``; measurement tests,
       (55.6 % spread from an ideal train)                        each sub-pulse's own swing, a rise of 50 mV or more.  among them an ideal train that reads a
                                                                  A trigger is served when every slice shows eight      period spread under 0.1 % and a drifting
                                                                  and the antenna at least six cycles                   node read at each edge's own middle
                                                                  above half its own peak and above 50 mV. Antenna
                                                                  crossings of 50 mV outside every burst count as
                                                                  errors.
DR21   A 5 ns en glitch in FIRE re-fires the chain   medium       en clears the en synchroniser and a wake flop         An Icarus check with a 5 ns en glitch at 500
       from drained reservoirs                                    asynchronously, and the synchronised en sets the      offsets over a whole burst found no refire.
                                                                  wake flop. While it is low the state machine is held  The logic bench is not yet built (open item
                                                                  in IDLE with its hold-off restarted.                  logic-bench).
DR22   No operating point for the whole pulser at    high         The slice bench and the burst bench skip the          Every run of the burst bench and the slice
       slow_cold, and none for window-stack decks                 operating point. They start with uic from .ic values  bench
       even at typical                                            (rails charged, bias in its standby state for the
                                                                  burst deck or at its working point for the slice
                                                                  bench, start-up windows closed) with the sequencer
                                                                  in reset. A log that shows a transient operating
                                                                  point fails the run.
DR23   Standby 2.7 uW at fast_hot                    stretch row  vddc comes from vdd through a PMOS header (50 um, l   ``standby.power_uw`` at fast_hot, 2.07 uW
                                                                  = 0.26 um, about 120 ohm at slow_hot) that opens in   with the PA head connected; open
                                                                  standby. The standby bench starts from zero with
                                                                  uic, en and clk low. The PA's supply pins come first
                                                                  on its lines, because ngspice left the head device
                                                                  floating when they followed the 96 gate pins.
DR24   The sign-off run takes about 250 CPU          high         Every bench prints its own CPU minutes. CI prints a   ``cpu_min`` of every bench and CI's CPU
       minutes, past CI's limit on 2 cores                        table of them per bench and corner with the total     table
                                                                  against the 180 CPU-minute budget.
DR25   Energy of the window switches breaks the      high         Supply energy is taken over the 500 ns period of the  ``burst.supply_energy_pj`` at typical;
       first budget                                               7.5 GHz trigger. No AOI22 sharing, since DR32         ``slice.full_combiner_energy_pj`` and
                                                                  dropped the window gates.                             ``slice.full_pa_energy_pj``
DR26   The bias start-up does not re-arm, so a       medium       A keeper senses vbn on a stack of its own. When the   ``bias.restart_us`` of the bias block bench
       collapse recovers in 19 us at slow_cold                    cell collapses after start-up, it pulls the kick      (``make blocks``): 0.80 us at slow_cold
                                                                  window back up through an inverter and a PMOS, so
                                                                  the kick runs again. It draws 28 nA at the fast
                                                                  corners while the cell runs.
=====  ============================================  ===========  ====================================================  ============================================

3. Review of the revised edge path
==================================

The window-stack edge path, the new budgets and the sequencer changes were
reviewed by reading and hand calculation, with short checks by simulation of
tap delays, window gates and output stages. The table gives the findings.

=====  ============================================  ===========  ====================================================  ============================================
No.    Failing case                                  Severity     Fix                                                   Covered by
=====  ============================================  ===========  ====================================================  ============================================
DR27   Window width is not the unit delay, because   high         Taps with no gate in the reservoir domain, after the  Slice bench high times
       even and odd tap paths differ                              phase-splitter tap missed by up to 113 ps (Design     ``slice.full_high_min_s0_pct`` to
                                                                  failures, item 15). Even edges drive a common-source  ``slice.full_high_max_s2_pct``, limits 46 to
                                                                  NMOS and odd edges the source of a common-gate NMOS   54 %, at slow_hot (8.0 GHz) and fast_cold
                                                                  whose gate sits on the odd reservoir, both into one   (6.5 GHz)
                                                                  cross-coupled latch on vddc. Even and odd line
                                                                  delays differ by -3.7, +3 and +12.8 ps at fast_cold,
                                                                  typical and slow_hot, so the 3 ps window budget is
                                                                  not met at fast_cold and slow_hot (open). The unit's
                                                                  PMOS was not resized and t_r/t_f stays 1.14 to 1.17,
                                                                  so the high time follows the chain's own
                                                                  t_f/(t_r+t_f) (Design failures, item 17).
DR28   A disabled sub-pulse leaves its drive node    medium       The NAND of each pull-down turn-off buffer takes a    Slice bench with the shaped word 1, 3, 5, 7,
       floating                                                   select that follows the next odd step line when that  7, 5, 3, 1, ``slice.shaped_float_ps`` and
                                                                  sub-pulse's shape bit is 0, so the previous           the sub-pulse counts per slice
                                                                  pull-down window closes one step later.
DR29   SHARE of 4 cycles is only 80 ns at 50 MHz     medium       SHARE of 6 cycles, triggers accepted 15 cycles        ``tune.step_min_mhz`` and
                                                                  apart.                                                ``tune.direct_error_mhz`` with 50 MHz
                                                                                                                        phases; phase counts of the logic bench, not
                                                                                                                        yet built (open item logic-bench)
DR30   Supply energy near 70 pJ with one switch per  high         Supply energy taken over the 500 ns period of the     ``burst.supply_energy_pj`` at typical;
       window                                                     7.5 GHz trigger. No AOI22 sharing, since DR32         ``slice.full_combiner_energy_pj`` and
                                                                  dropped the window gates.                             ``slice.full_pa_energy_pj``
DR31   The per-bench CPU budgets did not add up      medium       Every bench prints cpu_min, and CI prints them per    CI's CPU table
                                                                  bench and corner with the total against 180 CPU
                                                                  minutes. The burst deck starts from .ic values
                                                                  without a ramped supply.
DR32   Window gates cannot swing a switch gate       high         No window gates. Each window is two devices in        Slice bench at slow_hot (8.0 GHz) and
       inside the window at slow_hot                              series in the output stage, and each gate has its     fast_cold (6.5 GHz),
                                                                  own two-stage buffer at a fan-out of about 1.5.       ``slice.full_rfout_cycles`` and the high
                                                                                                                        times
DR33   No CMOS path carries the carrier at           high         Window stacks as in DR13, with the turn-on device at  ``burst.burst_errors`` and
       slow_hot, and window stacks keep the bursts                the drive node. Pulse energy is the main risk and     ``burst.pulse_energy_pj`` at every corner;
       but not the energy                                         its row is open.                                      slice bench
DR34   A resonated drive node lifts the pulse        high         The drive nodes stay plain (no shunt coil), because   ``burst.pulse_energy_pj`` and
       energy, but not to 1 pJ                                    the resonated node's 28 to 36 pJ does not fit the     ``burst.supply_energy_pj`` at every corner;
                                                                  energy budget.                                        the pulse energy row stays pending
DR35   Stack gate polarity, unequal step-line        high         The splitter on vddc in each tap gives both           Slice bench high times at slow_hot
       loads, the front dummy's reservoir and the                 polarities with equal stages. Every step line         (8.0 GHz), ``burst.period_var_pct``,
       resonated node                                             carries three equal inputs in every slice (a dummy    ``burst.supply_energy_pj`` and
                                                                  select on even lines); e16 carries a tap load.        ``burst.burst_errors``
                                                                  The front dummy keeps its own divider, and the end
                                                                  dummy is the unit inverter alone on U14's reservoir.
                                                                  The drive nodes are plain, so the rest device raises
                                                                  no problem.
=====  ============================================  ===========  ====================================================  ============================================
