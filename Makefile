PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := dice_lat_1 ref_lat_1
LAYOUT_SOURCES := $(wildcard pcell/*.tcl) cells/common/strips.tcl slice/spec.tcl tools/magic_run.tcl

SWEEP_SOURCES := $(wildcard pcell/*.tcl) cells/common/strips.tcl tests/cases/pcell_sweep.tcl tests/cases/pcell_sweep_cases.tcl tools/magic_run.tcl

.PHONY: all layouts sweep views test clean
.DELETE_ON_ERROR:

all: layouts sweep char verilog

layouts: $(CELLS:%=build/gds/%.gds)

# LAYOUT AND LEF
build/gds/%.gds: cells/%/layout.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/log
	MAGIC_SCRIPT=$< $(MAGIC) tools/magic_run.tcl </dev/null >build/log/$*.layout.log 2>&1 \
		|| { tail -n 20 build/log/$*.layout.log; exit 1; }
	@test -s $@ && test -s build/lef/$*.lef

build/lef/%.lef: build/gds/%.gds ;

# PCELL SWEEP
# Every case is written anew, so no case dropped from the table lingers.
sweep: build/pcells/layouts.done build/pcells/cdl.done

build/pcells/layouts.done: $(SWEEP_SOURCES)
	@mkdir -p build/log
	rm -rf build/pcells/gds build/pcells/lef build/pcells/mag
	MAGIC_SCRIPT=tests/cases/pcell_sweep.tcl $(MAGIC) tools/magic_run.tcl </dev/null >build/log/pcell_sweep.log 2>&1 \
		|| { tail -n 20 build/log/pcell_sweep.log; exit 1; }
	touch $@

build/pcells/cdl.done: tests/cases/pcell_sweep_cdl.tcl tests/cases/pcell_sweep_cases.tcl
	rm -rf build/pcells/cdl
	tclsh tests/cases/pcell_sweep_cdl.tcl
	touch $@

# COMMITTED VIEWS
views: layouts char verilog
	mkdir -p lef lib verilog
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBS) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build

include $(wildcard mk/*.mk)
