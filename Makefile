# Hipla build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = logpixel logpixel_dummy column_bias column8
NETLISTS = $(addprefix cells/,$(addsuffix .spice,$(CELLS))) signoff/column8.param signoff/pocket.spice \
	cells/tia.spice signoff/tia.param
GDS = $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

.PHONY: all netlist layout rtl test test-rtl signoff cpu clean

all: netlist layout rtl

# Write the netlists
netlist: $(NETLISTS)

$(NETLISTS) &: design/column8.params design/tia.params tcl/hipla/params.tcl tcl/hipla/netlist.tcl \
		tcl/hipla/pocket.tcl tcl/hipla/junction.tcl tcl/hipla/expr.tcl tcl/hipla/constants.tcl tcl/hipla/tia.tcl bin/hipla
	bin/hipla netlist

# Draw the layouts
layout: $(GDS)

$(GDS) &: design/column8.params $(wildcard layout/*.tcl) tcl/hipla/params.tcl tcl/hipla/pocket.tcl tcl/hipla/place.tcl
	mkdir -p build/gds
	$(MAGIC) layout/column8.tcl < /dev/null

# Build the sequencer for d_cosim
# Look for the library afterwards, because vlnggen exits 0 even when Verilator fails.
rtl: build/rtl/sequencer.so

build/rtl/sequencer.so: rtl/sequencer.v
	rm -rf build/rtl/sequencer_obj_dir $@
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/sequencer.v
	@test -f $@ || { echo "rtl: vlnggen wrote no $@"; exit 1; }

# Run the sequencer's unit tests
test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/sequencer_tb.vvp rtl/sequencer.v tests/sequencer_tb.v
	vvp -n build/rtl/sequencer_tb.vvp

# Run every test
test: tables rtl test-rtl
	tclsh tests/all.tcl

# Sign off the column and the front-end
signoff: all
	signoff run signoff/column8.toml
	signoff run signoff/tia.toml

# Time the last sign-off's runs
# Skip the predict bench, because signoff starts it with settings that its run
# folders do not keep.
CPU_JOBS = 2

cpu:
	tclsh bench/cpu.tcl -measure -jobs $(CPU_JOBS) -skip predict build/signoff/column8

clean:
	rm -rf build

# List the device tables and the size grid
TABLES := $(shell tclsh bin/hipla tables -list)
GRID := $(shell tclsh bin/hipla tables -grid -list)
TABLE_SOURCES = signoff/column8.limits.toml tcl/hipla/gmid.tcl tcl/hipla/kit.tcl \
	tcl/hipla/spec.tcl tcl/hipla/spice.tcl tcl/hipla/toml.tcl tcl/hipla/constants.tcl

.PHONY: tables grid

# Check the tables once all are built
tables: $(TABLES)
	@bin/hipla tables -check $(TABLES)

grid: $(GRID)
	@bin/hipla tables -grid -check $(GRID)

build/tables/%.txt: $(TABLE_SOURCES)
	bin/hipla tables $@

# Run the sizing search
.PHONY: size

size: grid
	bin/hipla size

# Size the front-end on its ladders' tables
TIA_TABLES := $(shell tclsh bin/hipla tables -tia -list)

.PHONY: tia tia-tables

tia-tables: $(TIA_TABLES)
	@bin/hipla tables -tia -check $(TIA_TABLES)

tia: tia-tables
	bin/hipla tia

# Set up the mismatch runs
MC500_BENCHES = dc ac settle
MC500_SAMPLES = 500
MC500_CORNER = tt
MC500_SIM = signoff sim signoff/column8.toml BENCH --samples $(MC500_SAMPLES) --corner $(MC500_CORNER) --at temp=27

.PHONY: mc500

# Hold every bench at 27 C, because the settle bench's inner-temperature row would add four
# more temperatures at the corner. Write the report after exit code 1 (a failed run or a
# missed row) and fail afterwards, and stop at once on any other code.
mc500: netlist layout
	@status=0; \
	for bench in $(MC500_BENCHES); do \
		echo "mc500: $(subst BENCH,$$bench,$(MC500_SIM))"; \
		$(subst BENCH,$$bench,$(MC500_SIM)); code=$$?; \
		if [ $$code -gt 1 ]; then exit $$code; fi; \
		if [ $$code -eq 1 ]; then status=1; fi; \
	done; \
	tclsh bench/mc500.tcl -config signoff/column8.toml -runs build/signoff -samples $(MC500_SAMPLES) \
		-corner $(MC500_CORNER) -command '$(MC500_SIM)' -maker 'make mc500' \
		-out doc/mc500.md $(MC500_BENCHES) && exit $$status

# Check the photodiode guard rings
GUARD_CELLS = logpixel logpixel_dummy column8
GUARD_GDS = $(addprefix build/gds/,$(addsuffix .gds,$(GUARD_CELLS)))
GUARD_FAULT_GDS = $(foreach copy,$(wildcard build/faults/*/),$(addprefix $(copy)build/gds/,$(addsuffix .gds,$(GUARD_CELLS))))
GUARD_CHECK = $(PYTHON_EXE) layout/check_guard_ring.py

.PHONY: guard-ring guard-ring-faults

guard-ring: layout
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set"; exit 1; }
	$(GUARD_CHECK) $(GUARD_GDS)

# Check the fault copies' rings
guard-ring-faults:
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set"; exit 1; }
	@test -n "$(GUARD_FAULT_GDS)" || { echo "guard-ring: no fault copies under build/faults"; exit 1; }
	$(GUARD_CHECK) $(GUARD_FAULT_GDS)
