# comparison report of the half and full adders, with the kit's ha_1 and fa_1 as 1.8 V context
# included after char/char.mk, whose LIBERTY, CHAR_CORNERS and CHAR_SOURCES it uses

RIVALS := ivhalf__ha16_1 ivhalf__ha18_1 ivhalf__haxs_1
KIT_CELLS := sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1
KIT_GRID_CELLS := sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__inv_1
# the report reads only the kit full adder's pin capacitance, so two slews by two loads do
KIT_ADDER_SLEWS := 0.04472 0.1
KIT_ADDER_LOADS := 0.008 0.016
KIT_CORNERS := $(shell tclsh char/corners.tcl report/kit_corners.toml)
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_EXTRACTED := $(KIT_CELLS:%=build/report/kit/extracted/%.spice)
KIT_GRID_LIBERTY := $(KIT_CORNERS:%=build/report/kit/sky130_fd_sc_hd_char__%.lib)
KIT_ADDER_LIBERTY := $(KIT_CORNERS:%=build/report/kit/sky130_fd_sc_hd_fa_char__%.lib)
KIT_LIBERTY := $(KIT_GRID_LIBERTY) $(KIT_ADDER_LIBERTY)
REPORT := build/report/comparison.rst
SECOND_SOURCES := build/report/second_sources.txt

# the full-adder bench, one ngspice run for each full adder and corner
FULL_ADDER_CELL := ivhalf__fa28_1
FULL_ADDER_MODULE := ivhalf_fa38
KIT_FULL_ADDER := sky130_fd_sc_hd__fa_1
BENCH_SOURCES := measure/full_adder.tcl report/compare.tcl report/options.tcl $(CHAR_SOURCES)
ADDER_BENCH := $(foreach adder,$(FULL_ADDER_CELL) $(FULL_ADDER_MODULE),\
	$(CHAR_CORNERS:%=build/report/full_adder/$(adder)__%.txt))
KIT_ADDER_BENCH := $(KIT_CORNERS:%=build/report/full_adder/$(KIT_FULL_ADDER)__%.txt)

# the compressor, timed by OpenSTA at each corner
COMPRESSOR := ivhalf_cmp42
COMPRESSOR_TIMING := $(CHAR_CORNERS:%=build/report/compressor/$(COMPRESSOR)__%.txt)

# incrementers of 8 and 16 bits, synthesized by synth/synth.mk's script as a chain of each rival
# and by abc alone, then timed by OpenSTA at each corner
INCREMENTERS := ivhalf_incrementer8 ivhalf_incrementer16
INCREMENTER_MAPPINGS := $(RIVALS) abc
INCREMENTER_NETLISTS := $(foreach mapping,$(INCREMENTER_MAPPINGS),$(INCREMENTERS:%=build/report/incrementer/$(mapping)/%.v))
INCREMENTER_TIMING := $(foreach netlist,$(INCREMENTER_NETLISTS),$(CHAR_CORNERS:%=$(netlist:.v=)__%.txt))

TARGETS += $(REPORT) $(SECOND_SOURCES)

ifeq ($(KIT_CORNERS),)
$(error cannot read the corners of report/kit_corners.toml)
endif

# signoff extracts a kit cell from the kit's own layout; the kit is named in the limits file,
# and depending on it alone keeps edits of the cell list from re-characterising the kit cells
$(KIT_EXTRACTED) &: signoff/ivhalf.limits.toml
	signoff extract signoff/ivhalf.toml --out build/report/kit/extract --to build/report/kit/extracted $(KIT_CELLS)

