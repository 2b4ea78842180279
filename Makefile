# ----------------------------------------------------------------------------
# Makefile        Orgat build, main job and tests
# ----------------------------------------------------------------------------

PDK         := ihp-sg13g2
export PDK

XSCHEM      ?= xschem
XSCHEMRC    ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELL_DIR    := build/cells
CELL_SCH    := $(sort $(wildcard cells/*.sch))
CELL_NET    := $(patsubst cells/%.sch,$(CELL_DIR)/%.spice,$(CELL_SCH))

# xschem needs a writable ~/.xschem, so an empty HOME is replaced by one in build/
XSCHEM_HOME := $(if $(strip $(HOME)),$(HOME),$(CURDIR)/$(CELL_DIR)/home)

RTL_DIR     := build/rtl
RTL_SRC     := rtl/orgat_pkg.sv rtl/orgat_ctrl.sv
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON      ?= python3

.PHONY: all loop cells rtl rtl-test unit blocks test signoff
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------------
# Main job: the closed loop at the typical corner
# ----------------------------------------------------------------------------

all: loop

loop: cells rtl
	signoff sim signoff/orgat.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/orgat.sim.loop/spec/loop/tt doc/lock_transient.png

blocks: cells
	signoff sim signoff/orgat.toml blocks --corner tt

# ----------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ----------------------------------------------------------------------------

test: unit signoff

unit: cells rtl-test
	$(PYTHON) -m pytest -q tests

signoff: cells rtl
	test -n "$(CONFIGS)"
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------

rtl: $(RTL_DIR)/ctrl_unit_tb.vvp

$(RTL_DIR)/ctrl_unit_tb.vvp: $(RTL_SRC) tb/ctrl_unit_tb.sv | $(RTL_DIR)
	$(PYTHON) rtl/gen_lfsr_table.py --check
	iverilog -g2012 -Wall -s ctrl_unit_tb -o $@ $(RTL_SRC) tb/ctrl_unit_tb.sv

# The log is written first and shown after, so vvp's exit status is kept. A
# bench that ran no check fails too.
rtl-test: rtl
	vvp -n $(RTL_DIR)/ctrl_unit_tb.vvp > $(RTL_DIR)/ctrl_unit_tb.log; \
	    status=$$?; cat $(RTL_DIR)/ctrl_unit_tb.log; exit $$status
	grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(RTL_DIR)/ctrl_unit_tb.log

$(RTL_DIR):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

cells: $(CELL_DIR)/all.spice

# ----------------------------------------------------------------------------
# One netlist per schematic
# ----------------------------------------------------------------------------

# xschem exits 0 on a missing symbol, so the netlist itself is checked: one
# .subckt named after the file, no instance without pins, nothing outside it.
$(CELL_DIR)/%.spice: cells/%.sch $(wildcard cells/*.sym) | $(CELL_DIR)
	test -n "$(PDK_ROOT)"
	mkdir -p "$(XSCHEM_HOME)/.xschem"
	rm -f $@
	HOME="$(XSCHEM_HOME)" $(XSCHEM) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/$(CELL_DIR) -N $*.spice $<
	test -s $@
	sed -i '/^\.end$$/d' $@
	test "$$(grep -ci '^\.subckt ' $@)" = 1
	grep -qi '^\.subckt $* ' $@
	grep -qi '^\.ends' $@
	awk 'BEGIN { inside = 0; bad = 0 } \
	     /^\*/ || NF == 0 { next } \
	     tolower($$1) == ".subckt" { inside = 1; next } \
	     tolower($$1) == ".ends" { inside = 0; next } \
	     !inside || /^\./ { print FILENAME ": outside the subckt or a control line: " $$0; bad = 1 } \
	     /^[xXmM]/ { n = 0; for (i = 2; i <= NF; i++) if ($$i !~ /=/) n++; \
	                 if (n < 2) { print FILENAME ": instance without pins: " $$0; bad = 1 } } \
	     END { exit bad }' $@

$(CELL_DIR)/all.spice: $(CELL_NET)
	test -n "$(CELL_NET)"
	cat $^ > $@

$(CELL_DIR):
	mkdir -p $@
