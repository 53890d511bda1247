# Outlay make targets

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIZES ?= rfia/sizes.tcl
CELLS := rfia_pair rfia_res
HELPERS := outlay/sizefile.tcl outlay/layout.tcl outlay/run_magic.tcl

.PHONY: all layout netlist signoff test clean

all: layout signoff

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: rfia/layout/%.tcl $(SIZES) $(HELPERS)
	@mkdir -p build/gds build/mag
	OUTLAY_SIZES=$(SIZES) OUTLAY_SCRIPT=$< $(MAGIC) outlay/run_magic.tcl </dev/null

signoff: layout
	signoff run signoff/rfia.toml

test: layout
	tclsh tests/all.tcl

clean:
	rm -rf build
