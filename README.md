# davreadoutsizer

davreadoutsizer sizes the readout pixels of infrared focal-plane arrays on SKY130 at a 1.2 V supply. Its first block is an improved buffered gate-modulation input (BGMI) pixel, signed off as an 8x8 tile. The pixel holds a split folded-cascode amplifier that keeps the detector input at VCOM, a PMOS injection transistor in its own n-well, a high-swing cascode mirror of long series stacks, a 1 pF MIM integrator under the bump pad, and a native source follower onto the column.

## Getting started

On a fresh machine, run the main job on the default design with

    make signoff

which draws every layout from its script, holds the netlists to the sizes file and runs the whole sign-off. Run the tests with

    make check

which runs the unit tests, builds everything from source, checks the guard ring of every pixel, runs the whole sign-off and prints the open items. CI runs `bash .ci/run`, which installs what is missing and then runs `make check`. On two cores (`taskset -c 0,1`) `.ci/run` took 242 s on commit 516a19e of 2026-12-20, most of it in sign-off's slice benches (3 corners and 40 mismatch samples each for slice_dc and slice_ramp) and in its LVS and extraction of the tile.

## What you need

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the planted faults |
| Magic and netgen | layout drawing (`magic -dnull -noconsole`), and sign-off's extraction and LVS |
| KLayout | sign-off's DRC deck, and the guard-ring check (its Python module, through `$PYTHON_EXE`) |
| ngspice 45 | benches |
| Tcl 8.6 with tcltest and tcllib | the tools and the test runner |
| sky130A under `$PDK_ROOT` (default /opt/pdk) | devices, models and rules |

The last line of `signoff run signoff/bgmi.toml` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason, and nothing may be released while that list holds a row.

## Repository

| path | contents |
| --- | --- |
| design/bgmi.sizes.tcl | every device of the pixel and of the row half, and the operating values, read by the netlists' check and the layout scripts |
| cells/ | hand-written schematics, one .subckt per cell; the tile's netlist is written to build/netlists by tool/tile_netlist.tcl |
| layout/ | Magic Tcl scripts that draw the pixel and the row half with the kit's device generators, and assemble the slice and the tile from them |
| tool/ | the sizing tool (package `drs`: ngspice driver, tables), the sizes check and the guard-ring check |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and crossings.toml, the crossing corners for `signoff sim` |
| benches/ | the slice's sign-off benches (slice_dc.cir, slice_ramp.cir), and rin_check.cir, which signoff/crossings.toml runs outside CI |
| benches/dev/ | development benches, not used by sign-off |
| tests/ | the test runner, its tests, their inputs in cases/ and the planted faults in faults/ |
| doc/ | the datasheet (rolling frame, slice figures, crossings), the design review table and the tool's benchmark |

Build output goes to build/, which is never committed.

## The sizing tool

The tool is run as `tclsh tool/drs.tcl COMMAND`, and `tclsh tool/drs.tcl help` lists its commands. It drives ngspice in batch, one thread a run, each run in a folder of its own under the output folder, and it reads back every `name = value` line. A deck that ngspice rejects, a failed measure, a missing ngspice, a time-out or a value that is not a number stops the tool with the deck and log named.

| command | does |
| --- | --- |
| `tables --corner tt\|ss\|ff\|all --out DIR ?--short?` | writes the gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt (L from 0.35 um to 20 um) and nfet_03v3_nvt (L from 0.5 um to 0.9 um), one CSV per device and corner, each corner from one ngspice process and one load of sky130.lib.spice |
| `lookup --table FILE --column NAME --l L --vds V --vsb V (--gmid G \| --vgs V)` | prints any column of a table at a gm/ID or a VGS, interpolating between grid points, and fails outside the table |

`make tables` writes the full tables of the three corners to build/tables. `--short` is the coarse grid that the tests use. The columns are L, VGS, VDS, VSB, ID, gm, gds, gm/ID, ID/W, gm/gds, VTH and VDSAT at the corner's temperature (tt 27 C, ss 85 C, ff -40 C), for W = 1 um, with the pfet's values given as magnitudes referred to its source.

## The cells

| cell | contents | size |
| --- | --- | --- |
| bgmi_pixel | one pixel with its bump pad and its guard ring | 30 x 30 um |
| bgmi_rowhalf | the replica of MA1 and the flipped voltage follower that make VZ, and the bias branch that makes VBP, VCP, VCN, VBN and VCASN from IBIAS | 40 x 30 um |
| bgmi_slice | one row half and one pixel, wired as in the tile, the cell of the mismatch rows | 70 x 30 um |
| bgmi_tile | 8 row halves on the left, each driving a row of 8 pixels | 280 x 240 um |

The tile holds 1,536 transistors and 136 MIM capacitors, counted in sign-off's extracted netlist of `make signoff` on commit 684536c. Its ports are IN_r_c on the pads, COL_c on metal2 at the top edge, SELB_r, RSTB_r and IBIAS_r on metal3 at the left edge, and VCOM, VRST, VDD and VSS on the row halves' metal2 straps at the top edge. INT stays inside the tile.

The row half is sized for the tile's 8 pixels. The follower's sink carries about 0.7 nA for each pixel plus 1.2 nA, and for a row of N pixels it is widened to 0.42 um x N/8 so that its gate stays at the same level. The follower's loop is compensated at FX by CFX, a 10 x 10 um MIM, which makes FX the dominant pole. IBIAS is 10 nA, drawn into the IBIAS port.

`make guard-ring` runs `tool/guard_ring.py` on the pixel, the slice and the tile. For every instance of bgmi_pixel it checks that a closed ring of p+ tap surrounds every gate of the pixel and that the ring is joined to the VSS label, names each pixel that fails with the place where its ring is open, and fails on a missing or unreadable GDS.

## The pixel

| port | meaning |
| --- | --- |
| IN | detector input, on the met5 bump pad |
| INT | integrator node, brought out so that a bench can hold it |
| COL | column line |
| SELB, RSTB | row select and reset, both active low |
| VZ, VBP, VCP, VCN, VBN, VCASN | row lines from the row half |
| VRST | reset level |
| VDD, VSS | supplies |

The layout is 30 x 30 um. The row lines run across the bottom of the cell on metal3, outside the footprint of the MIM plates, so that the switched lines RSTB and SELB never pass under a plate. CINT (cap_mim_m3_1, 23 x 20 um) has its bottom plate on INT and its metal4 top plate on VSS, which shields INT from the pad. The compensation capacitor CC (cap_mim_m3_2, 19 x 19 um) is stacked above it, with its metal4 bottom plate on VSS and its metal5 top plate on AOUT. A metal2 sheet on VSS under CINT's bottom plate screens INT from the mirror's gate line DIN and from the inner nodes of the mirror's stacks, which stay on li below it. A closed ring of p+ tap on VSS surrounds all devices. It is inset 0.315 um from the cell edge so that the implants of two abutted pixels keep their spacing, and its li runs out to the cell's edges so that abutted cells share VSS on metal.
