# ============================================================================
# Makefile -- build, test and sign off zd_driver
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLIST  := build/xschem/zd_driver.spice
GDS      := build/gds/zd_driver.gds

.PHONY: all netlist layout signoff test clean

all: netlist layout

# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------
# xschem may exit 1 without a netlist where HOME has no .xschem folder.
netlist: $(NETLIST)

$(NETLIST): xschem/zd_driver.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(dir $@) -N $(notdir $@) $<
	@test -s $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/zd_driver.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zd_driver.tcl </dev/null
	@test -s $@

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: all
	signoff run signoff/driver.toml

test: netlist
	tclsh tests/all.tcl

clean:
	rm -rf build
