<!-- ------------------------------------------------------------------------
  README.md   wastepower-pulser, UWB impulse generator on IHP SG13G2
------------------------------------------------------------------------- -->

# wastepower-pulser

An impulse-radio UWB pulse generator for IHP SG13G2 (sg13_lv devices, 1.1 to
1.3 V, 0 to 70 °C). A trigger edge becomes a shaped burst of eight carrier
cycles between 6.5 and 8.0 GHz at a 50 ohm antenna port. The carrier comes
from a chain of sixteen inverter delay units, each running from its own
reservoir capacitor. Before every burst a 10-bit switched capacitive divider
of cap_cmim sets that reservoir's voltage and is then isolated, so supply
droop during the burst cannot move the unit delays and the tuning word moves
the carrier in steps of one divider LSB.

```
   clk trig en rst_n   tune[9:0]                 shape[23:0]
     |   |   |   |         |                          |
  +--v---v---v---v---------v--+  divider lines   +----v----------------+
  | sequencer (kit cells)     |----------------->| chain: launch       |
  +------+-------------+------+   fire           | buffer, 18 cores    |
         | bias_en     +------------------------>| (unit, divider,     |
         v                                       | C_R), e[16:0]       |
  +-------------+  vbn, vbp  +-----------------+ +----------+----------+
  | bias        |----------->| PA: window      |  step      | edges
  | (const-gm)  |            | stacks, slices  |<-gates-----+ combiner: taps,
  +-------------+            | 1:2:4           |   (96)       step lines, gate
                             +-------+---------+              buffers on vddc
                                     | pa_out
                             +-------v--------+
                             | matching, Q=10 |---> rfout (50 ohm)
                             +----------------+
```

Every chain edge has a level-shifter tap, and every tap drives one step line
that carries a single transition per burst. Each sub-pulse is formed in the
output stage itself: a pull-up window is two PMOS in series, turned on by
step 2i and off by step 2i+1, and a pull-down window two NMOS in series. The
drive node of each slice therefore toggles once for every chain edge.

## Results

The table gives the figures of the runs named in it, all on schematic
netlists with estimated wire loads and transistors throughout. The whole
pulser serves all three triggers at typical. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | Figure (typical / slow_hot / slow_cold / fast_hot / fast_cold) | Netlist | Run |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| function | 0 errors | 0 / 2 / 0 / 0 / 0 | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| tune_fmin | 6.5 GHz at most | 1.35 / 0.62 / 0.31 / 3.21 / 2.66 GHz | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| tune_fmax | 8.0 GHz at least | 12.62 / 8.85 / 9.25 / 15.74 / 17.05 GHz | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| fine_step | 28 MHz at most | 14.7 / 11.5 / 13.3 / 15.8 / 18.4 MHz | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| monotonic | 0 MHz at least | 3.61 / 2.06 / 1.58 / 5.25 / 5.39 MHz | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| period_var | 1 % at most | 2.90 / none / 8.51 / 3.70 / 2.51 % | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| unit_mismatch | 1.5 % sigma at most | 1.49 % (25 samples, typical) | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| pulse_energy | 1 pJ at least | 0.18 / none / 0.06 / 0.35 / 0.40 pJ | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| supply_energy | 60 pJ at most | 60.2 pJ (typical) | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| bias_startup | 2.0 us at most | 1.03 / 1.28 / 1.35 / 1.00 / 1.00 us | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |
| standby (stretch) | 1 uW at most | 0.033 / 0.016 / 0.004 / 1.015 / 0.119 uW | schematic | sign-off run of 2026-12-21, commit 4d7b0dc |

At slow_hot the weight-1 slice shows 7 of its 8 sub-pulses in the 7.5 GHz
burst, so that burst gives no period or energy figure there (none); the
slice block bench reads 0.07 pJ at slow_hot with the 8.0 GHz word. The
model, logic and flow rows have no bench yet. `signoff/pending` gives the
reason for every open row, and the design failures in doc/ record the
attempts.

CI holds the whole run within 180 CPU minutes so that it also lands on a
2-core machine. The sign-off run of commit 4d7b0dc took 150.9 CPU minutes
(user and system) and 22 minutes on eight cores: burst 99, tune 31 and
mismatch 13 (25 samples) minutes, and about 9 for standby, start-up, span,
the build and the tests together. A second clean-clone run with the same
benches (commit f7c1bc1) took 177.2 CPU minutes in 27 minutes; the bench
figures move by about 15 % with the load of the machine, so the margin to
the budget is small. CI prints each bench's CPU minutes at every corner.

## Use

The project needs the `signoff` command, ngspice 45, Yosys with
`read_slang`, KLayout, Magic and Netgen (for `signoff`'s DRC, LVS and
extraction), Python 3 with NumPy and pytest, GNU make and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Run the whole pulser at the typical corner (word search, then three
triggers on transistors), printing its figures:

    make burst

Pass the tests of the measurement code:

    make test

`make gds` draws the core (build/layout/core.gds) and `make extract` writes
its extraction with the merged MIM cells and fingers that both
configurations simulate (build/extracted/core_reduced.spice); neither file
is committed. `make picture` renews doc/core_layout.png from the GDS.

`make slice` runs the edge-path block bench at slow_hot (8.0 GHz word) and
fast_cold (6.5 GHz word), and `make blocks` the bias and decoupling bench.
`make crossings` runs the shortest bench of every block at the four
crossing corners and rewrites doc/crossings.rst. `make signoff` runs every
bench of both configurations at every corner, as CI does (`.ci/run`), which
prints the CPU minutes of each bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: core, chain, combiner, pa, matching, bias, decap, pulser |
| layout/ | the drawing script of the core, its picture and the merging of its extraction |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | synthesis of the sequencer to kit cells and its SPICE netlist writer |
| benches/ | sign-off benches (plain decks and command benches) and block benches |
| measure/ | measurement code: crossings, periods, bursts, energy, word search, tuning curve |
| tests/ | pytest tests of the measurement code and the netlist merging, and the planted faults (tests/faults) |
| signoff/ | configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, crossing corners, layout picture |
