# ------------------------------------------------------------------------------
# Makefile             builds and checks the sram128x32 periphery
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/sram128x32.toml
SEQ     := build/seq
CORNER  ?= tt

GENERATED := cells/sram128x32.spice benches/pattern.sp benches/wake.sp benches/power.sp \
             benches/pattern_schedule.json benches/wake_schedule.json

.PHONY: all setup seq netlists sizing layout extract characterise header test pattern model signoff crossings timing plots clean

all: setup seq netlists sizing layout extract

# ==== Python packages ==========================================================
# Installed into whichever environment runs $(PYTHON): a virtual environment
# when one is active, else the interpreter's own or the user's site.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==== Sequencer and isolation, synthesised to kit cells ========================
seq: $(SEQ)/sram_seq.spice $(SEQ)/sram_iso.spice

$(SEQ)/sram_seq.v $(SEQ)/sram_iso.v &: rtl/sram_seq.sv rtl/sram_iso.sv scripts/seq_synth.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -c scripts/seq_synth.tcl

$(SEQ)/%.spice: $(SEQ)/%.v scripts/seq_netlist.py | setup
	$(PYTHON) scripts/seq_netlist.py $< $@

# ==== Typed-out netlists =======================================================
netlists: $(GENERATED) cells/header.spice cells/rowdec.spice

$(GENERATED) &: scripts/gen_benches.py | setup
	$(PYTHON) scripts/gen_benches.py

cells/header.spice: scripts/gen_header.py | setup
	$(PYTHON) scripts/gen_header.py

cells/rowdec.spice: scripts/gen_rowdec.py scripts/size_decoder.py | setup
	$(PYTHON) scripts/gen_rowdec.py

# ==== Decoder sizing ===========================================================
sizing: tables/decoder_sizes.csv

tables/decoder_sizes.csv: scripts/size_decoder.py tables/le_tt.csv tables/le_ss_cold.csv | setup
	$(PYTHON) scripts/size_decoder.py --csv $@

# ==== Drawn core ===============================================================
CORE_GDS   := build/gds/rowdrv8.gds build/gds/predec2to4.gds
COLUMN_GDS := build/gds/precharge.gds build/gds/colmux2.gds build/gds/wdrv.gds build/gds/senseamp.gds
HEADER_GDS := build/gds/header.gds
LAYOUT     := $(CORE_GDS) $(COLUMN_GDS) $(HEADER_GDS)

layout: $(LAYOUT)

$(CORE_GDS) &: layout/draw_core.py tables/decoder_sizes.csv cells/rowdrv8.spice | setup
	$(PYTHON) layout/draw_core.py --out build/gds

$(COLUMN_GDS) &: layout/draw_column.py | setup
	$(PYTHON) layout/draw_column.py --out build/gds

$(HEADER_GDS): layout/draw_header.py scripts/gen_header.py | setup
	$(PYTHON) layout/draw_header.py --out build/gds

# ==== Extraction of the drawn cells ============================================
# Magic's extraction of each drawn cell with its parallel fingers merged, which
# the configurations simulate in place of one device a finger. Remade from the
# GDS on every build.
PDK_ROOT    ?= /opt/pdk
DRAWN       := rowdrv8 predec2to4 precharge colmux2 wdrv senseamp header
EXTRACT_DIR := build/extracted/merged
MERGED      := $(DRAWN:%=$(EXTRACT_DIR)/%.spice)

extract: $(MERGED)

$(EXTRACT_DIR)/%.spice: build/gds/%.gds cells/%.spice layout/extract_core.tcl scripts/merge_fingers.py | setup
	mkdir -p $(EXTRACT_DIR)
	rm -f $@ $(EXTRACT_DIR)/$*.magic.spice
	CELLS="$*" GDS_DIR=build/gds OUT_DIR=$(EXTRACT_DIR) \
		magic -dnull -noconsole -rcfile /dev/null -T $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech \
		layout/extract_core.tcl > $(EXTRACT_DIR)/$*.magic.log 2>&1
	$(PYTHON) scripts/merge_fingers.py --source $< $(EXTRACT_DIR)/$*.magic.spice cells/$*.spice $@

# Logical-effort and gm/ID tables: minutes of ngspice, so not part of all.
characterise:
	$(PYTHON) scripts/lechar.py --corner tt
	$(PYTHON) scripts/lechar.py --corner ss_cold
	$(PYTHON) scripts/gmid.py

# ==== Checks ===================================================================
test: setup
	$(PYTHON) -m pytest -q tests

pattern: all
	signoff sim $(CONFIG) pattern --corner $(CORNER) --at tclk_ns=10

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# ==== Crossings of the corner ranges ===========================================
# Outside CI: each block's shortest bench once at every crossing of
# benches/crossings.toml, two jobs at a time by default, the drawn blocks' own
# benches among them.
CROSSING_BENCHES ?= decode column cellmargin saoffset leak rowdrv8_delay predec_delay \
                    precharge_restore colmux_read wdrv_write sa_decision sa_sysoffset \
                    header_ron header_leak
CROSSINGS        ?= build/crossings
CROSSING_JOBS    ?= 2
CROSSING_SAMPLES ?= 50

# The summary is written even when a bench cannot run, and the exit status is
# signoff's.
crossings: all
	mkdir -p $(CROSSINGS)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) \
		--samples $(CROSSING_SAMPLES) --out $(CROSSINGS)/run \
		> $(CROSSINGS)/sim.log 2>&1; status=$$?; cat $(CROSSINGS)/sim.log; \
	{ echo "# Crossings"; echo; \
	  echo "signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --samples $(CROSSING_SAMPLES) (drawn cells extracted, the rest schematic)"; echo; \
	  cat $(CROSSINGS)/sim.log; echo; cat $(CROSSINGS)/run/spec/table.md; } > $(CROSSINGS)/summary.md; \
	exit $$status

# ==== Timing parameters and datasheet plots ===================================
# Bisections on the column and input-latch benches at the worst corner. Each
# minimum is run once at the other corners and bisected again where it misses,
# the cycle, low time and CE set-up also at every crossing of
# benches/crossings.toml, and the cycle is bisected at every corner on its own
# (tables/timing_cycle_corners.csv). A column run takes about 1 GB, so at most
# TIMING_JOBS ngspice runs go at once. It takes over an hour, so it is not part
# of all. The wake rows and the plots are read from a sign-off folder.
TIMING_CORNER ?= ss_cold
TIMING_OUT    ?= build/timing
TIMING_JOBS   ?= 3
SIGNOFF_RUN   ?= build/signoff/sram128x32

timing: all
	$(PYTHON) scripts/timing_sweep.py --corner $(TIMING_CORNER) --check-corners --check-crossings \
		--cycle-corners --jobs $(TIMING_JOBS) --out $(TIMING_OUT) --signoff-dir $(SIGNOFF_RUN)

# PLOT_LABEL names the run in each figure's footnote; the folder by default.
plots:
	$(PYTHON) scripts/plot_datasheet.py $(SIGNOFF_RUN) $(if $(PLOT_LABEL),--label "$(PLOT_LABEL)")

clean:
	rm -rf build
