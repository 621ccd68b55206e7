.. ---------------------------------------------------------------------------
.. design_review.rst   findings against the pulser plan and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

The plan was reviewed by working concrete cases through it before any
design work. The table gives each finding with its failing case, its
severity, the fix taken and the test or run that covers it.

====  ==================================================  ========  ==================================================  ==========================================
No.   Failing case                                        Severity  Fix                                                 Covered by
====  ==================================================  ========  ==================================================  ==========================================
DR1   Switches scaled with bit weight put 153 um of       high      Switches sized for settling: minimum up to bit 6,   ``burst.supply_energy_pj``,
      gate per switch kind in each core: 18 pJ of line              two to eight times wider on bits 7 to 9; 1.5 um    ``tune.step_max_mhz``,
      energy, 0.6 fF per fine cell, vdd coupling into               recharge device on the reservoir                    ``standby.power_uw``; sizes and reasons in
      the reservoirs and microwatts of leakage                                                                          the core netlist
DR2   Node parasitics do not scale with bit weight, so    high      Carry trims on bits 3 to 9 (2.1 to 165 fF) that     ``tune.step_min_mhz`` and the printed
      carries step backwards                                        cover the fixed charge of the bits below; landing   carries 15/16, 255/256 and 511/512
                                                                    estimates per node in the schematic
DR3   Pair cell at the fast corners: V_res near the lv    high      The 6.5 GHz word leaves V_res at 0.77 V (fast_hot)  ``burst.burst_errors`` with three words at
      threshold, full-swing node against a full pull-up             and 0.79 V (fast_cold); the pair cell's first       every corner (open: the combiner merges
                                                                    gates run from the odd unit's reservoir             sub-pulses)
DR4   Voltage-mode slices short each other at             medium    Switched-capacitor class-D, one MIM per slice       ``burst.supply_energy_pj``,
      intermediate shape levels                                     (1:2:4)                                             ``burst.pulse_energy_shaped_pj``
DR5   Pair named as an exclusive OR rests high and        low       Pair is e(2i) AND e(2i+1)                           ``burst.burst_errors`` (a burst without a
      radiates on the return wave                                                                                       trigger counts)
DR6   en and rst_n reach the state machine                medium    Two-flop synchronisers on trig and en, reset        Logic bench and Icarus reset test (not
      unsynchronised; an illegal state can fire                     synchroniser, unused codes decode to IDLE, binary   built yet, listed in signoff/pending)
                                                                    code kept through synthesis
DR7   Decoupling in MIM would take 2.7 times a chip's     medium    Thick-oxide MOS decoupling, 270 pF on vdd and 320   ``standby.power_uw`` with the decoupling in
      MIM allowance                                                 pF on vddc                                          the netlist
DR8   Combiner and reservoir droop approach the 1 %       medium    vddc behind 20 ohm with 320 pF; minimum switches;   ``burst.period_var_pct``, vddc and
      period row                                                    period row on the full and the shaped word          reservoirs saved over the burst
DR9   Head and tail gates load the bias cell for 18 us    medium    Head and tail in triode; windowed start-up boost    ``startup.settle_us`` with the PA on vbn and
                                                                    in the bias cell                                    vbp, from en and from a supply ramp
DR10  Reservoir sag and the units' own charge are         medium    V_res(D) swept on an even and an odd core in their  ``tune.fmax_ghz`` and the direct checks of
      missing from V_res                                            rest states; composed steps checked by direct runs  the tune bench
DR11  Period measured before the PA misses slice skew     medium    Period from the mid-level crossings of pa_out       ``burst.period_var_pct``
DR12  Mismatch figure mixes rise and fall                 medium    Each unit against units switching its way           ``mismatch.unit_dev_pct``; a run without
                                                                                                                        mismatch reads near zero
====  ==================================================  ========  ==================================================  ==========================================

A second reading of the plan gave four more cases. The table gives what was
done with each.

====  ==================================================  ========  ==================================================  ==========================================
No.   Failing case                                        Severity  Fix                                                 Covered by
====  ==================================================  ========  ==================================================  ==========================================
R1    The period row taken on the full word only; a       medium    ``period_var_pct`` is the larger spread of the      ``burst.period_var_pct``
      shaped burst with a late slice spreads 1.3 %                  full and the shaped 1, 3, 5, 7, 7, 5, 3, 1 bursts
R2    The mismatch row judges only the falling U7; the    medium    U6 and U7 measured in every sample, each against    ``mismatch.unit_dev_pct``,
      rising half of the chain enters no figure                     its own direction; the row takes the larger         ``mismatch.unit_dev_u6_pct``,
                                                                                                                        ``mismatch.unit_dev_u7_pct``
R3    Share settling budgeted in clk cycles without the   medium    The tune bench runs its divider sweep and every     ``tune.step_min_mhz`` and the direct checks
      clk rate; 40 ns at 50 MHz leaves 2 LSB                        segment run with 50 MHz phase lengths               of the tune bench
R4    The bias stays on when clk stops together with en   medium    bias_en is the raw en gated by its synchroniser,    ``standby.power_uw``, clk stopped as en falls
                                                                    so it falls without clk; the divider lines go to
                                                                    standby the same way
====  ==================================================  ========  ==================================================  ==========================================
