# comparison report of the half adders, with the kit's ha_1 as 1.8 V context
# included after char/char.mk, whose LIBERTY and CHAR_SOURCES it uses

RIVALS := ivhalf__ha16_1 ivhalf__ha18_1 ivhalf__haxs_1
KIT_CELLS := sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__inv_1
KIT_CORNERS := $(shell tclsh char/corners.tcl report/kit_corners.toml)
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_EXTRACTED := $(KIT_CELLS:%=build/report/kit/extracted/%.spice)
KIT_LIBERTY := $(KIT_CORNERS:%=build/report/kit/sky130_fd_sc_hd_char__%.lib)
REPORT := build/report/comparison.rst
SECOND_SOURCES := build/report/second_sources.txt

TARGETS += $(REPORT) $(SECOND_SOURCES)

ifeq ($(KIT_CORNERS),)
$(error cannot read the corners of report/kit_corners.toml)
endif

# signoff extracts a kit cell from the kit's own layout; the kit is named in the limits file,
# and depending on it alone keeps edits of the cell list from re-characterising the kit cells
$(KIT_EXTRACTED) &: signoff/ivhalf.limits.toml
	signoff extract signoff/ivhalf.toml --out build/report/kit/extract --to build/report/kit/extracted $(KIT_CELLS)

$(KIT_LIBERTY) &: $(KIT_EXTRACTED) $(wildcard report/kit/*.func) report/kit_corners.toml $(CHAR_SOURCES)
	tclsh char/char.tcl -limits report/kit_corners.toml -library sky130_fd_sc_hd_char \
		-netlist 'build/report/kit/extracted/{cell}.spice' -function 'report/kit/{cell}.func' \
		-lef $(KIT_LEF) -work build/report/kit/char -out build/report/kit $(KIT_CELLS)

$(REPORT): $(RIVALS:%=build/lef/%.lef) $(RIVALS:%=build/extracted/%.spice) $(LIBERTY) $(KIT_LIBERTY) \
		$(KIT_EXTRACTED) report/compare.tcl $(CHAR_SOURCES) signoff/ivhalf.limits.toml report/kit_corners.toml
	tclsh report/compare.tcl -out $@

$(SECOND_SOURCES): $(REPORT) report/second_sources.tcl report/decks/half_adder_edge.sp \
		build/extracted/ivhalf__ha16_1.spice build/report/kit/extracted/sky130_fd_sc_hd__ha_1.spice
	tclsh report/second_sources.tcl -work build/report/second_sources > build/report/second_sources.log 2>&1 \
		|| { cat build/report/second_sources.log; exit 1; }
	cp build/report/second_sources.log $@
