# HOT-CORNER LEAKAGE
# The kit cells that the leakage benches put beside ours, extracted from the
# kit's layouts as signoff extracts them.
LEAK_KIT_CELLS := sky130_fd_sc_hd__dlxtp_1

.PHONY: leakage-hot
leakage-hot: extract $(LEAK_KIT_CELLS:%=build/extracted/%.spice)
	tclsh tools/leakage_hot.tcl

$(LEAK_KIT_CELLS:%=build/extracted/%.spice): signoff/purlin.toml
	signoff extract signoff/purlin.toml $(basename $(@F))

# The committed hot-corner figures against a fresh run, for make test.
.PHONY: leakage-check
leakage-check: extract $(LEAK_KIT_CELLS:%=build/extracted/%.spice)
	tclsh tools/leakage_hot.tcl -check
