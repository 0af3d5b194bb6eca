# CHARACTERISATION
# Liberty is characterised on the netlists of signoff extract, the same that
# signoff simulates again.
CHAR_SOURCES := $(filter-out char/verilog.tcl char/liberty_read.tcl,$(wildcard char/*.tcl))
LIBS := build/lib/purlin_guard__tt_025C_1v80.lib build/lib/purlin_guard__ss_100C_1v60.lib
TT_LIB := build/lib/purlin_guard__tt_025C_1v80.lib

.PHONY: extract char verilog

extract: $(CELLS:%=build/extracted/%.spice)

.SECONDEXPANSION:
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/purlin.toml
	signoff extract signoff/purlin.toml $*

char: build/lib/char.done

build/lib/char.done: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=cells/%/char.tcl) $(wildcard cells/common/*_char.tcl) $(CELLS:%=build/lef/%.lef) $(CHAR_SOURCES)
	tclsh char/char.tcl $(CELLS)
	touch $@

$(LIBS): build/lib/char.done ;

verilog: $(CELLS:%=build/verilog/%.v)

build/verilog/%.v: build/lib/char.done char/verilog.tcl char/liberty_read.tcl
	tclsh char/verilog.tcl $(TT_LIB) build/verilog $*
