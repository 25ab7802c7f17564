#------------------------------------------------------------------------------
# Makefile    Build, test and sign-off of rivetcells
#------------------------------------------------------------------------------

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM   := xschem -r -n -s -q -x --tcl 'set undo_type memory'

# Lets a schematic place another cell's symbol as NAME/NAME.sym
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

#------------------------------------------------------------------------------
# Sources and products
#------------------------------------------------------------------------------

LAYOUT_SCRIPTS := $(wildcard cells/*/layout.tcl)
SCHEMATICS     := $(wildcard cells/*/*.sch)
SYMBOLS        := $(wildcard cells/*/*.sym)
LIBRARY        := $(shell find lib -type f 2>/dev/null)
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUTS  := $(patsubst cells/%/layout.tcl,build/mag/%.mag,$(LAYOUT_SCRIPTS))
# Cells signed off on a merged extraction, by configuration
PEX_integrator := ota clkgen cmfb integrator
PEX_quantizer  := quantizer
PEX_CONFIGS    := integrator quantizer
EXTRACTS := $(foreach config,$(PEX_CONFIGS),$(patsubst %,build/pex/%.spice,$(PEX_$(config))))
LEFS     := $(patsubst %,build/lef/%.lef,integrator)
VERILOGA := $(wildcard veriloga/*.va)
VIEWS    := $(patsubst veriloga/%.va,build/veriloga/%.osdi,$(VERILOGA))
NETLISTS := $(patsubst %.sch,build/netlist/%.spice,$(notdir $(SCHEMATICS)))

# Two schematics of one name would write the same netlist
ifneq ($(words $(NETLISTS)),$(words $(sort $(NETLISTS))))
$(error two schematics under cells/ share a file name: $(sort $(SCHEMATICS)))
endif

vpath %.sch $(sort $(dir $(SCHEMATICS)))

.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PHONY: all layouts netlists extracts views lefs klvs test signoff clean

#------------------------------------------------------------------------------
# Targets
#------------------------------------------------------------------------------

all: layouts netlists extracts views lefs

layouts: $(LAYOUTS)

netlists: $(NETLISTS)

extracts: $(EXTRACTS)

views: $(VIEWS)

lefs: $(LEFS)

test:
	tclsh tests/all.tcl

KLVS_CELLS := prim_diffpair_s prim_diffpair prim_diffpair_l \
              prim_idpair_s prim_idpair prim_idpair_l \
              prim_cmirror_s prim_cmirror prim_cmirror_l \
              caparray_s caparray caparray_l \
              prim_tgate_s prim_tgate prim_tgate_l \
              prim_psubring_s prim_psubring prim_psubring_l \
              prim_nwring_s prim_nwring prim_nwring_l \
              prim_nswitch prim_capres

# The kit's KLayout LVS deck on every primitive cell, one cell per job, so
# that make -j spreads them over the cores
klvs: $(patsubst %,build/klvs/%.ok,$(KLVS_CELLS))
	@echo "klvs: pass, $(words $(KLVS_CELLS)) cells match"

build/klvs/%.ok: build/mag/%.mag check/klvs.tcl
	@mkdir -p $(@D)
	@rm -f $@
	tclsh check/klvs.tcl $* >build/klvs/$*.log 2>&1 || { cat build/klvs/$*.log; exit 1; }
	@cat build/klvs/$*.log
	@touch $@

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

# Magic exits with status 0 even when the script stops on an error, so the
# old view is removed first and the log is searched for the parse error.
build/mag/%.mag: cells/%/layout.tcl $(LIBRARY) $$(wildcard cells/$$*/sizes.*)
	@mkdir -p $(@D)
	@rm -f $@
	@echo "$(MAGIC) $<"
	@$(MAGIC) $< </dev/null >build/mag/$*.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || grep -q '^Error parsing' build/mag/$*.log || [ ! -f $@ ]; then \
	    tail -n 20 build/mag/$*.log; \
	    echo "$<: failed, $@ not written (log in build/mag/$*.log)"; \
	    rm -f $@; exit 1; \
	fi

# A block is rebuilt when a cell that it places changes
build/mag/integrator.mag: $(patsubst %,build/mag/%.mag,ota caparray clkgen cmfb prim_tgate prim_nswitch_s prim_nswitch_m)
build/mag/quantizer.mag: build/mag/comparator.mag

#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

# Magic writes one MOS card per finger, and the benches run several times
# faster once the fingers of each device are merged again. The netlists are
# taken from one run of signoff's own extraction with every merged netlist
# switched off; signoff extract would refuse a layout that does not match
# its schematic, which a planted fault must still simulate.
define extraction
build/pex/$(1).stamp: $(patsubst %,build/mag/%.mag,$(PEX_$(1))) $(NETLISTS)
	@mkdir -p build/pex
	signoff run $(foreach cell,$(PEX_$(1)),-D $(cell)_pex=) signoff/$(1).toml \
	    --only pex --out build/pex/$(1) >build/pex/$(1).log 2>&1 || { tail -n 20 build/pex/$(1).log; exit 1; }
	@touch $$@

$(patsubst %,build/pex/%.spice,$(PEX_$(1))): build/pex/%.spice: build/pex/$(1).stamp benches/pexmerge.tcl
	tclsh benches/pexmerge.tcl build/pex/$(1)/netlists/$$*.spice $$@
endef
$(foreach config,$(PEX_CONFIGS),$(eval $(call extraction,$(config))))

#------------------------------------------------------------------------------
# Views
#------------------------------------------------------------------------------

# The banner goes into the built abstract too, so that it equals the
# committed copy in lef/
build/lef/%.lef: build/mag/%.mag lef/write_lef.tcl
	@mkdir -p $(@D)
	@LEF_CELL=$* LEF_OUT=build/lef/$*.raw.lef $(MAGIC) lef/write_lef.tcl </dev/null >build/lef/$*.log 2>&1; \
	if [ $$? -ne 0 ] || [ ! -f build/lef/$*.raw.lef ]; then \
	    tail -n 20 build/lef/$*.log; echo "lef/write_lef.tcl: $@ not written"; exit 1; \
	fi
	@{ echo "# $*.lef    LEF abstract written by lef/write_lef.tcl from build/mag/$*.mag"; \
	   cat build/lef/$*.raw.lef; } >$@
	@rm -f build/lef/$*.raw.lef

build/veriloga/%.osdi: veriloga/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

# Every schematic and symbol is a prerequisite because any cell can be a
# subcircuit of another. A cell's own xschemrc (which reads its sizes file)
# replaces the kit's; without it every size would netlist as w=?.
build/netlist/%.spice: %.sch $(SCHEMATICS) $(SYMBOLS) $(wildcard cells/*/sizes.* cells/*/xschemrc)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile $(firstword $(wildcard cells/$*/xschemrc) $(XSCHEMRC)) -o build/netlist $<
