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
the carrier in steps of one divider LSB. The reservoir voltage is a fixed
fraction of vdd, so the carrier at a given word follows the supply, and the
word must be set for the supply in use. Only droop during the burst is held
off.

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

The first table gives every row of the specification from the clean-clone
CI run of commit 99e9c79 on 2026-12-21 (`.ci/run`, SIGNOFF OPEN), with the
drawn core as extracted and every other block as a schematic with estimated
wire loads. Rows that are not met stand in `signoff/pending` with their
reasons, and the design failures in doc/failures.rst record the attempts.

| Row | Limit | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | 0 | | | | |
| function | 0 errors | 0 | 0 | 0 | 0 | 0 |
| tune_fmin | 6.5 GHz at most | 1.71 | 0.77 | 0.41 | 4.01 | 3.38 |
| tune_fmax | 8.0 GHz at least | 15.34 | 10.67 | 11.22 | 19.22 | 20.89 |
| fine_step | 28 MHz at most | 19.3 | 18.7 | 21.5 | 21.2 | 24.8 |
| monotonic | 0 MHz at least | 5.43 | 3.06 | 2.42 | 7.56 | 7.88 |
| period_var | 1 % at most | 3.70 | 5.73 | 5.58 | 3.30 | 3.08 |
| unit_mismatch | 1.5 % sigma at most | 0.97 (25 samples) | | | | |
| pulse_energy | 1 pJ at least | 0.19 | 0.07 | 0.07 | 0.35 | 0.41 |
| supply_energy | 60 pJ at most | 73.3 | | | | |
| bias_startup | 2.0 us at most | 1.05 | 1.31 | 1.37 | 1.00 | 1.00 |
| core_fmin (core configuration) | 6.5 GHz at most | 1.71 | 0.77 | 0.41 | 4.01 | 3.38 |
| core_fmax (core configuration) | 8.0 GHz at least | 15.34 | 10.67 | 11.22 | 19.22 | 20.89 |
| standby (stretch), clk stopped | 1 uW at most | 0.054 | 0.028 | 0.005 | 2.069 | 0.184 |

The tuning rows (tune_fmin, tune_fmax, core_fmin and core_fmax) are the
chain's own carrier at words 0 and 1023, read on a chain segment with a
capacitor in place of each level-shifter tap. They are not the tuning range
at rfout. The taps fail at the lowest words, so a burst reaches rfout only
for words in and near the band.

The core configuration passes DRC, LVS and extraction on the drawn core, and
both planted faults of the core fail what they aim at (SIGNOFF PASS for
signoff/core.toml). The model, logic and flow rows have no bench yet.

The second table sets the tuning and period figures of the extracted core
beside those of the schematic core, which carried estimated landing and
wire loads, C_R of 2.39 pF and 0.35 pF of carry trims (sign-off run of
commit 4d7b0dc, 2026-12-21). The drawn core needed 1.02 pF of trims and
C_R of 3.15 pF (datasheet, section 5), which widens its range and its
steps. The tuning figures of both netlists come from the chain segment,
without the taps.

| Figure | Netlist | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| tune_fmin (GHz) | extracted | 1.71 | 0.77 | 0.41 | 4.01 | 3.38 |
| | schematic | 1.35 | 0.62 | 0.31 | 3.21 | 2.66 |
| tune_fmax (GHz) | extracted | 15.34 | 10.67 | 11.22 | 19.22 | 20.89 |
| | schematic | 12.62 | 8.85 | 9.25 | 15.74 | 17.05 |
| fine_step (MHz) | extracted | 19.3 | 18.7 | 21.5 | 21.2 | 24.8 |
| | schematic | 14.7 | 11.5 | 13.3 | 15.8 | 18.4 |
| monotonic (MHz) | extracted | 5.43 | 3.06 | 2.42 | 7.56 | 7.88 |
| | schematic | 3.61 | 2.06 | 1.58 | 5.25 | 5.39 |
| period_var (%) | extracted | 3.70 | 5.73 | 5.58 | 3.30 | 3.08 |
| | schematic | 2.90 | none | 8.51 | 3.70 | 2.51 |
| unit_mismatch (% sigma) | extracted | 0.97 | | | | |
| | schematic | 1.49 | | | | |

In the schematic run the weight-1 slice missed a sub-pulse at slow_hot, so
that burst gave no period figure (none).

CI holds the whole run within 180 CPU minutes so that it also lands on a
2-core machine, and prints each bench's CPU minutes at every corner. The run
of commit 99e9c79 took 154.5 CPU minutes (user and system) in 22 minutes
on eight cores: burst 98.1, tune 29.9 and mismatch 13.2 (25 samples)
minutes, and the rest for standby, start-up, the core configuration with its
faults, the build and the tests.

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
