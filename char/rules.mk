# characterisation of the cell libraries, included from the top Makefile,
# which names them in CHAR_LIBRARY_NAMES and gives each its CHAR_CELLS_NAME
# and CHAR_LIMITS_NAME

CHAR_NETLIST ?= build/extracted/{cell}.spice
CHAR_LEF ?= lef/{cell}.lef
CHAR_TYPICAL ?= tt_027C_1v80
CHAR_SOURCES := $(wildcard char/*.tcl) $(wildcard formats/*.tcl)
CHAR_VERILOG_SOURCES := char/verilog.tcl char/settings.tcl char/logic.tcl char/description.tcl formats/liberty.tcl formats/text.tcl

char_netlist = $(subst {cell},$(1),$(CHAR_NETLIST))
char_lef = $(subst {cell},$(1),$(CHAR_LEF))

# A described cell is characterised once its netlist exists or its layout
# source does, from which the netlist is extracted. Until then its library
# is built without it, and says so.
char_ready = $(foreach cell,$(1),$(if $(or $(wildcard $(call char_netlist,$(cell))),$(wildcard cells/$(cell).tcl)),$(cell)))

$(foreach library,$(CHAR_LIBRARY_NAMES),\
	$(eval CHAR_CORNERS_$(library) := $(shell tclsh char/char.tcl corners $(CHAR_LIMITS_$(library))))\
	$(if $(CHAR_CORNERS_$(library)),,$(error no corners, from tclsh char/char.tcl corners $(CHAR_LIMITS_$(library))))\
	$(eval CHAR_READY_$(library) := $(call char_ready,$(CHAR_CELLS_$(library))))\
	$(foreach cell,$(filter-out $(CHAR_READY_$(library)),$(CHAR_CELLS_$(library))),\
		$(info char: $(cell) has no netlist $(call char_netlist,$(cell)) and no layout source yet, so $(library) is built without it)))

CHAR_BUILT := $(foreach library,$(CHAR_LIBRARY_NAMES),$(if $(CHAR_READY_$(library)),$(library)))
$(foreach library,$(CHAR_BUILT),$(foreach cell,$(CHAR_READY_$(library)),\
	$(eval CHAR_GROUPS_$(cell) := $(shell tclsh char/char.tcl groups cells/$(cell).char.tcl))))

char_results = $(foreach cell,$(CHAR_READY_$(1)),$(foreach group,$(CHAR_GROUPS_$(cell)),build/char/$(2)/$(cell).$(group).tcl))

# one ngspice run for each group of arcs, cell and corner; pulse widths are
# found in the side states that the clock group showed slowest
define char_group_rule
build/char/$(2)/$(1).$(3).tcl: cells/$(1).char.tcl $(call char_netlist,$(1)) $(4) $(CHAR_SOURCES) \
		$(if $(filter pulse,$(3)),build/char/$(2)/$(1).$(5).tcl)
	@mkdir -p $$(@D)
	tclsh char/char.tcl run -description cells/$(1).char.tcl -netlist $(call char_netlist,$(1)) \
		-limits $(4) -corner $(2) -group $(3) -out $$@ \
		$(if $(filter pulse,$(3)),-clock build/char/$(2)/$(1).$(5).tcl)
endef

define char_library_rule
build/lib/$(1)_$(2).lib: $(call char_results,$(1),$(2)) $(foreach cell,$(CHAR_READY_$(1)),$(call char_lef,$(cell)))
	@mkdir -p $$(@D)
	tclsh char/char.tcl liberty -limits $(CHAR_LIMITS_$(1)) -corner $(2) -library $(1) \
		-results build/char -lef '$(CHAR_LEF)' -out $$@ $(foreach cell,$(CHAR_READY_$(1)),cells/$(cell).char.tcl)
endef

# Verilog delays come from the committed typical library, so that the models
# and lib/ always agree; build/verilog holds the same for the rebuilt check
define char_verilog_rule
cells/$(1).v build/verilog/$(1).v: cells/$(1).char.tcl lib/$(2)_$(CHAR_TYPICAL).lib $(CHAR_VERILOG_SOURCES)
	@mkdir -p $$(@D)
	tclsh char/verilog.tcl $$< lib/$(2)_$(CHAR_TYPICAL).lib $$@
endef

$(foreach library,$(CHAR_BUILT),\
	$(foreach cell,$(CHAR_READY_$(library)),\
		$(eval $(call char_verilog_rule,$(cell),$(library)))\
		$(foreach corner,$(CHAR_CORNERS_$(library)),$(foreach group,$(CHAR_GROUPS_$(cell)),\
			$(eval $(call char_group_rule,$(cell),$(corner),$(group),$(CHAR_LIMITS_$(library)),$(word 2,$(CHAR_GROUPS_$(cell))))))))\
	$(foreach corner,$(CHAR_CORNERS_$(library)),$(eval $(call char_library_rule,$(library),$(corner)))))

CHAR_LIBRARIES := $(foreach library,$(CHAR_BUILT),$(foreach corner,$(CHAR_CORNERS_$(library)),build/lib/$(library)_$(corner).lib))
CHAR_MODELS := $(foreach library,$(CHAR_BUILT),$(CHAR_READY_$(library)))

.PHONY: lib lib-commit verilog

lib: $(CHAR_LIBRARIES)

lib-commit: $(CHAR_LIBRARIES)
	@mkdir -p lib
	cp $(CHAR_LIBRARIES) lib/

verilog: $(CHAR_MODELS:%=cells/%.v)
