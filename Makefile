# ivhalf: thick-oxide cell library for SKY130 at 3.3 V

CELLS := ivhalf__inv_1 ivhalf__tap_1 ivhalf__fill_1 ivhalf__conb_1 ivhalf__buf_2 \
	ivhalf__nand2_1 ivhalf__nor2_1 ivhalf__xnor2_1 ivhalf__ha16_1 ivhalf__ha18_1 ivhalf__haxs_1 \
	ivhalf__or2_1 ivhalf__fa28_1 ivhalf__dfxtp_1

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
TECH := $(PDK_ROOT)/sky130A/libs.tech
MAGIC := magic -dnull -noconsole -rcfile $(TECH)/magic/sky130A.magicrc
RUNHOME := $(CURDIR)/build/home
XSCHEM := HOME=$(RUNHOME) xschem -n -s -q -x --rcfile $(TECH)/xschem/xschemrc \
	--tcl 'set lvs_netlist 1; set top_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGS := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.DEFAULT_GOAL := all
.PHONY: all views test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

TARGETS := $(NETLISTS) $(MAGS) $(GDS) $(LEFS) $(EXTRACTED)
VIEW_TARGETS :=

include char/char.mk
include synth/synth.mk
include report/report.mk
include report/datasheet.mk
include block/block.mk

all: $(TARGETS)

$(RUNHOME)/.xschem:
	mkdir -p $@

build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym | $(RUNHOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $< > build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

build/mag/%.mag: cells/$$*/$$*.tcl tech/template.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< > build/mag/$*.log 2>&1
	@! grep -B2 -A8 'Error parsing' build/mag/$*.log
	test -s $@

build/gds/%.gds build/lef/%.lef &: build/mag/%.mag tech/stream.tcl
	mkdir -p build/gds build/lef
	rm -f build/gds/$*.gds build/lef/$*.lef
	$(MAGIC) tech/stream.tcl $* > build/gds/$*.log 2>&1
	@! grep -B2 -A8 'Error parsing' build/gds/$*.log
	test -s build/gds/$*.gds
	test -s build/lef/$*.lef

# one extraction for every cell; signoff writes the netlist that it also simulates
$(EXTRACTED) &: $(NETLISTS) $(GDS) signoff/ivhalf.toml
	signoff extract signoff/ivhalf.toml $(CELLS)

views: all $(VIEW_TARGETS)
	cp $(MAGS) mag/
	cp $(LEFS) lef/
	cp build/report/comparison.rst doc/comparison.rst

test: all
	@start=$$(date +%s); tests/run; status=$$?; \
	echo "== stage own tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/ivhalf.toml; status=$$?; \
	echo "== stage signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
