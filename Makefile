# Hipla build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = logpixel logpixel_dummy column_bias column8
NETLISTS = $(addprefix cells/,$(addsuffix .spice,$(CELLS))) signoff/column8.param signoff/pocket.spice
GDS = $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

.PHONY: all netlist layout test signoff clean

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

clean:
	rm -rf build

# Device tables, one ngspice job a table
TABLE_DEVICES = nfet_01v8 pfet_01v8
TABLE_CORNERS = tt ss_hot ss_cold ff_cold ff_hot
TABLE_LENGTHS = 0.15 0.25 0.5 1 2 4
TABLES = $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),\
	$(foreach length,$(TABLE_LENGTHS),build/tables/gmid_$(device)_$(corner)_l$(length).txt)))
TABLE_SOURCES = signoff/column8.limits.toml tcl/hipla/gmid.tcl tcl/hipla/kit.tcl \
	tcl/hipla/spec.tcl tcl/hipla/spice.tcl tcl/hipla/toml.tcl

.PHONY: tables

# Check the list against the limits file once every table is there
tables: $(TABLES)
	@bin/hipla tables -check $(TABLES)

build/tables/%.txt: $(TABLE_SOURCES)
	bin/hipla tables $@
