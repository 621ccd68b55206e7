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
  +--v---v---v---v---------v--+  divider lines   +----v---------------+
  | sequencer (kit cells)     |----------------->| chain: launch      |
  +------+-------------+------+   fire           | buffer, 18 cores   |
         | bias_en     +------------------------>| (divider, C_R,     |
         v                                       | unit), e[15:0],    |
  +-------------+  vbn, vbp  +----------------+   | odd reservoirs     |
  | bias        |----------->| SC class-D PA  |<--| combiner on vddc   |
  | (const-gm)  |            | slices 1:2:4   |s  +--------------------+
  +-------------+            +-------+--------+
                                     | pa_out
                             +-------v--------+
                             | matching, Q=10 |---> rfout (50 ohm)
                             +----------------+
```

## Results

The table gives the figures of the sign-off run of 2026-12-20 (signoff
1.6c, `signoff run signoff/pulser.toml`, schematic netlists with estimated
wire loads, transistors throughout). Rows that are not met stand in
`signoff/pending` with their reasons.

The whole pulser does not yet work: the combiner merges the eight
sub-pulses, so no complete burst reaches the antenna, and the function,
period and pulse-energy rows are open. The table gives the figures that the runs named below
made, each at the corners where it was measured.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| function_typical | 0 errors | 4 (no complete burst) | typical | schematic | burst bench, `signoff sim` of 2026-12-20 |
| pulse_energy | 1 pJ at least | 0.40 pJ | typical | schematic | burst bench, `signoff sim` of 2026-12-20 |
| supply_energy | 60 pJ at most | 52.5 pJ | typical | schematic | burst bench, `signoff sim` of 2026-12-20 |
| tune_fmin | 6.5 GHz at most | 1.58 / 3.66 / 3.06 GHz | typical / fast_hot / fast_cold | schematic | sign-off run of 2026-12-20 (commit 8909084) |
| tune_fmax | 8.0 GHz at least | 13.96 / 17.31 / 18.76 GHz | typical / fast_hot / fast_cold | schematic | sign-off run of 2026-12-20 (commit 8909084) |
| fine_step | 28 MHz at most | 16.9 / 17.8 / 21.1 MHz | typical / fast_hot / fast_cold | schematic | sign-off run of 2026-12-20 (commit 8909084) |
| monotonic | 0 MHz at least | 3.54 / 0.57 / -0.03 MHz | typical / fast_hot / fast_cold | schematic | sign-off run of 2026-12-20 (commit 8909084) |
| unit_mismatch | 1.5 % sigma | 1.62 % (25 samples) | typical | schematic | sign-off run of 2026-12-20 (commit 8909084) |
| bias_startup | 2.0 us at most | 1.03 to 1.35 us | all five | schematic | sign-off run of 2026-12-20 (commit 8909084) |
| standby (stretch) | 1 uW at most | 0.070 / 2.72 uW | typical / fast_hot | schematic | sign-off run of 2026-12-20 (commit 8909084) |

At slow_hot and slow_cold the tune bench failed its own check of the
composed curve against direct runs (4.2 and 5.7 MHz at the carry 255/256),
so it gave no figure there. The burst bench of that sign-off run did not
run (its deck lacked the kit's standard-cell library, since mended); the
burst figures come from a later run of the burst bench alone. The model, logic and flow rows have no
bench yet. `signoff/pending` gives the reason for every open row.

## Use

The project needs the `signoff` command, ngspice 45, Yosys with
`read_slang`, Python 3 with NumPy and pytest, GNU make and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Run the whole pulser at the typical corner (word search, then three triggers
and a shaped burst on transistors), printing its figures:

    make burst

Pass the tests of the measurement code:

    make test

`make signoff` runs every bench at every corner, as CI does
(`.ci/run`), and takes over an hour on eight cores.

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
