MACRO_NAME ?= scarp_rows8
MACRO_BITS ?= 8
MACRO_LEF_DIR ?= lef
MACRO_GDS_DIR ?= build/gds
MACRO_DIR ?= build/macro

# the including Makefile names the cells, from their descriptions
ifeq ($(strip $(MACRO_CELLS)),)
$(error MACRO_CELLS is empty, set it to the cells that the macro's LEF and GDS come from)
endif

MACRO_PLATFORM = $(FLOW_HOME)/platforms/sky130hs
MACRO_TECH_LEF = $(MACRO_PLATFORM)/lef/sky130_fd_sc_hs.tlef
MACRO_LEFS = $(MACRO_CELLS:%=$(MACRO_LEF_DIR)/%.lef)
MACRO_BASE = $(MACRO_DIR)/$(MACRO_NAME)

.PHONY: macro macro-netlist

macro: $(MACRO_BASE).gds

macro-netlist: $(MACRO_BASE).netlist.v

$(MACRO_BASE).netlist.v $(MACRO_BASE).cdl &: macro/netlist.tcl macro/floorplan.tcl blocks/floorplan.tcl blocks/options.tcl $(wildcard formats/*.tcl) \
		char/description.tcl char/logic.tcl $(MACRO_LEFS) $(MACRO_CELLS:%=cells/%.char.tcl)
	tclsh macro/netlist.tcl -bits $(MACRO_BITS) -name $(MACRO_NAME) -lef $(MACRO_LEF_DIR) -cells cells -out $(MACRO_DIR)

$(MACRO_BASE).odb $(MACRO_BASE).def $(MACRO_BASE).v &: $(MACRO_BASE).netlist.v macro/route.tcl macro/floorplan.tcl $(wildcard blocks/*.tcl) \
		$(wildcard formats/*.tcl) $(MACRO_TECH_LEF) $(MACRO_LEFS)
	MACRO_NAME=$(MACRO_NAME) MACRO_BITS=$(MACRO_BITS) MACRO_OUT=$(MACRO_DIR) \
	MACRO_NETLIST=$(MACRO_BASE).netlist.v MACRO_LEFS="$(MACRO_LEFS)" \
	openroad -exit -no_init macro/route.tcl > $(MACRO_BASE).log 2>&1 \
		|| { tail -n 20 $(MACRO_BASE).log; exit 1; }
	@grep '^macro ' $(MACRO_BASE).log

$(MACRO_BASE).gds: $(MACRO_BASE).def blocks/merge_gds.py $(MACRO_CELLS:%=$(MACRO_GDS_DIR)/%.gds)
	$(PYTHON_EXE) blocks/merge_gds.py --def $< --top $(MACRO_NAME) \
		--tech $(MACRO_PLATFORM)/sky130hs.lyt \
		--lef $(MACRO_TECH_LEF) $(MACRO_PLATFORM)/lef/sky130_fd_sc_hs_merged.lef $(MACRO_LEFS) \
		--gds $(MACRO_PLATFORM)/gds/sky130_fd_sc_hs.gds $(MACRO_CELLS:%=$(MACRO_GDS_DIR)/%.gds) \
		--out $@
