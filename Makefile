# ---------------------------------------------------------------------------
# Makefile   pulser builds, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ      := build/seq

.PHONY: all seq test burst signoff clean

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

# every check
signoff: seq
	signoff run signoff/pulser.toml

clean:
	rm -rf build
