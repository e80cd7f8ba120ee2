MACRO_NAME ?= scarp_rows4
MACRO_BITS ?= 4
MACRO_CELLS ?= scarp__propagate_1 scarp__carry_1
MACRO_LEF_DIR ?= lef
MACRO_GDS_DIR ?= build/gds
MACRO_DIR ?= build/macro

MACRO_PLATFORM = $(FLOW_HOME)/platforms/sky130hs
MACRO_LEFS = $(MACRO_CELLS:%=$(MACRO_LEF_DIR)/%.lef)
MACRO_BASE = $(MACRO_DIR)/$(MACRO_NAME)

.PHONY: macro macro-netlist test-macro

macro: $(MACRO_BASE).gds

macro-netlist: $(MACRO_BASE).netlist.v

$(MACRO_BASE).netlist.v $(MACRO_BASE).cdl &: macro/netlist.tcl $(MACRO_LEFS) $(MACRO_CELLS:%=cells/%.cdl)
	tclsh macro/netlist.tcl -bits $(MACRO_BITS) -name $(MACRO_NAME) -lef $(MACRO_LEF_DIR) -cells cells -out $(MACRO_DIR)

$(MACRO_BASE).odb $(MACRO_BASE).def $(MACRO_BASE).v &: $(MACRO_BASE).netlist.v macro/route.tcl macro/floorplan.tcl $(MACRO_LEFS)
	MACRO_NAME=$(MACRO_NAME) MACRO_BITS=$(MACRO_BITS) MACRO_OUT=$(MACRO_DIR) \
	MACRO_NETLIST=$(MACRO_BASE).netlist.v MACRO_LEFS="$(MACRO_LEFS)" \
	openroad -exit -no_init macro/route.tcl > $(MACRO_BASE).log 2>&1 \
		|| { tail -n 20 $(MACRO_BASE).log; exit 1; }
	@grep '^macro ' $(MACRO_BASE).log

$(MACRO_BASE).gds: $(MACRO_BASE).def macro/merge_gds.py $(MACRO_CELLS:%=$(MACRO_GDS_DIR)/%.gds)
	$(PYTHON_EXE) macro/merge_gds.py --def $< --top $(MACRO_NAME) \
		--tech $(MACRO_PLATFORM)/sky130hs.lyt \
		--lef $(MACRO_PLATFORM)/lef/sky130_fd_sc_hs.tlef $(MACRO_PLATFORM)/lef/sky130_fd_sc_hs_merged.lef $(MACRO_LEFS) \
		--gds $(MACRO_PLATFORM)/gds/sky130_fd_sc_hs.gds $(MACRO_CELLS:%=$(MACRO_GDS_DIR)/%.gds) \
		--out $@

test-macro:
	tclsh tests/macro/macro.test
