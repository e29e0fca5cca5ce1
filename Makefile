# ------------------------------------------------------------------------------
# Makefile             builds and checks the sram128x32 periphery
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/sram128x32.toml
SEQ     := build/seq
CORNER  ?= tt

GENERATED := cells/sram128x32.spice benches/pattern.sp benches/wake.sp benches/power.sp \
             benches/pattern_schedule.json benches/wake_schedule.json

.PHONY: all seq netlists sizing characterise header test pattern signoff clean

all: seq netlists sizing

# ==== Sequencer and isolation, synthesised to kit cells ========================
seq: $(SEQ)/sram_seq.spice $(SEQ)/sram_iso.spice

$(SEQ)/sram_seq.v $(SEQ)/sram_iso.v: rtl/sram_seq.sv rtl/sram_iso.sv scripts/seq_synth.ys
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -s scripts/seq_synth.ys

$(SEQ)/%.spice: $(SEQ)/%.v scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $@

# ==== Typed-out netlists =======================================================
netlists: $(GENERATED) cells/header.spice

$(GENERATED) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

cells/header.spice: scripts/gen_header.py
	$(PYTHON) scripts/gen_header.py

# ==== Decoder sizing ===========================================================
sizing: tables/decoder_sizes.csv

tables/decoder_sizes.csv: scripts/size_decoder.py tables/le_tt.csv tables/le_ss_cold.csv
	$(PYTHON) scripts/size_decoder.py --csv $@

# Logical-effort and gm/ID tables: minutes of ngspice, so not part of all.
characterise:
	$(PYTHON) scripts/lechar.py tt
	$(PYTHON) scripts/lechar.py ss_cold
	$(PYTHON) scripts/gmid.py

# ==== Checks ===================================================================
test:
	$(PYTHON) -m pytest -q tests

pattern: all
	signoff sim $(CONFIG) pattern --corner $(CORNER) --at tclk_ns=10

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
