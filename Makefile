SHELL := /bin/bash
.DELETE_ON_ERROR:

# a library is every cell whose description names it
DOMINO_CELLS := $(shell tclsh char/char.tcl cells cells domino)
$(if $(DOMINO_CELLS),,$(error no domino cells, from tclsh char/char.tcl cells cells domino))
DELAYLINE_CELLS := $(shell tclsh char/char.tcl cells cells delayline)
$(if $(DELAYLINE_CELLS),,$(error no delayline cells, from tclsh char/char.tcl cells cells delayline))
CONFIGS := domino delayline

# cells whose layout source exists
drawn = $(foreach cell,$(1),$(if $(wildcard cells/$(cell).tcl),$(cell)))
DRAWN_CELLS := $(call drawn,$(DOMINO_CELLS) $(DELAYLINE_CELLS))

TECH_LEF := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
PYTHON_EXE := $(or $(strip $(PYTHON_EXE)),python3)

CHAR_LIBRARY_NAMES := domino delayline
CHAR_CELLS_domino := $(DOMINO_CELLS)
CHAR_LIMITS_domino := signoff/domino.limits.toml
CHAR_CELLS_delayline := $(DELAYLINE_CELLS)
CHAR_LIMITS_delayline := signoff/delayline.limits.toml
MACRO_CELLS := $(DOMINO_CELLS)
include char/rules.mk
include macro/rules.mk
include delayline/rules.mk

.PHONY: all layout extract views check tests crosscheck crosscheck-line rail-load bypass-lead estimate signoff pending clean

# the delay line joins once its cell has a layout source
all: layout lib macro build/verilog $(if $(wildcard cells/$(DELAYLINE_CELL).tcl),delayline)

# layout: magic draws each cell from its Tcl source into build/gds and build/lef
layout: $(DRAWN_CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef &: cells/%.tcl cells/%.cdl $(wildcard layout/*.tcl) $(wildcard formats/*.tcl)
	@mkdir -p build/gds build/lef build/layout
	SCARP_TECH_LEF=$(TECH_LEF) magic -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl $< \
		</dev/null > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }

# extraction: the netlist that signoff simulates, and that the characteriser uses
extract: $(DRAWN_CELLS:%=build/extracted/%.spice)

# one signoff call for the drawn cells of each configuration, since parallel
# calls on one configuration share signoff's work folder
define extract_rule
$(2:%=build/extracted/%.spice) &: $(2:%=build/gds/%.gds) $(2:%=cells/%.cdl) signoff/$(1).toml
	signoff extract signoff/$(1).toml $(2)
endef
$(if $(call drawn,$(DOMINO_CELLS)),$(eval $(call extract_rule,domino,$(call drawn,$(DOMINO_CELLS)))))
$(if $(call drawn,$(DELAYLINE_CELLS)),$(eval $(call extract_rule,delayline,$(call drawn,$(DELAYLINE_CELLS)))))

# the delay line after its cells, so that the two extractions never share signoff's folder at once
build/extracted/$(DELAYLINE_NAME).spice: $(DELAYLINE_BASE).gds $(DELAYLINE_BASE).cdl signoff/delayline.toml \
		$(patsubst %,build/extracted/%.spice,$(call drawn,$(DELAYLINE_CELLS)))
	signoff extract signoff/delayline.toml $(DELAYLINE_NAME)

# generated verilog, built from the committed typical library for the rebuilt check
build/verilog: $(CHAR_MODELS:%=build/verilog/%.v)

# copy freshly built views over the committed ones, after a change to a cell
views: layout lib
	cp $(DRAWN_CELLS:%=build/lef/%.lef) lef/
	cp $(CHAR_LIBRARIES) lib/
	$(MAKE) verilog

tests:
	tclsh tests/run.tcl

# cell tables of README.md and doc/tables/, from the descriptions, the committed views and the kit's hd Liberty
.PHONY: doc
doc:
	tclsh study/tables.tcl

# second simulations of figures that signoff does not simulate
crosscheck: build/extracted/scarp__carry_1.spice build/char/$(CHAR_TYPICAL)/scarp__carry_1.CLK.tcl lib/domino_$(CHAR_TYPICAL).lib
	tclsh study/crosscheck/keeper.tcl
	tclsh study/crosscheck/pulse.tcl

# delay-line delay at one code, OpenSTA on the tt Liberty against ngspice on the extracted block
crosscheck-line: $(DELAYLINE_BASE).v $(DELAYLINE_BASE).spef build/extracted/$(DELAYLINE_NAME).spice lib/delayline_$(CHAR_TYPICAL).lib
	tclsh study/crosscheck/line.tcl

# wiring load of the carry rails between the routed rows
rail-load: $(MACRO_BASE).gds $(MACRO_BASE).def
	tclsh study/load/load.tcl -top $(MACRO_NAME) -gds $(MACRO_BASE).gds -def $(MACRO_BASE).def

# bypass lead over the ripple carry, on the extracted routed rows
bypass-lead: $(MACRO_BASE).gds $(MACRO_BASE).def
	tclsh benches/bypass/bypass.tcl -top $(MACRO_NAME) -gds $(MACRO_BASE).gds -def $(MACRO_BASE).def -jobs $(JOBS)

# first estimate of the peer's register-to-register path, to size the delay line
estimate:
	tclsh study/estimate/run.tcl

signoff: $(CONFIGS:%=signoff-%)

signoff-%: all
	signoff run signoff/$*.toml

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^\s*$$'

# everything from source, then the project's tests, then sign-off
check:
	rm -rf build
	@start=$$(date +%s) && $(MAKE) tests && echo "== step tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(MAKE) -j$(JOBS) all && echo "== step build: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(MAKE) crosscheck crosscheck-line rail-load && echo "== step crosscheck: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(MAKE) bypass-lead && echo "== step benches: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(MAKE) signoff && echo "== step signoff: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
