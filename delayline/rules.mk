DELAYLINE_LENGTH ?= 3
DELAYLINE_NAME ?= scarp_delayline
DELAYLINE_CELL ?= scarp__delay3_1
DELAYLINE_CELL_LEF ?= lef/$(DELAYLINE_CELL).lef
DELAYLINE_CELL_GDS ?= build/gds/$(DELAYLINE_CELL).gds
DELAYLINE_DIR ?= build/delayline

DELAYLINE_PLATFORM = $(FLOW_HOME)/platforms/sky130hs
DELAYLINE_BASE = $(DELAYLINE_DIR)/$(DELAYLINE_NAME)

.PHONY: delayline delayline-netlist delayline-length

delayline: $(DELAYLINE_BASE).gds $(DELAYLINE_BASE).lef $(DELAYLINE_BASE).model.v

delayline-netlist: $(DELAYLINE_BASE).netlist.v

# rewritten only when the length changes, so that a new length rebuilds the line
$(DELAYLINE_DIR)/length: delayline-length
	@mkdir -p $(@D)
	@echo $(DELAYLINE_LENGTH) | cmp -s - $@ || echo $(DELAYLINE_LENGTH) > $@

$(DELAYLINE_BASE).netlist.v $(DELAYLINE_BASE).cdl &: delayline/netlist.tcl formats/text.tcl blocks/options.tcl $(DELAYLINE_DIR)/length
	tclsh delayline/netlist.tcl -length $(DELAYLINE_LENGTH) -name $(DELAYLINE_NAME) -out $(DELAYLINE_DIR)

$(DELAYLINE_BASE).odb $(DELAYLINE_BASE).def $(DELAYLINE_BASE).v $(DELAYLINE_BASE).lef $(DELAYLINE_BASE).spef &: $(DELAYLINE_BASE).netlist.v \
		delayline/route.tcl delayline/floorplan.tcl delayline/netlist.tcl $(wildcard blocks/*.tcl) $(wildcard formats/*.tcl) \
		$(TECH_LEF) $(DELAYLINE_CELL_LEF)
	DELAYLINE_NAME=$(DELAYLINE_NAME) DELAYLINE_LENGTH=$(DELAYLINE_LENGTH) DELAYLINE_OUT=$(DELAYLINE_DIR) \
	DELAYLINE_NETLIST=$(DELAYLINE_BASE).netlist.v DELAYLINE_CELL_LEF=$(DELAYLINE_CELL_LEF) \
	openroad -exit -no_init delayline/route.tcl > $(DELAYLINE_BASE).log 2>&1 \
		|| { tail -n 20 $(DELAYLINE_BASE).log; exit 1; }
	@grep '^delayline ' $(DELAYLINE_BASE).log

$(DELAYLINE_BASE).gds: $(DELAYLINE_BASE).def blocks/merge_gds.py $(DELAYLINE_CELL_GDS)
	$(PYTHON_EXE) blocks/merge_gds.py --def $< --top $(DELAYLINE_NAME) \
		--tech $(DELAYLINE_PLATFORM)/sky130hs.lyt \
		--lef $(TECH_LEF) $(DELAYLINE_PLATFORM)/lef/sky130_fd_sc_hs_merged.lef $(DELAYLINE_CELL_LEF) \
		--gds $(DELAYLINE_PLATFORM)/gds/sky130_fd_sc_hs.gds $(DELAYLINE_CELL_GDS) \
		--out $@

# the line's model for signoff's logic check: the cell's model, then the structural netlist
$(DELAYLINE_BASE).model.v: cells/$(DELAYLINE_CELL).v $(DELAYLINE_BASE).netlist.v
	cat $^ > $@
