# Hipla build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = logpixel logpixel_dummy column_bias column8
NETLISTS = $(addprefix cells/,$(addsuffix .spice,$(CELLS))) signoff/column8.param signoff/pocket.spice
GDS = $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

.PHONY: all netlist layout rtl test test-rtl signoff cpu clean

all: netlist layout rtl

netlist: $(NETLISTS)

$(NETLISTS) &: design/column8.params tcl/hipla/params.tcl tcl/hipla/netlist.tcl tcl/hipla/pocket.tcl tcl/hipla/junction.tcl bin/hipla
	bin/hipla netlist design/column8.params

layout: $(GDS)

$(GDS) &: design/column8.params $(wildcard layout/*.tcl) tcl/hipla/params.tcl tcl/hipla/pocket.tcl
	mkdir -p build/gds
	$(MAGIC) layout/column8.tcl < /dev/null

# Build the sequencer for d_cosim
# vlnggen exits 0 even when Verilator fails, so the library is looked for.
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

test: tables rtl test-rtl
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/column8.toml

# CPU time of every bench run of the last sign-off, each run started again
# because neither signoff nor ngspice logs it. The predict bench is a command
# that signoff starts with settings its run folders do not keep.
CPU_JOBS = 2

cpu:
	tclsh bench/cpu.tcl -measure -jobs $(CPU_JOBS) -skip predict build/signoff/column8

clean:
	rm -rf build

# Device tables, one ngspice job a table: the nfet at each committed size and
# corner point, and for the sizing search the whole size grid
TABLES := $(shell tclsh bin/hipla tables -list)
GRID := $(shell tclsh bin/hipla tables -grid -list)
TABLE_SOURCES = signoff/column8.limits.toml tcl/hipla/gmid.tcl tcl/hipla/kit.tcl \
	tcl/hipla/spec.tcl tcl/hipla/spice.tcl tcl/hipla/toml.tcl

.PHONY: tables grid

# Check each list against the parameter and limits files once every table is there
tables: $(TABLES)
	@bin/hipla tables -check $(TABLES)

grid: $(GRID)
	@bin/hipla tables -grid -check $(GRID)

build/tables/%.txt: $(TABLE_SOURCES)
	bin/hipla tables $@

# Sizing search from the limits file to design/column8.params, with the best
# candidate checked in ngspice before the file is written
.PHONY: size

size: grid
	bin/hipla size

# Mismatch at the typical corner, 500 samples a bench on the extracted netlists
MC500_BENCHES = dc ac settle
MC500_SAMPLES = 500
MC500_CORNER = tt
MC500_SIM = signoff sim signoff/column8.toml BENCH --samples $(MC500_SAMPLES) --corner $(MC500_CORNER) --at temp=27

.PHONY: mc500

# Hold every bench at 27 C, because the settle bench's inner-temperature row would add four more
# temperatures at the corner. signoff sim exits with 1 for a failed run or a missed row, so the
# report is still written then and the target fails afterwards; any other code stops at once.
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

# Guard rings of every built cell that holds a photodiode (column_bias has none),
# and of the same cells in each fault copy that bin/hipla fault-copies has built
GUARD_CELLS = logpixel logpixel_dummy column8
GUARD_GDS = $(addprefix build/gds/,$(addsuffix .gds,$(GUARD_CELLS)))
GUARD_FAULT_GDS = $(foreach copy,$(wildcard build/faults/*/),$(addprefix $(copy)build/gds/,$(addsuffix .gds,$(GUARD_CELLS))))
GUARD_CHECK = $(PYTHON_EXE) layout/check_guard_ring.py

.PHONY: guard-ring guard-ring-faults

guard-ring: layout
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set"; exit 1; }
	$(GUARD_CHECK) $(GUARD_GDS)

guard-ring-faults:
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set"; exit 1; }
	@test -n "$(GUARD_FAULT_GDS)" || { echo "guard-ring: no fault copies under build/faults"; exit 1; }
	$(GUARD_CHECK) $(GUARD_FAULT_GDS)
