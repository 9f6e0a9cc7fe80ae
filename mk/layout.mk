# ----------------------------------------------------------------------------
# layout.mk : drawn cells, their DRC, LVS, ELT widths and extraction
# ----------------------------------------------------------------------------
# Every run is single-threaded. GDS, extraction and reports stay in
# $(LAYOUT_DIR) and are never committed.

LAYOUT_CELLS ?= chop_in chop_fb cmfb ota
LAYOUT_DIR   := $(BUILD)/layout
KIT_TECH     := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC        := magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc
KIT_DRC      := $(KIT_TECH)/klayout/tech/drc/run_drc.py
LAYOUT_TCL   := layout/elt.tcl layout/row.tcl layout/parts.tcl layout/block.tcl layout/run.tcl

LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_EXT   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.spice)
LAYOUT_LVS   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.schematic.spice)
LAYOUT_PEX   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/pex/%.spice)
LAYOUT_OWN   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.extracted.spice)

.PHONY: layout layout-extract layout-drc-magic layout-drc-klayout layout-lvs layout-widths layout-rules layout-check layout-picture

# The GDS, the schematics that LVS compares it with and the project's
# extraction, for signoff/core.toml and riegel.toml
layout: $(LAYOUT_GDS) $(LAYOUT_LVS) $(LAYOUT_OWN)

layout-extract: $(LAYOUT_OWN)

layout-check: layout-drc-magic layout-drc-klayout layout-lvs layout-widths layout-rules

# Magic writes the .mag and the GDS together; an old .mag would be loaded
# instead of drawn anew, so it is removed first. Magic leaves rhigh's nSD and
# the resistors' EXTBlock out of the GDS, which layout/implants.py adds from
# the list of resistors that the cell's script writes.
$(LAYOUT_DIR)/%.gds $(LAYOUT_DIR)/%.mag &: layout/%.tcl ip/%.spice $(LAYOUT_TCL) layout/implants.py
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/$*.mag $(LAYOUT_DIR)/$*.gds $(LAYOUT_DIR)/$*.resistors
	cd $(LAYOUT_DIR) && SCRIPT=$(CURDIR)/layout/$*.tcl LAYOUT_OUT=$(CURDIR)/$(LAYOUT_DIR) \
		$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $*.draw.log
	@test -s $(LAYOUT_DIR)/$*.gds
	python3 layout/implants.py $(LAYOUT_DIR)/$*.gds $$(test -f $(LAYOUT_DIR)/$*.resistors && echo $(LAYOUT_DIR)/$*.resistors) \
		|| { rm -f $(LAYOUT_DIR)/$*.gds; exit 1; }

# The subcircuit without its wire-load estimates, which are not drawn
$(LAYOUT_DIR)/%.schematic.spice: ip/%.spice riegel/drawn.py
	@mkdir -p $(LAYOUT_DIR)
	python3 -m riegel.drawn schematic ip/$*.spice $* $@

# Devices only, no parasitics: the netlist that netgen compares, extracted
# from the GDS as it is shipped, less the shorted dummies that netgen would
# count as devices.
$(LAYOUT_DIR)/%.spice $(LAYOUT_DIR)/%.ext &: $(LAYOUT_DIR)/%.gds layout/extract.tcl riegel/drawn.py
	cd $(LAYOUT_DIR) && CELL=$* SCRIPT=$(CURDIR)/layout/extract.tcl \
		$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $*.extract.log
	@test -s $(LAYOUT_DIR)/$*.spice
	python3 -m riegel.drawn undummy $(LAYOUT_DIR)/$*.spice

# Devices and wiring capacitance, no resistance, in a folder of its own so
# that its .ext does not replace the LVS one.
$(LAYOUT_PEX): $(LAYOUT_DIR)/pex/%.spice: $(LAYOUT_DIR)/%.gds layout/pex.tcl
	@mkdir -p $(LAYOUT_DIR)/pex
	rm -f $@ $(LAYOUT_DIR)/pex/$*.ext
	cd $(LAYOUT_DIR)/pex && CELL=$* GDS=../$*.gds SCRIPT=$(CURDIR)/layout/pex.tcl \
		$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $*.log
	@test -s $@ && test -s $(LAYOUT_DIR)/pex/$*.ext

# The netlist that the benches simulate: Magic's, in the schematic's port
# order, with every ELT sized by Giraldo's model from its drawn ring.
$(LAYOUT_OWN): $(LAYOUT_DIR)/%.extracted.spice: $(LAYOUT_DIR)/pex/%.spice ip/%.spice riegel/drawn.py riegel/elt.py
	python3 -m riegel.drawn extracted $(LAYOUT_DIR)/$*.gds $(LAYOUT_DIR)/pex/$*.ext $< ip/$*.spice $@

# Both DRC targets pass the kit's Gat.f on ELT ring gates alone, which no
# ring can meet (failures item 18, signoff/pending), and fail on any other
# rule, on a Gat.f marker off every ring, and on a run that did not finish.
layout-drc-magic: $(LAYOUT_GDS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		( cd $(LAYOUT_DIR) && CELL=$$cell SCRIPT=$(CURDIR)/layout/drc.tcl \
			$(MAGIC) $(CURDIR)/layout/run.tcl </dev/null > $$cell.magic-drc.log ) || status=1; \
		echo "== $$cell"; grep -E '^ +[0-9]+  |^magic drc:' $(LAYOUT_DIR)/$$cell.magic-drc.log; \
		python3 -m riegel.drc magic $(LAYOUT_DIR)/$$cell.gds $(LAYOUT_DIR)/$$cell.magic-drc.log || status=1; \
	done; exit $$status

# The kit's deck, main and extra rules, density left out: a cell is no tile.
# run_drc.py exits non-zero on any error, so its report decides.
layout-drc-klayout: $(LAYOUT_GDS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		rm -rf $(LAYOUT_DIR)/klayout-drc/$$cell; \
		python3 $(KIT_DRC) --path=$(LAYOUT_DIR)/$$cell.gds --topcell=$$cell \
			--run_dir=$(LAYOUT_DIR)/klayout-drc/$$cell --mp=1 --density_thr=1 --no_density \
			> $(LAYOUT_DIR)/$$cell.klayout-drc.log 2>&1 || true; \
		echo "== $$cell"; grep -E 'Rule .*: [1-9][0-9]* error' $(LAYOUT_DIR)/$$cell.klayout-drc.log; \
		python3 -m riegel.drc klayout $(LAYOUT_DIR)/$$cell.gds $(LAYOUT_DIR)/klayout-drc/$$cell \
			$(LAYOUT_DIR)/$$cell.klayout-drc.log || status=1; \
	done; exit $$status

layout-lvs: $(LAYOUT_EXT) $(LAYOUT_LVS)
	@status=0; for cell in $(LAYOUT_CELLS); do \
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

# The picture in doc/layout.rst, committed; remade after a layout change.
layout-picture: $(LAYOUT_GDS) layout/picture.py
	python3 layout/picture.py doc/layout_core.png $(LAYOUT_GDS)
