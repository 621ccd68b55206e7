.. ---------------------------------------------------------------------------
.. crossings.rst   block benches at the crossing corners
.. ---------------------------------------------------------------------------

=====================================
UWB pulse generator, crossing corners
=====================================

1. Crossings
============

Before the corners count as closed, the shortest bench of every block runs
once, outside CI, at four crossings of the specification's ranges of
process, supply, temperature and passives. A block that stops working or
misses a row at a crossing is mended and the case kept as a row, or it is
listed in section 5.

The table lists the crossings. The pulser holds no HBT, so the hbt corner
follows res and cap and has no effect.

=============  =======  =======  ========  =============
Crossing       Process  VDD (V)  Temp (C)  res, cap, hbt
=============  =======  =======  ========  =============
fast_hot_1v1   ff       1.1      70        bcs
slow_cold_1v3  ss       1.3      0         wcs
typical_bcs    tt       1.2      27        bcs
typical_wcs    tt       1.2      27        wcs
=============  =======  =======  ========  =============

Every figure in this section comes from the run of ``make crossings`` on
2026-12-21 at commit 55970f6 with local changes, which ran each bench with
``signoff sim`` on one core, three at a time. The runs took 30.5 CPU minutes
and 10.6 minutes of wall time. This file is written by
``benches/crossings.py`` and is not edited by hand.

The following files changed while the runs went, so a run that started later
may have seen other circuits or benches than one that started earlier:

* ``circuits/core.spice``

2. Delay core span
==================

The span bench reads the carrier of a chain segment at words 0 and 1023. The
table compares it with rows core_fmin (6.5 at most) and core_fmax (8 at
least), both in GHz.

=============  ==========  ==========  ====================================
Crossing       fmin (GHz)  fmax (GHz)  Verdict
=============  ==========  ==========  ====================================
fast_hot_1v1   1.09        12.1        works and meets core_fmin, core_fmax
slow_cold_1v3  0.373       13.1        works and meets core_fmin, core_fmax
typical_bcs    0.59        12.5        works and meets core_fmin, core_fmax
typical_wcs    0.645       12.7        works and meets core_fmin, core_fmax
=============  ==========  ==========  ====================================

3. Edge path
============

The slice bench runs the chain, taps, combiner, PA, bias cell, decoupling
and matching network together into a 50 ohm antenna. At the crossings it
finds the word for 7.5 GHz on a chain segment, then fires the full shape
word (level 7 for every sub-pulse) and a shaped one (1, 3, 5, 7, 7, 5, 3,
1).

The table gives the sub-pulses of the slices of weight 1, 2 and 4 for both
words, and the full word's figures. The verdict judges the function row on
the full word (every slice shows its expected sub-pulses and rfout six
cycles or more), the shaped word's sub-pulses, period_var (1 % at most) and
pulse_energy (1 pJ at least).

=============  ====  =======  =======  ======  ========  ==========  ==========  =============  =======
Crossing       Word  Full     Shaped   Cycles  High (%)  Spread (%)  Pulse (pJ)  Combiner (pJ)  PA (pJ)
=============  ====  =======  =======  ======  ========  ==========  ==========  =============  =======
fast_hot_1v1   647   8, 8, 8  8, 4, 5  8       36 to 51  1.38        0.16        7.68           2.7
slow_cold_1v3  633   8, 8, 8  8, 4, 5  8       34 to 44  5.48        0.24        9.98           3.1
typical_bcs    654   8, 8, 8  8, 4, 5  8       33 to 46  1.05        0.18        8.76           2.7
typical_wcs    none  none     none     none    none      none        none        none           none
=============  ====  =======  =======  ======  ========  ==========  ==========  =============  =======

The verdicts follow, one for each crossing.

=============  ==============================================================================================================================================================================================================================================================================
Crossing       Verdict
=============  ==============================================================================================================================================================================================================================================================================
fast_hot_1v1   misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 1.38 % against 1 % at most; pulse_energy 0.162 pJ against 1 pJ at least
slow_cold_1v3  misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 5.48 % against 1 % at most; pulse_energy 0.236 pJ against 1 pJ at least
typical_bcs    misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 1.05 % against 1 % at most; pulse_energy 0.181 pJ against 1 pJ at least
typical_wcs    did not complete: the command of bench slice exited with 1: slice: /work/main/build/crossings/typical_wcs-slice/spec/slice/typical_wcs/search_640.sp: ngspice failed (singular matrix); see /work/main/build/crossings/typical_wcs-slice/spec/slice/typical_wcs/search_640.log
=============  ==============================================================================================================================================================================================================================================================================

