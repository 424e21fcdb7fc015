# ============================================================================
# Makefile -- build, test and sign off zd_driver
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The signed-off driver and a second sizing that is drawn and extracted only.
CELLS    := zd_driver zd_driver_40p
ZARIN    := bin/zarin $(wildcard lib/zarin/*.tcl)

.PHONY: all netlist layout views char size agreement sized-check cace-venv cace cace-check signoff test clean

all: netlist layout views

# ----------------------------------------------------------------------------
# Schematic, symbol and datasheet, and the schematic netlist
# ----------------------------------------------------------------------------
# xschem may exit 1 without a netlist where HOME has no .xschem folder.
netlist: $(CELLS:%=build/xschem/%.spice)

# The generated schematic is compared with the committed one after the
# netlist is made, so make keeps it.
.PRECIOUS: build/bench/%.sch

build/bench/%.sch: design/%.params $(ZARIN)
	bin/zarin bench driver -params $< -o build/bench

build/xschem/%.spice: build/bench/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(dir $@) -N $(notdir $@) $<
	@test -s $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: design/%.params layout/zd_driver.tcl $(ZARIN)
	bin/zarin layout driver -params $< -o build

# ----------------------------------------------------------------------------
# Hand-over views and the LEF pins
# ----------------------------------------------------------------------------
# The Verilog takes its corner delays from the committed table, so a clean
# clone rebuilds it without a sign-off run.
views: build/views/zd_driver.v

build/views/zd_driver.v: design/zd_driver.params design/zd_driver.delays signoff/driver.limits.toml $(ZARIN)
	bin/zarin views driver -params design/zd_driver.params -delays design/zd_driver.delays -o build/views

.PHONY: lef-check
lef-check: layout
	@status=0; for cell in $(CELLS); do \
	  klayout -b -r layout/lef_pins.py -rd lef=build/lef/$$cell.lef -rd gds=build/gds/$$cell.gds || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Layout rules of the project
# ----------------------------------------------------------------------------
.PHONY: guard-ring mirrored-pair

guard-ring: $(CELLS:%=build/gds/%.gds)
	@status=0; for cell in $(CELLS); do \
	  klayout -b -r layout/guard_ring.py -rd gds=build/gds/$$cell.gds -rd top=$$cell || status=1; \
	done; exit $$status

mirrored-pair: $(CELLS:%=build/gds/%.gds)
	@status=0; for cell in $(CELLS); do \
	  klayout -b -r layout/mirrored_pair.py -rd gds=build/gds/$$cell.gds -rd top=$$cell || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------
# MUP is drawn at 0.5 um, so the pfet is characterised at that length too.
# The stamp keeps a second make from rewriting tables that a running test or
# sizing reads.
CHAR := build/char/sky130A.done

char: $(CHAR)

$(CHAR): $(ZARIN)
	bin/zarin char nfet_01v8_lvt pfet_01v8_lvt -l 0.35
	bin/zarin char pfet_01v8_lvt -l 0.5
	touch $@

# ----------------------------------------------------------------------------
# Sizing and its agreement with ngspice
# ----------------------------------------------------------------------------
# CI sizes the driver afresh, and signoff compares the result with the
# committed design/zd_driver.params.
size: char
	bin/zarin size driver -vdd 0.4 -cload 10p -fclk 160k -o build/zd_driver.params

build/zd_driver.params:
	$(MAKE) size

agreement: char
	bin/zarin agreement

# ----------------------------------------------------------------------------
# Tool sizing on the schematic
# ----------------------------------------------------------------------------
# The sized driver stands in for the schematic netlist in a copy of the
# sign-off set-up, and zarin sized-check judges the binding rows of that run.
# signoff sim exits 1 on a missed row, which is left to the judge, and 2
# when it cannot run, which fails here.
PARAMS     ?= build/zd_driver.params
SIZED      := build/sized-check
SIZED_JOBS ?= 2

sized-check:
	rm -rf $(SIZED)
	mkdir -p $(SIZED)/signoff $(SIZED)/build/xschem
	cp signoff/*.toml signoff/pending $(SIZED)/signoff/
	cp -r benches $(SIZED)/
	bin/zarin netlist driver -params $(PARAMS) -o $(SIZED)/build/xschem/zd_driver.spice
	cd $(SIZED) && { signoff sim signoff/driver.toml tran ratio mc stress hold --schematic \
	  -j $(SIZED_JOBS) --out build/signoff/driver; test $$? -le 1; }
	bin/zarin sized-check -values $(SIZED)/build/signoff/driver/spec/values.csv -o $(SIZED)/table.txt

# ----------------------------------------------------------------------------
# CACE
# ----------------------------------------------------------------------------
# CACE runs the committed datasheet on its own netlist of xschem/zd_driver.sch,
# the delay and energy rows at their corners, one ngspice process at a time.
# It exits 2 when a row fails and 1 when a run fails, and both fail here.
VENV         := build/venv
CACE_VERSION := 2.13.0
CACE_RUN     := build/cace
CACE_ROWS    := delay energy

cace-venv: $(VENV)/bin/cace

$(VENV)/bin/cace:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check cace==$(CACE_VERSION)
	test "$$($(VENV)/bin/cace --version)" = "cace $(CACE_VERSION)"

cace: $(VENV)/bin/cace
	rm -rf $(CACE_RUN)
	@mkdir -p $(CACE_RUN) $(HOME)/.xschem
	$(VENV)/bin/cace views/zd_driver.yaml -s schematic -p $(CACE_ROWS) -j 1 \
	  --parallel-parameters 1 --sequential --no-progress-bar --no-plot --run-path $(CACE_RUN)/runs
	cp $(CACE_RUN)/runs/RUN_*/summary.md $(CACE_RUN)/summary.md
	for row in $(CACE_ROWS); do \
	  cp $(CACE_RUN)/runs/RUN_*/parameters/$$row/simulation_summary.csv $(CACE_RUN)/$$row.csv || exit 1; \
	done

# The tran bench on the schematic netlist at the same corner. signoff sim
# exits 1 on a missed row, which is left to the comparison, and 2 when it
# cannot run, which fails here.
cace-check: netlist
	{ signoff sim signoff/driver.toml tran --schematic --corner tt_27 -j 1 \
	  --out $(CACE_RUN)/tran; test $$? -le 1; }
	bin/zarin cace-check -cace $(CACE_RUN) -values $(CACE_RUN)/tran/spec/values.csv \
	  -corner tt_27 -o $(CACE_RUN)/check.txt

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: all build/zd_driver.params
	signoff run signoff/driver.toml

# After make signoff: the committed delay table against the run just made.
.PHONY: delays-check
delays-check:
	bin/zarin views driver -check build/signoff/driver -delays design/zd_driver.delays

test: netlist char
	tclsh tests/all.tcl

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------------
# Written from the last sign-off run in build/signoff/driver, the
# second-cycle cell's values in doc/runs/second-cycle.csv and the
# capacitance-only values in doc/runs/c-only.csv, and from build/agreement.txt
# and build/sized-check/table.txt of the same sources. RUN names the run.
SPEC   := build/signoff/driver/spec
LIMITS := signoff/driver.toml
PRINT  := tclsh doc/printed.tcl -run "$(RUN)" -limits $(LIMITS)
SECOND_RUN := CI run of commit 6a3ccd2 (.ci/run on a clean clone, 2 cores, \
  23 December 2026, extraction with wire resistance)

.PHONY: tables
tables:
	@test -n "$(RUN)" || { echo "make tables RUN='sign-off run of ...'" >&2; exit 1; }
	cp $(SPEC)/values.csv doc/runs/rc.csv
	tclsh doc/figures.tcl -run "$(RUN)" -limits $(LIMITS) doc/runs/rc.csv \
	  -first doc/runs/second-cycle.csv -first-name "second-cycle cell" -first-run "$(SECOND_RUN)" \
	  -against doc/runs/c-only.csv -against-run "capacitance-only run of the same sources" \
	  > doc/tables/figures.rst
	tclsh doc/figures.tcl -summary -run "$(RUN)" -limits $(LIMITS) doc/runs/rc.csv > doc/tables/summary.rst
	tclsh doc/pins.tcl -run "$(RUN)" build/lef/zd_driver.lef > doc/tables/pins.rst
	$(PRINT) $(SPEC)/tran   fall_ns rise_ns settle_cycles > doc/tables/tran.rst
	$(PRINT) $(SPEC)/ratio  fall_ns rise_ns plain_fall_ns plain_rise_ns gain > doc/tables/ratio.rst
	$(PRINT) $(SPEC)/leak   ileak_low_na ileak_high_na ileak_na > doc/tables/leak.rst
	$(PRINT) $(SPEC)/vmin   vdd_min_v > doc/tables/vmin.rst
	$(PRINT) $(SPEC)/stress vmax_v vfwd_v vxp_v vxn_v vwell_v restart_low_ns restart_high_ns > doc/tables/stress.rst
	$(PRINT) $(SPEC)/hold   hold_high_us hold_low_us fmin_khz > doc/tables/hold.rst
	$(PRINT) $(SPEC)/drive  r_max_kohm tin_rise_ns tin_fall_ns tin_max_ns q_edge_pc > doc/tables/drive.rst
	cp build/agreement.txt doc/runs/agreement.txt
	cp build/sized-check/table.txt doc/runs/sized-check.txt
	tclsh doc/sizing.tcl -run "$(RUN)" -values doc/runs/rc.csv \
	  -params design/zd_driver.params -params-run "$(RUN)" \
	  -other-params doc/runs/second-cycle.params > doc/tables/sizing.rst
