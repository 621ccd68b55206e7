# ---------------------------------------------------------------------------
# Makefile   pulser builds, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ      := build/seq

.PHONY: all seq test burst slice blocks signoff clean

all: seq

# sequencer netlist
seq: $(SEQ)/sequencer.spice

$(SEQ)/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(SEQ) yosys -q -l $(SEQ)/synth.log -c flow/synth.tcl

$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole pulser at typical
burst: seq
	signoff sim signoff/pulser.toml burst --corner typical

# edge path block bench at its two corners
slice:
	signoff sim benches/blocks/blocks.toml slice --corner slow_hot --out build/signoff/slice_slow_hot
	signoff sim benches/blocks/blocks.toml slice --corner fast_cold --out build/signoff/slice_fast_cold

# bias and decoupling block bench
blocks:
	signoff sim benches/blocks/blocks.toml bias --corner slow_cold --out build/signoff/bias_slow_cold

# every check
signoff: seq
	signoff run signoff/pulser.toml
	signoff run signoff/core.toml

clean:
	rm -rf build
