# characterisation of the domino library, included from the top Makefile

CHAR_LIMITS ?= signoff/domino.limits.toml
CHAR_CORNERS := $(shell tclsh char/char.tcl corners $(CHAR_LIMITS))
$(if $(CHAR_CORNERS),,$(error no corners, from tclsh char/char.tcl corners $(CHAR_LIMITS)))
CHAR_NETLIST ?= build/extracted/{cell}.spice
CHAR_LEF ?= lef/{cell}.lef
CHAR_TYPICAL ?= tt_027C_1v80
CHAR_SOURCES := $(wildcard char/*.tcl) $(wildcard formats/*.tcl)
CHAR_VERILOG_SOURCES := char/verilog.tcl char/settings.tcl char/logic.tcl char/description.tcl formats/liberty.tcl formats/text.tcl

char_netlist = $(subst {cell},$(1),$(CHAR_NETLIST))
char_groups = $(shell tclsh char/char.tcl groups cells/$(1).char.tcl)
char_results = $(foreach cell,$(CHAR_CELLS),$(foreach group,$(call char_groups,$(cell)),build/char/$(1)/$(cell).$(group).tcl))

# one ngspice run for each group of arcs, cell and corner; pulse widths are
# found in the side states that the clock group showed slowest
define char_group_rule
build/char/$(2)/$(1).$(3).tcl: cells/$(1).char.tcl $(call char_netlist,$(1)) $(CHAR_LIMITS) $(CHAR_SOURCES) \
		$(if $(filter pulse,$(3)),build/char/$(2)/$(1).$(4).tcl)
	@mkdir -p $$(@D)
	tclsh char/char.tcl run -description cells/$(1).char.tcl -netlist $(call char_netlist,$(1)) \
		-limits $(CHAR_LIMITS) -corner $(2) -group $(3) -out $$@ \
		-clock build/char/$(2)/$(1).$(4).tcl
endef

define char_cell_rules
$(foreach corner,$(CHAR_CORNERS),$(foreach group,$(call char_groups,$(1)),\
	$(eval $(call char_group_rule,$(1),$(corner),$(group),$(word 2,$(call char_groups,$(1)))))))
endef

$(foreach cell,$(CHAR_CELLS),$(eval $(call char_cell_rules,$(cell))))

define char_library_rule
build/lib/domino_$(1).lib: $(call char_results,$(1)) $(foreach cell,$(CHAR_CELLS),$(subst {cell},$(cell),$(CHAR_LEF)))
	@mkdir -p $$(@D)
	tclsh char/char.tcl liberty -limits $(CHAR_LIMITS) -corner $(1) -library domino \
		-results build/char -lef '$(CHAR_LEF)' -out $$@ $(foreach cell,$(CHAR_CELLS),cells/$(cell).char.tcl)
endef

$(foreach corner,$(CHAR_CORNERS),$(eval $(call char_library_rule,$(corner))))

CHAR_LIBRARIES := $(foreach corner,$(CHAR_CORNERS),build/lib/domino_$(corner).lib)

.PHONY: lib lib-commit verilog

lib: $(CHAR_LIBRARIES)

lib-commit: $(CHAR_LIBRARIES)
	@mkdir -p lib
	cp $(CHAR_LIBRARIES) lib/

# Verilog delays come from the committed typical library, so that the models
# and lib/ always agree
cells/%.v: cells/%.char.tcl lib/domino_$(CHAR_TYPICAL).lib $(CHAR_VERILOG_SOURCES)
	tclsh char/verilog.tcl $< lib/domino_$(CHAR_TYPICAL).lib $@

verilog: $(foreach cell,$(CHAR_CELLS),cells/$(cell).v)
