# characterisation: Liberty and Verilog views

CHAR_CORNERS := $(shell tclsh char/corners.tcl signoff/ivhalf.limits.toml)
CHAR_TYPICAL := $(shell tclsh char/corners.tcl -typical signoff/ivhalf.limits.toml)
LIBERTY := $(CHAR_CORNERS:%=build/lib/ivhalf__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_SOURCES := $(wildcard char/*.tcl)
CHAR_FUNCTIONS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).func)

TARGETS += $(LIBERTY) $(VERILOG)
VIEW_TARGETS += char-views

ifeq ($(CHAR_CORNERS),)
$(error cannot read the corners of signoff/ivhalf.limits.toml)
endif

.PHONY: char-views

# one run for every cell and corner, split into an ngspice process for each arc block and one
# for the leakage and capacitance runs, in parallel up to the core count
$(LIBERTY) &: $(EXTRACTED) $(CHAR_FUNCTIONS) $(LEFS) $(CHAR_SOURCES) signoff/ivhalf.limits.toml
	tclsh char/char.tcl $(CELLS)

$(VERILOG) &: build/lib/ivhalf__$(CHAR_TYPICAL).lib $(EXTRACTED) $(CHAR_FUNCTIONS) $(CHAR_SOURCES)
	tclsh char/verilog.tcl build/lib/ivhalf__$(CHAR_TYPICAL).lib build/verilog $(CELLS)

char-views: $(LIBERTY) $(VERILOG)
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
