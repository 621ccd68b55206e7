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

RESULTS_TABLE

The model, logic and flow rows have no bench yet. `signoff/pending` gives
the reason for every open row, and doc/failures.rst records the attempts.

CPU_NOTE

## Use

The project needs the `signoff` command, ngspice 45, Yosys with
`read_slang`, Python 3 with NumPy and pytest, GNU make and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Run the whole pulser at the typical corner (word search, then three
triggers on transistors), printing its figures:

    make burst

Pass the tests of the measurement code:

    make test

`make slice` runs the edge-path block bench at slow_hot (8.0 GHz word) and
fast_cold (6.5 GHz word), and `make blocks` the bias and decoupling bench.
`make signoff` runs every bench of both configurations at every corner, as
CI does (`.ci/run`), which prints the CPU minutes of each bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: core, chain, combiner, pa, matching, bias, decap, pulser |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | synthesis of the sequencer to kit cells and its SPICE netlist writer |
| benches/ | sign-off benches (plain decks and command benches) and block benches |
| measure/ | measurement code: crossings, periods, bursts, energy, word search, tuning curve |
| tests/ | pytest tests of the measurement code |
| signoff/ | configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures |
