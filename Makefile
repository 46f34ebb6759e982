# BGMI block build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all layout netlists tables sizes-check test guard-ring signoff check clean

all: layout netlists

# Draw the layouts from their scripts and the sizes file
CELLS := bgmi_pixel bgmi_rowhalf bgmi_slice bgmi_tile
layout: $(CELLS:%=build/layout/%.gds)

build/layout/bgmi_pixel.gds build/layout/bgmi_rowhalf.gds: layout/bgmi_draw.tcl

build/layout/bgmi_slice.gds build/layout/bgmi_tile.gds: layout/bgmi_assembly.tcl \
	build/layout/bgmi_pixel.gds build/layout/bgmi_rowhalf.gds

build/layout/%.gds: layout/%.tcl design/bgmi.sizes.tcl tool/sizes.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then \
		tail -20 build/layout/$*.log; echo "layout: $@ was not written"; rm -f $@; exit 1; fi

# The tile is the finished block: draw it, then add the kit's waffle fill
build/layout/bgmi_tile.gds: layout/bgmi_tile.tcl layout/bgmi_fill.tcl layout/bgmi_fill.py \
	design/bgmi.sizes.tcl tool/sizes.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/bgmi_tile.tcl </dev/null >build/layout/bgmi_tile.log 2>&1
	@if grep -q "^Error" build/layout/bgmi_tile.log || [ ! -s $@ ]; then \
		tail -20 build/layout/bgmi_tile.log; echo "layout: $@ was not written"; rm -f $@; exit 1; fi
	$(MAGIC) layout/bgmi_fill.tcl </dev/null >build/layout/bgmi_tile_fill.log 2>&1
	@if grep -q "^Error" build/layout/bgmi_tile_fill.log || [ ! -s build/layout/bgmi_tile_fill.gds ]; then \
		tail -20 build/layout/bgmi_tile_fill.log; echo "layout: the fill pattern was not written"; rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/bgmi_fill.py $@ build/layout/bgmi_tile_fill.gds || { rm -f $@; exit 1; }

# Write the tile's netlist and hold the hand-written ones to the sizes file
netlists:
	tclsh tool/tile_netlist.tcl build/netlists/bgmi_tile.spice
	tclsh tool/check_sizes.tcl design/bgmi.sizes.tcl cells/bgmi_pixel.spice bgmi_pixel
	tclsh tool/check_sizes.tcl design/bgmi.sizes.tcl cells/bgmi_rowhalf.spice bgmi_rowhalf

# Write the full gm/ID tables, one ngspice run per corner, two at a time
CORNERS := tt ss ff
TABLES := $(CORNERS:%=build/tables/nfet_01v8_lvt_%.csv)

tables:
	@$(MAKE) --no-print-directory -j2 $(TABLES)

build/tables/nfet_01v8_lvt_%.csv: tool/tables.tcl tool/ngspice.tcl
	tclsh tool/drs.tcl tables --corner $* --out build/tables

test: tables
	tclsh tests/run.tcl

# Hold the committed sizes file to what the sizing tool writes from the targets
sizes-check: tables
	tclsh tool/drs.tcl size --compare design/bgmi.sizes.tcl

# Check the guard ring of every pixel that the layouts hold
guard-ring: layout
	$(PYTHON_EXE) tool/guard_ring.py build/layout/bgmi_pixel.gds
	$(PYTHON_EXE) tool/guard_ring.py build/layout/bgmi_slice.gds
	$(PYTHON_EXE) tool/guard_ring.py build/layout/bgmi_tile.gds

signoff: layout netlists
	signoff run signoff/bgmi.toml

# Run the tests, the whole sign-off and print what is still open
check: test sizes-check layout netlists guard-ring
	@status=0; signoff run signoff/bgmi.toml || status=$$?; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
