# BGMI block build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all layout netlists tables test signoff check clean

all: layout netlists

# Draw the layouts from their scripts and the sizes file
layout: build/layout/bgmi_pixel.gds

build/layout/%.gds: layout/%.tcl design/bgmi.sizes.tcl tool/sizes.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then \
		tail -20 build/layout/$*.log; echo "layout: $@ was not written"; rm -f $@; exit 1; fi

# Hold the hand-written netlists to the sizes file
netlists:
	tclsh tool/check_sizes.tcl design/bgmi.sizes.tcl cells/bgmi_pixel.spice bgmi_pixel

# Write the full gm/ID tables of the three corners
tables:
	tclsh tool/drs.tcl tables --corner all --out build/tables

test:
	tclsh tests/run.tcl

signoff: layout netlists
	signoff run signoff/bgmi.toml

# Run the tests, the whole sign-off and print what is still open
check: test layout netlists
	@status=0; signoff run signoff/bgmi.toml || status=$$?; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
