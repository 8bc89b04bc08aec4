# Hipla build

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = logpixel logpixel_dummy column_bias column8
NETLISTS = $(addprefix cells/,$(addsuffix .spice,$(CELLS))) signoff/column8.param
GDS = $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

.PHONY: all netlist layout test signoff clean

all: netlist layout

netlist: $(NETLISTS)

$(NETLISTS) &: design/column8.params tcl/hipla/params.tcl tcl/hipla/netlist.tcl bin/hipla
	bin/hipla netlist design/column8.params

layout: $(GDS)

$(GDS) &: design/column8.params $(wildcard layout/*.tcl) tcl/hipla/params.tcl
	mkdir -p build/gds
	$(MAGIC) layout/column8.tcl < /dev/null

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/column8.toml

clean:
	rm -rf build
