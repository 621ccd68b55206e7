# ---------------------------------------------------------------------------
# Makefile   pulser builds, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ      := build/seq
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all seq gds extract picture test burst slice blocks crossings signoff clean

all: seq

# sequencer netlist
seq: $(SEQ)/sequencer.spice

$(SEQ)/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(SEQ) yosys -q -l $(SEQ)/synth.log -c flow/synth.tcl

$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

# drawn core
gds: build/layout/core.gds

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder, so every KLayout run gets a folder of its own.
build/layout/core.gds: layout/core.py
	mkdir -p build/layout/tmp-gds
	TMPDIR=build/layout/tmp-gds $(KLAYOUT) layout/core.py

# extracted core, its parallel MIM cells merged for the chain decks
extract: build/extracted/core_reduced.spice

build/extracted/core.spice: build/layout/core.gds circuits/core.spice
	signoff extract signoff/core.toml core -D reduced=

build/extracted/core_reduced.spice: build/extracted/core.spice layout/reduce.py
	$(PYTHON) layout/reduce.py $< $@

# picture of the drawn core for the datasheet
picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/render.py
	mkdir -p build/layout/tmp-picture
	TMPDIR=build/layout/tmp-picture $(KLAYOUT) layout/render.py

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

# shortest bench of every block at the crossing corners, three at a time
crossings:
	$(PYTHON) -m benches.crossings

# every check
signoff: seq extract
	signoff run signoff/pulser.toml
	signoff run signoff/core.toml

clean:
	rm -rf build
