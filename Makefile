# Hipla build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = logpixel logpixel_dummy column_bias column8
NETLISTS = $(addprefix cells/,$(addsuffix .spice,$(CELLS))) signoff/column8.param signoff/pocket.spice
GDS = $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

.PHONY: all netlist layout test signoff cpu clean

all: netlist layout

netlist: $(NETLISTS)

$(NETLISTS) &: design/column8.params tcl/hipla/params.tcl tcl/hipla/netlist.tcl tcl/hipla/pocket.tcl tcl/hipla/junction.tcl bin/hipla
	bin/hipla netlist design/column8.params

layout: $(GDS)

$(GDS) &: design/column8.params $(wildcard layout/*.tcl) tcl/hipla/params.tcl tcl/hipla/pocket.tcl
	mkdir -p build/gds
	$(MAGIC) layout/column8.tcl < /dev/null

test:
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

# Device tables, one ngspice job a table
TABLE_DEVICES = nfet_01v8 pfet_01v8
TABLE_CORNERS = tt ss_hot ss_cold ff_cold ff_hot
TABLE_LENGTHS = 0.15 0.25 0.5 1 2 4
# The settling_midrange row's inner temperatures need the nfet at the slow corner only
TABLE_INNER = ss_hot_t0 ss_hot_t27 ss_hot_t45 ss_hot_t60
TABLES = $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),\
	$(foreach length,$(TABLE_LENGTHS),build/tables/gmid_$(device)_$(corner)_l$(length).txt))) \
	$(foreach corner,$(TABLE_INNER),$(foreach length,$(TABLE_LENGTHS),build/tables/gmid_nfet_01v8_$(corner)_l$(length).txt))
TABLE_SOURCES = signoff/column8.limits.toml tcl/hipla/gmid.tcl tcl/hipla/kit.tcl \
	tcl/hipla/spec.tcl tcl/hipla/spice.tcl tcl/hipla/toml.tcl

.PHONY: tables

# Check the list against the limits file once every table is there
tables: $(TABLES)
	@bin/hipla tables -check $(TABLES)

build/tables/%.txt: $(TABLE_SOURCES)
	bin/hipla tables $@

# Sizing search from the limits file to design/column8.params, with the best
# candidate checked in ngspice before the file is written
.PHONY: size

size: tables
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
