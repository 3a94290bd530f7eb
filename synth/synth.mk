# synthesis onto the library with synth/synth.tcl
# included after char/char.mk, and before report/report.mk, which synthesizes the incrementers with it

SYNTH_SOURCES := synth/synth.tcl synth/increment.v report/options.tcl
SYNTH_LIBERTY := build/lib/ivhalf__tt_025C_3v30.lib
YOSYS := yosys -Q -T -q
COUNTER := build/synth/counter.v

TARGETS += $(COUNTER)

# the chain takes the half adder that the comparison report picks
.PHONY: counter
counter: $(COUNTER)

$(COUNTER): block/counter.v $(SYNTH_SOURCES) $(SYNTH_LIBERTY) build/report/comparison.rst checks/picks.py
	mkdir -p $(@D)
	$(YOSYS) -l build/synth/counter.log -c synth/synth.tcl -- -rtl $< -top ivhalf_counter -out $@ \
		-liberty $(SYNTH_LIBERTY) -report build/report/comparison.rst
