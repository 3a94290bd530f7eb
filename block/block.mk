# placed and routed block

OPENROAD := openroad -exit -no_init
BLOCK := build/block

.PHONY: block block-timing

TARGETS += $(BLOCK)/final.gds $(BLOCK)/timing.rpt

block: $(BLOCK)/final.gds

$(BLOCK)/final.odb $(BLOCK)/final.def $(BLOCK)/final.v &: block/flow.tcl block/ivhalf_block.v modules/ivhalf_fa38.v modules/ivhalf_cmp42.v $(COUNTER) \
		lef/ivhalf_site.lef $(LEFS) \
		build/lib/ivhalf__tt_025C_3v30.lib
	mkdir -p $(BLOCK)
	rm -f $(BLOCK)/final.odb $(BLOCK)/final.def
	start=$$(date +%s); \
	$(OPENROAD) block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -20 $(BLOCK)/flow.log; exit 1; }; \
	echo "block flow: $$(( $$(date +%s) - start )) s"
	test -s $(BLOCK)/final.odb
	test -s $(BLOCK)/final.def

$(BLOCK)/final.gds: $(BLOCK)/final.def block/stream.tcl $(MAGS)
	rm -f $@
	$(MAGIC) block/stream.tcl > $(BLOCK)/stream.log 2>&1
	@! grep -B2 -A8 'Error\|error' $(BLOCK)/stream.log
	test -s $@

block-timing: $(BLOCK)/timing.rpt
	cat $<

$(BLOCK)/timing.rpt: $(BLOCK)/final.odb block/timing.tcl build/lib/ivhalf__ss_100C_3v00.lib
	$(OPENROAD) block/timing.tcl > $(BLOCK)/timing.log 2>&1 || { tail -5 $(BLOCK)/timing.log; exit 1; }
	grep '^worst path' $(BLOCK)/timing.log > $@