The slice bench also applies its own limits on high time, floating drive
nodes and antenna cycles, and reported the following:

* fast_hot_1v1: full: high time 35.7 to 51.4 %; full: high time 37.3 to 49.6 %; full: high time 37.8 to 49.2 %; shaped: sub-pulses [8, 4, 5] against [8, 4, 4]; shaped: 4 cycles at rfout
* slow_cold_1v3: full: high time 34.4 to 43.0 %; full: high time 35.6 to 43.9 %; full: high time 35.9 to 43.9 %; shaped: sub-pulses [8, 4, 5] against [8, 4, 4]; shaped: 4 cycles at rfout
* typical_bcs: full: high time 32.7 to 45.8 %; full: high time 34.3 to 44.7 %; full: high time 34.8 to 44.5 %; shaped: sub-pulses [8, 4, 5] against [8, 4, 4]; shaped: 4 cycles at rfout

4. Bias and decoupling
======================

The bias bench runs the constant-gm cell on, at 60 mV of droop, off, and
from the zero state with only its start-up diode, beside two copies of the
decoupling. The start from the zero state is judged against bias_startup (2
us at most), and the bias cell's current with bias_en low, at the crossing's
supply, against standby (1 uW at most, stretch), of which it is one share.

=============  =========  ===============  ============  ========  ===============  ============  ==========  ===========  =====================================
Crossing       Bias (uA)  Zero start (us)  Restart (us)  Off (nA)  Decap leak (nA)  R vddc (ohm)  C vdd (pF)  C vddc (pF)  Verdict
=============  =========  ===============  ============  ========  ===============  ============  ==========  ===========  =====================================
fast_hot_1v1   6.08       0.722            0.665         3.99      5.93             92.1          324         318          works and meets bias_startup, standby
slow_cold_1v3  4.13       0.773            0.184         0.181     0.508            79.4          301         308          works and meets bias_startup, standby
typical_bcs    5.7        0.775            0.643         0.47      1.4              86.7          313         313          works and meets bias_startup, standby
typical_wcs    4.35       0.745            0.469         0.47      1.4              86.7          313         313          works and meets bias_startup, standby
=============  =========  ===============  ============  ========  ===============  ============  ==========  ===========  =====================================

5. Runs and open cases
======================

The table lists every run with its exit code from ``signoff sim`` and its
CPU and wall minutes. A run counts as complete when its bench printed every
figure that it prints at its end.

=============  =====  ====  ========  =========  ==========
Crossing       Bench  Exit  Complete  CPU (min)  Wall (min)
=============  =====  ====  ========  =========  ==========
fast_hot_1v1   slice  1     yes       7.6        7.7
slow_cold_1v3  slice  1     yes       8.4        8.5
typical_bcs    slice  1     yes       8.1        8.2
typical_wcs    slice  1     no        1.4        1.5
fast_hot_1v1   span   0     yes       0.5        0.5
slow_cold_1v3  span   0     yes       0.5        0.5
typical_bcs    span   0     yes       0.5        0.5
typical_wcs    span   0     yes       0.5        0.5
fast_hot_1v1   bias   0     yes       0.8        0.8
slow_cold_1v3  bias   0     yes       0.7        0.8
typical_bcs    bias   0     yes       0.7        0.7
typical_wcs    bias   0     yes       0.7        0.7
=============  =====  ====  ========  =========  ==========

The following cases do not work or miss a row:

* fast_hot_1v1, slice: misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 1.38 % against 1 % at most; pulse_energy 0.162 pJ against 1 pJ at least
* slow_cold_1v3, slice: misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 5.48 % against 1 % at most; pulse_energy 0.236 pJ against 1 pJ at least
* typical_bcs, slice: misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 1.05 % against 1 % at most; pulse_energy 0.181 pJ against 1 pJ at least
* typical_wcs, slice: did not complete: the command of bench slice exited with 1: slice: /work/main/build/crossings/typical_wcs-slice/spec/slice/typical_wcs/search_640.sp: ngspice failed (singular matrix); see /work/main/build/crossings/typical_wcs-slice/spec/slice/typical_wcs/search_640.log

The rows period_var, pulse_energy also stand in the list of open items, for
the five corners.