$(KIT_GRID_LIBERTY) &: $(KIT_EXTRACTED) $(wildcard report/kit/*.func) report/kit_corners.toml $(CHAR_SOURCES)
	tclsh char/char.tcl -limits report/kit_corners.toml -library sky130_fd_sc_hd_char \
		-netlist 'build/report/kit/extracted/{cell}.spice' -function 'report/kit/{cell}.func' \
		-lef $(KIT_LEF) -work build/report/kit/char -out build/report/kit $(KIT_GRID_CELLS)

$(KIT_ADDER_LIBERTY) &: $(KIT_EXTRACTED) $(wildcard report/kit/*.func) report/kit_corners.toml $(CHAR_SOURCES)
	tclsh char/char.tcl -limits report/kit_corners.toml -library sky130_fd_sc_hd_fa_char \
		-netlist 'build/report/kit/extracted/{cell}.spice' -function 'report/kit/{cell}.func' \
		-lef $(KIT_LEF) -work build/report/kit/char_fa -out build/report/kit \
		-slews '$(KIT_ADDER_SLEWS)' -loads '$(KIT_ADDER_LOADS)' sky130_fd_sc_hd__fa_1

build/report/full_adder/$(FULL_ADDER_CELL)__%.txt: build/extracted/$(FULL_ADDER_CELL).spice build/lib/ivhalf__%.lib \
		$(BENCH_SOURCES) signoff/ivhalf.limits.toml
	tclsh measure/full_adder.tcl -corner $* -out $@ $(FULL_ADDER_CELL)

build/report/full_adder/$(FULL_ADDER_MODULE)__%.txt: modules/$(FULL_ADDER_MODULE).v $(EXTRACTED) build/lib/ivhalf__%.lib \
		$(BENCH_SOURCES) signoff/ivhalf.limits.toml
	tclsh measure/full_adder.tcl -corner $* -module $< -out $@ $(FULL_ADDER_MODULE)

build/report/full_adder/$(KIT_FULL_ADDER)__%.txt: $(KIT_EXTRACTED) $(KIT_GRID_LIBERTY) $(BENCH_SOURCES) report/kit_corners.toml
	tclsh measure/full_adder.tcl -corner $* -corners report/kit_corners.toml \
		-liberty 'build/report/kit/sky130_fd_sc_hd_char__{corner}.lib' -inverter sky130_fd_sc_hd__inv_1 \
		-netlist 'build/report/kit/extracted/{cell}.spice' -out $@ $(KIT_FULL_ADDER)

build/report/compressor/$(COMPRESSOR)__%.txt: modules/$(COMPRESSOR).v build/lib/ivhalf__%.lib \
		report/compressor_timing.tcl $(BENCH_SOURCES) signoff/ivhalf.limits.toml
	tclsh report/compressor_timing.tcl -corner $* -out $@ $(COMPRESSOR)

# abc stands for the script's chain mapping turned off
define incrementer_rules
build/report/incrementer/$(1)/%.v: report/incrementer.v $$(SYNTH_SOURCES) $$(SYNTH_LIBERTY)
	mkdir -p $$(@D)
	$$(YOSYS) -l $$(@:.v=.log) -c synth/synth.tcl -- -rtl $$< -top $$* -out $$@ -liberty $$(SYNTH_LIBERTY) \
		-half-adder $(if $(filter abc,$(1)),none,$(1))

build/report/incrementer/$(1)/%.txt: build/report/incrementer/$(1)/$$$$(firstword $$$$(subst __, ,$$$$*)).v \
		build/lib/ivhalf__$$$$(lastword $$$$(subst __, ,$$$$*)).lib report/compressor_timing.tcl $$(BENCH_SOURCES) \
		signoff/ivhalf.limits.toml
	tclsh report/compressor_timing.tcl -corner $$(lastword $$(subst __, ,$$*)) -module $$(<D)/{cell}.v \
		-work $$(@D)/work -out $$@ $$(firstword $$(subst __, ,$$*))
endef
$(foreach mapping,$(INCREMENTER_MAPPINGS),$(eval $(call incrementer_rules,$(mapping))))

$(REPORT): $(RIVALS:%=build/lef/%.lef) $(RIVALS:%=build/extracted/%.spice) $(LIBERTY) $(KIT_LIBERTY) \
		$(KIT_EXTRACTED) $(LEFS) $(EXTRACTED) modules/$(FULL_ADDER_MODULE).v $(ADDER_BENCH) $(KIT_ADDER_BENCH) \
		modules/$(COMPRESSOR).v $(COMPRESSOR_TIMING) $(INCREMENTER_NETLISTS) $(INCREMENTER_TIMING) \
		report/compare.tcl report/options.tcl $(CHAR_SOURCES) signoff/ivhalf.limits.toml report/kit_corners.toml
	tclsh report/compare.tcl -out $@

$(SECOND_SOURCES): $(REPORT) report/second_sources.tcl report/decks/half_adder_edge.sp \
		report/decks/full_adder_edge.sp report/decks/compressor_path.sp report/decks/flip_flop_clock.sp \
		$(COMPRESSOR_TIMING) modules/$(COMPRESSOR).v \
		report/decks/incrementer_path.sp $(INCREMENTER_NETLISTS) $(INCREMENTER_TIMING) \
		$(LIBERTY) build/extracted/ivhalf__inv_1.spice build/extracted/ivhalf__ha16_1.spice \
		build/extracted/ivhalf__dfxtp_1.spice \
		build/extracted/$(FULL_ADDER_CELL).spice build/report/kit/extracted/sky130_fd_sc_hd__ha_1.spice
	tclsh report/second_sources.tcl -work build/report/second_sources > build/report/second_sources.log 2>&1 \
		|| { cat build/report/second_sources.log; exit 1; }
	cp build/report/second_sources.log $@
