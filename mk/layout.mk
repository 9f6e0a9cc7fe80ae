# ----------------------------------------------------------------------------
# layout.mk : drawn cells, their DRC, LVS and ELT widths
# ----------------------------------------------------------------------------
# Every run is single-threaded. GDS, extraction and reports stay in
# $(LAYOUT_DIR) and are never committed.

LAYOUT_CELLS ?= chop_in chop_fb
LAYOUT_DIR   := $(BUILD)/layout
KIT_TECH     := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC        := magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc
KIT_DRC      := $(KIT_TECH)/klayout/tech/drc/run_drc.py
LAYOUT_TCL   := layout/elt.tcl layout/row.tcl layout/run.tcl

LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_EXT   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.spice)

.PHONY: layout layout-drc-magic layout-drc-klayout layout-lvs layout-widths layout-rules layout-check

layout: $(LAYOUT_GDS)

layout-check: layout-drc-magic layout-drc-klayout layout-lvs layout-widths layout-rules

# Magic writes the .mag and the GDS together; an old .mag would be loaded
# instead of drawn anew, so it is removed first.
$(LAYOUT_DIR)/%.gds $(LAYOUT_DIR)/%.mag &: layout/%.tcl ip/%.spice $(LAYOUT_TCL)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/$*.mag $(LAYOUT_DIR)/$*.gds
	cd $(LAYOUT_DIR) && SCRIPT=$(CURDIR)/layout/$*.tcl LAYOUT_OUT=$(CURDIR)/$(LAYOUT_DIR) \
		$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $*.draw.log
	@test -s $(LAYOUT_DIR)/$*.gds

# Devices only, no parasitics: the netlist that netgen compares.
$(LAYOUT_DIR)/%.spice $(LAYOUT_DIR)/%.ext &: $(LAYOUT_DIR)/%.mag layout/extract.tcl
	cd $(LAYOUT_DIR) && CELL=$* SCRIPT=$(CURDIR)/layout/extract.tcl \
		$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $*.extract.log
	@test -s $(LAYOUT_DIR)/$*.spice

layout-drc-magic: $(LAYOUT_GDS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		( cd $(LAYOUT_DIR) && CELL=$$cell SCRIPT=$(CURDIR)/layout/drc.tcl \
			$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $$cell.magic-drc.log ) || status=1; \
		echo "== $$cell"; grep -E '^ +[0-9]+  |^magic drc:' $(LAYOUT_DIR)/$$cell.magic-drc.log; \
		grep -qx 'magic drc: 0 errors' $(LAYOUT_DIR)/$$cell.magic-drc.log || status=1; \
	done; exit $$status

# The kit's deck, main and extra rules, density left out: a cell is no tile.
layout-drc-klayout: $(LAYOUT_GDS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		rm -rf $(LAYOUT_DIR)/klayout-drc/$$cell; \
		python3 $(KIT_DRC) --path=$(LAYOUT_DIR)/$$cell.gds --topcell=$$cell \
			--run_dir=$(LAYOUT_DIR)/klayout-drc/$$cell --mp=1 --density_thr=1 --no_density \
			> $(LAYOUT_DIR)/$$cell.klayout-drc.log 2>&1 || status=1; \
		echo "== $$cell"; grep -E 'Rule .*: [1-9][0-9]* error' $(LAYOUT_DIR)/$$cell.klayout-drc.log; \
		grep -E 'Number of DRC errors' $(LAYOUT_DIR)/$$cell.klayout-drc.log; \
	done; exit $$status

layout-lvs: $(LAYOUT_EXT)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		python3 -m riegel.drawn schematic ip/$$cell.spice $$cell $(LAYOUT_DIR)/$$cell.schematic.spice || status=1; \
		( cd $(LAYOUT_DIR) && netgen -batch lvs "$$cell.spice $$cell" "$$cell.schematic.spice $$cell" \
			$(CURDIR)/layout/netgen_setup.tcl $$cell.lvs.out > $$cell.netgen.log 2>&1 ) || status=1; \
		echo "== $$cell"; grep -E 'Final result|Property errors' $(LAYOUT_DIR)/$$cell.lvs.out; \
		grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/$$cell.lvs.out || status=1; \
		! grep -q 'Property errors were found' $(LAYOUT_DIR)/$$cell.lvs.out || status=1; \
	done; exit $$status

layout-widths: $(LAYOUT_EXT)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		python3 -m riegel.drawn widths $(LAYOUT_DIR)/$$cell.gds $(LAYOUT_DIR)/$$cell.ext ip/$$cell.spice || status=1; \
	done; exit $$status

layout-rules: $(LAYOUT_GDS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		python3 -m riegel.rules $(LAYOUT_DIR)/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status
