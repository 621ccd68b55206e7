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

Every figure in this document comes from the run of ``make crossings`` on
2026-12-21 at commit 69b3280, which ran each bench with ``signoff sim`` on
one core, three at a time. The runs took 35.2 CPU minutes and 14.7 minutes
of wall time. This file is written by ``benches/crossings.py`` and is not
edited by hand.

The following files changed while the runs went, so a run that started later
may have seen other circuits or benches than one that started earlier:

* ``signoff/pending``

2. Delay core span
==================

The span bench reads the carrier of a chain segment at words 0 and 1023. The
table compares it with rows core_fmin (6.5 at most) and core_fmax (8 at
least), both in GHz.

=============  ==========  ==========  ====================================
Crossing       fmin (GHz)  fmax (GHz)  Verdict
=============  ==========  ==========  ====================================
fast_hot_1v1   2.16        12.4        works and meets core_fmin, core_fmax
slow_cold_1v3  1.31        13.4        works and meets core_fmin, core_fmax
typical_bcs    1.56        12.8        works and meets core_fmin, core_fmax
typical_wcs    1.66        13          works and meets core_fmin, core_fmax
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
fast_hot_1v1   571   8, 8, 8  8, 4, 4  8       38 to 49  2.3         0.17        7.65           2.8
slow_cold_1v3  559   8, 8, 8  8, 4, 5  8       36 to 45  3.84        0.25        9.91           3.2
typical_bcs    579   8, 8, 8  8, 4, 4  8       35 to 45  2.71        0.19        8.71           2.9
typical_wcs    564   8, 8, 8  8, 4, 5  8       36 to 44  3.82        0.21        8.72           2.8
=============  ====  =======  =======  ======  ========  ==========  ==========  =============  =======

The verdicts follow, one for each crossing.

=============  ==========================================================================================================================================
Crossing       Verdict
=============  ==========================================================================================================================================
fast_hot_1v1   misses period_var 2.3 % against 1 % at most; pulse_energy 0.166 pJ against 1 pJ at least
slow_cold_1v3  misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 3.84 % against 1 % at most; pulse_energy 0.248 pJ against 1 pJ at least
typical_bcs    misses period_var 2.71 % against 1 % at most; pulse_energy 0.188 pJ against 1 pJ at least
typical_wcs    misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 3.82 % against 1 % at most; pulse_energy 0.21 pJ against 1 pJ at least
=============  ==========================================================================================================================================

The slice bench also applies its own limits on high time, floating drive
nodes and antenna cycles, and reported the following:

* fast_hot_1v1: full: high time 37.7 to 46.3 %; full: high time 38.5 to 49.3 %; full: high time 38.8 to 49.1 %; shaped: 4 cycles at rfout
* slow_cold_1v3: full: high time 36.1 to 42.3 %; full: high time 37.2 to 44.8 %; full: high time 37.4 to 44.8 %; shaped: sub-pulses [8, 4, 5] against [8, 4, 4]; shaped: 4 cycles at rfout
* typical_bcs: full: high time 35.2 to 41.7 %; full: high time 35.6 to 45.0 %; full: high time 35.9 to 44.8 %; shaped: 4 cycles at rfout
* typical_wcs: full: high time 35.6 to 42.0 %; full: high time 36.8 to 44.4 %; full: high time 37.0 to 44.4 %; shaped: sub-pulses [8, 4, 5] against [8, 4, 4]; shaped: 4 cycles at rfout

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
fast_hot_1v1   6.08       0.722            0.663         3.99      5.93             92.1          324         318          works and meets bias_startup, standby
slow_cold_1v3  4.13       0.773            0.184         0.181     0.508            79.4          301         308          works and meets bias_startup, standby
typical_bcs    5.7        0.779            0.643         0.47      1.4              86.7          313         313          works and meets bias_startup, standby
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
fast_hot_1v1   slice  1     yes       8.3        8.3
slow_cold_1v3  slice  1     yes       8.8        8.8
typical_bcs    slice  1     yes       8.3        8.3
typical_wcs    slice  1     yes       6.4        6.4
fast_hot_1v1   span   0     yes       0.3        0.3
slow_cold_1v3  span   0     yes       0.4        0.3
typical_bcs    span   0     yes       0.4        0.4
typical_wcs    span   0     yes       0.4        0.4
fast_hot_1v1   bias   0     yes       0.5        0.5
slow_cold_1v3  bias   0     yes       0.5        0.5
typical_bcs    bias   0     yes       0.5        0.5
typical_wcs    bias   0     yes       0.5        0.5
=============  =====  ====  ========  =========  ==========

The following cases do not work or miss a row:

* fast_hot_1v1, slice: misses period_var 2.3 % against 1 % at most; pulse_energy 0.166 pJ against 1 pJ at least
* slow_cold_1v3, slice: misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 3.84 % against 1 % at most; pulse_energy 0.248 pJ against 1 pJ at least
* typical_bcs, slice: misses period_var 2.71 % against 1 % at most; pulse_energy 0.188 pJ against 1 pJ at least
* typical_wcs, slice: misses shaped word: sub-pulses 8, 4, 5 against 8, 4, 4; period_var 3.82 % against 1 % at most; pulse_energy 0.21 pJ against 1 pJ at least

The rows period_var, pulse_energy also stand in the list of open items, for
the five corners.
