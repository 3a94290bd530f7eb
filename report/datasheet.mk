# datasheets of every cell of the library
# included after report/report.mk; uses LIBERTY and CHAR_SOURCES of char/char.mk

DATASHEET_CELLS := $(shell tclsh report/datasheet.tcl -list)
DATASHEETS := $(DATASHEET_CELLS:%=build/datasheets/%.rst)

TARGETS += $(DATASHEETS)
VIEW_TARGETS += datasheet-views

ifeq ($(DATASHEET_CELLS),)
$(error cannot read the cells of signoff/ivhalf.toml)
endif

.PHONY: datasheet-views

# one run writes every page, or none when an input is missing or cannot be read
$(DATASHEETS) &: $(LIBERTY) $(DATASHEET_CELLS:%=build/lef/%.lef) $(DATASHEET_CELLS:%=build/extracted/%.spice) \
		$(foreach cell,$(DATASHEET_CELLS),cells/$(cell)/$(cell).func) report/datasheet.tcl report/compare.tcl report/options.tcl report/second_sources.tcl \
		$(CHAR_SOURCES) signoff/ivhalf.toml signoff/ivhalf.limits.toml measure/README.md
	tclsh report/datasheet.tcl -out build/datasheets

datasheet-views: $(DATASHEETS)
	mkdir -p doc/datasheets
	cp $(DATASHEETS) doc/datasheets/
