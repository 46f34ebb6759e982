# davreadoutsizer

davreadoutsizer sizes the readout pixels of infrared focal-plane arrays on SKY130 at a 1.2 V supply. Its first block is an improved buffered gate-modulation input (BGMI) pixel, drawn as an 8x8 tile. The pixel holds a split folded-cascode amplifier that keeps the detector input at VCOM, a PMOS injection transistor in its own n-well, a high-swing cascode mirror of long series stacks, a 1 pF MIM integrator under the bump pad, and a native source follower that a native row-select switch joins to the column.

The tile is not released yet. Every binding row of the specification has a bench and is met after extraction, and `signoff run` ends with SIGNOFF PASS. signoff/pending still holds the project's own open items: the stretch row linearity_9998, which is not met, the crossings that run outside CI, and the column readout of the next release. Only SIGNOFF PASS with an empty pending list is signed off, and nothing may be released before that.

## Getting started

On a fresh machine, run the main job on the default design with

    make signoff

which draws every layout from its script, holds the netlists to the sizes file and runs the whole sign-off. Run the tests with

    make check

which writes the gm/ID tables, runs the unit tests, holds the sizes file to what the sizing tool writes, builds everything from source, checks the guard ring of every pixel, runs the whole sign-off and prints the open items. CI runs `bash .ci/run`, which installs what is missing and then runs `make check`. On two cores (`taskset -c 0,1`) `.ci/run` took 40 min 27 s on commit 4c0c574 of 2026-12-21, with an empty HOME on a clean clone and no other work on the machine, against the limit of 60 minutes. It ran 417 tests and ended with SIGNOFF PASS. The full gm/ID tables took about 4 minutes of it. Sign-off's own report of that run gives 1,527 s for the specification rows, 424 s for the four faults, 40 s for DRC with the tile's density rules, and 69 s each for LVS and extraction. Most of the specification time goes to the tile ramp (three corners and three mismatch samples of about 4 minutes of one core each). The slice's noise bench (three corners and 40 samples of about 9 s each), its loop bench and its transfer bench (about 20 s a corner) add about 8 minutes of one core. The same run on commit ed74ea0, whose code differs only in the noise sum check, took 44 min 43 s, with 332 s for DRC and 1,759 s for the specification rows, so allow for that spread. The run of commit 7bfd384, before the slice's new benches, took 42 min 37 s.

Sign-off writes its results to build/signoff/bgmi/report.json (the verdict, every figure and every check with its items), and `signoff run` prints the specification table with each row's figure, limit and state. Each run empties that folder first. `signoff run` compares signoff/bgmi.limits.toml with the locked copy of the specification only where that copy lies beside the project, in ../shared/lock. In a clone without it, `signoff lock` prints LOCK N/A and nothing is compared.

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

## Changing a size

Sizes are set in design/bgmi.targets.tcl, not in the sizes file. Each device there has a rule: fixed (W and L chosen for the layout or a bench), offset (gate area from the device's share of the offset sigma at IN, by the threshold spread that the tool measures on the kit's mismatch models) or replica (fingers of another device). After a change, write the sizes with

    tclsh tool/drs.tcl size --out design/bgmi.sizes.tcl

and bring the schematic (cells/bgmi_pixel.spice or cells/bgmi_rowhalf.spice) to the new sizes by hand, because the tool does not write netlists yet. `make netlists` holds each schematic to the sizes file and fails on any W, L, nf, m, series count or device that differs, `make sizes-check` fails when the sizes file differs from what the tool writes, and the layout scripts draw from the sizes file. Run `make check` afterwards, because the layout, LVS and every row move with the size.

## Repository

| path | contents |
| --- | --- |
| design/bgmi.targets.tcl | what the designer sets: the specification's figures, operating values, bias currents, the threshold spread run and each device's sizing rule |
| design/bgmi.sizes.tcl | every device of the pixel and of the row half, and the operating values, written by `tclsh tool/drs.tcl size` and read by the netlists' check and the layout scripts |
| cells/ | hand-written schematics, one .subckt per cell; the tile's netlist is written to build/netlists by tool/tile_netlist.tcl |
| layout/ | Magic Tcl scripts that draw the pixel and the row half with the kit's device generators and assemble the slice and the tile from them, and the tile's fill (bgmi_fill.tcl with the kit's waffle fill, bgmi_fill.py to keep the squares clear of the MIM plates and pads) |
| tool/ | the sizing tool (package `drs`: ngspice driver, tables, equations, noise budget, sizing, predicted figures and the check's decks), the noise bench's post script (noise_post.tcl), the sizes check and the guard-ring check |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and crossings.toml, the crossing corners for `signoff sim` |
| benches/ | the sign-off benches of the slice (slice_dc.cir, slice_ramp.cir, slice_noise.cir, slice_loop.cir, slice_transfer.cir) and of the tile (tile_dc.cir, tile_ramp.cir, tile_column.cir), and rin_check.cir, which signoff/crossings.toml runs outside CI |
| benches/dev/ | development benches, not used by sign-off |
| tests/ | the test runner, its tests, their inputs in cases/ and the planted faults in faults/ |
| doc/ | the datasheet (rolling frame, slice figures, crossings), one note for each tile bench and for the fill (tile_dc.md, tile_ramp.md, tile_column.md, tile_fill.md), the design review table and the tool's benchmark with its predicted against simulated figures |

Build output goes to build/, which is never committed.

## The sizing tool

The tool is run as `tclsh tool/drs.tcl COMMAND`. `tclsh tool/drs.tcl help` (or `--help`) lists its commands, and `tclsh tool/drs.tcl COMMAND --help` prints the usage of one. It drives ngspice in batch, one thread a run, each run in a folder of its own under the output folder, and it reads back every `name = value` line. A deck that ngspice rejects, prints nothing or prints one name twice, a failed measure, a time-out or a value that is not a number stops the tool with the deck and log named, and that run's folder is kept for you to read. The folder of a good run is deleted. A missing ngspice or a missing kit stops the tool before it writes anything.

| command | does |
| --- | --- |
| `tables --corner tt\|ss\|ff\|all --out DIR ?--short?` | writes the gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt, one CSV per device and corner, each corner from one ngspice process and one load of sky130.lib.spice |
| `lookup --table FILE --column NAME --w W --l L --vds V --vsb V (--gmid G \| --vgs V)` | prints any column of a table at a gm/ID or a VGS, interpolating between grid points, and fails outside the table |
| `size ?--targets FILE? ?--tables DIR? (--out FILE \| --compare FILE)` | measures the threshold spread, sizes every device from design/bgmi.targets.tcl and the full tt tables, and writes the sizes file or holds a committed one to it on the 0.005 um grid |
| `check --corner tt\|ss\|ff\|all ?--targets FILE? ?--sizes FILE? ?--tables DIR? ?--out DIR?` | writes its own decks of the slice schematic, runs them in ngspice and prints each predicted figure beside the simulated one, with the saturation margin of every device of the pixel |

`make tables` writes the full tables of the three corners to build/tables, two corners at a time, and `make test` writes them first. `--short` is the coarse grid that the quick tests use. The columns are W, L, VGS, VDS, VSB, ID, gm, gds, gm/ID, ID/W, gm/gds, VTH, VDSAT, gmb, cgg, cgs, cgd and cdd at the corner's temperature (tt 27 C, ss 85 C, ff -40 C), with the pfet's values given as magnitudes referred to its source, so gmb and the capacitances are positive for both channels. W is the width of one finger, because the kit's models bin on it.

| column | unit | holds | from the BSIM4 outputs |
| --- | --- | --- | --- |
| gmb | S | body transconductance, -dID/dVSB | gmbs |
| cgg | F | total capacitance at the gate | cgg + cgso + cgdo + cgbo |
| cgs | F | gate to source capacitance | cgso - cgs |
| cgd | F | gate to drain capacitance | cgdo - cgd |
| cdd | F | total capacitance at the drain | cdd + cgdo + capbd |

The BSIM4 outputs cgg, cgs, cgd and cdd hold the intrinsic charge model alone, and cgs and cgd are off-diagonal entries of its capacitance matrix, which are normally negative. The tables add the overlap and the drain junction, so each capacitance is what an .ac analysis sees at the terminals. The junction is taken at AD = PD = 0, the kit's default, which the design's netlists keep, so you must add the drain diffusion of your layout to cdd. The drain current noise densities are not in the tables.

| grid | nfet_01v8_lvt, pfet_01v8_lvt | nfet_03v3_nvt |
| --- | --- | --- |
| W (um) | 0.42, 1, 1.5, 2 (nfet); 0.42, 0.6, 1, 2 (pfet) | 0.42, 1 |
| L (um) | 0.35 to 20, 21 points, with every model bin edge | 0.5 to 0.9, 9 points, with 0.599 and 0.6 |
| VGS (V) | 0 to 1.2 in 25 mV | -0.3 to 1.2 in 25 mV |
| VDS (V) | 0.05 to 1.2, 12 points, 50 mV apart up to 0.3 V | the same |
| VSB (V) | 0, 0.2, 0.4 | the same |

A lookup interpolates the logs of ID, gm, gds and gmb, so that weak inversion and the knee above VDSAT follow the device, and the capacitances as plain values per um of W with the same weights. Along VGS it takes a cubic through four neighbours. In L (on a log scale), VDS (on a log scale) and VSB it takes a cubic Hermite curve whose slopes come from the points on either side, except at an edge of the kit's model bins, where the slope is taken from the bin's own side. W is weighed linearly on a log scale between the widths of the grid, which crosses model bins, so W is exact only at the grid's widths. The nfet_03v3_nvt current steps by up to a factor of ten at L = 0.6 um, where two of its bins meet, and an L between 0.599 um and 0.6 um takes the lower bin's curve.

The reader holds a table to the grid named in its first line: it fails on an unknown device, corner, temperature or grid, on a missing or repeated row, on a curve off the grid or one that lacks a VGS point, and on an ID, gm, gds, gmb or capacitance that is not above zero, since the kit's models give every one of them above zero on the whole grid. doc/sizing_tool.md gives the tables' size and time and their agreement with an .op between grid points.

## The cells

| cell | contents | size |
| --- | --- | --- |
| bgmi_pixel | one pixel with its bump pad and its guard ring | 30 x 30 um |
| bgmi_rowhalf | the replica of MA1 and the flipped voltage follower that make VZ, the bias branch that makes VBP, VCP, VCN, VBN and VCASN from IBIAS, and the inverter that makes the row's SEL from SELB | 40 x 30 um |
| bgmi_slice | one row half and one pixel, wired as in the tile, the cell of the mismatch rows | 70 x 30 um |
| bgmi_tile | 8 row halves on the left, each driving a row of 8 pixels | 280 x 240 um |

The tile holds 1,680 transistors and 136 MIM capacitors, counted in sign-off's extracted netlist of `signoff run signoff/bgmi.toml` on commit ec0c654 (the two fingers of each select switch count as two). Its ports are IN_r_c on the pads, COL_c on metal2 at the top edge, SELB_r, RSTB_r and IBIAS_r on metal3 at the left edge, and VCOM, VRST, VDD and VSS on the row halves' metal2 straps at the top edge. INT stays inside the tile.

The row half is sized for the tile's 8 pixels. The follower's sink carries about 0.7 nA for each pixel plus 1.2 nA, and for a row of N pixels it is widened to 0.42 um x N/8 so that its gate stays at the same level. The follower's loop is compensated at FX by CFX, a 10 x 10 um MIM, which makes FX the dominant pole. IBIAS is 10 nA, drawn into the IBIAS port.

`make guard-ring` runs `tool/guard_ring.py` on the pixel, the slice and the tile. For every instance of bgmi_pixel it checks that a closed ring of p+ tap surrounds every gate of the pixel and that the ring is joined to the VSS label, names each pixel that fails with the place where its ring is open, and fails on a missing or unreadable GDS.

## The pixel

| port | meaning |
| --- | --- |
| IN | detector input, on the met5 bump pad |
| INT | integrator node, brought out so that a bench can hold it |
| COL | column line |
| SEL | row select, active high, made from SELB by the row half |
| RSTB | reset, active low |
| VZ, VBP, VCP, VCN, VBN, VCASN | row lines from the row half |
| VRST | reset level |
| VDD, VSS | supplies |

The follower MSF has its drain on VDD. The row-select switch MSEL, a native nfet_03v3_nvt of 8 / 0.9 um, joins its source to COL while SEL is high. While the row is unselected, MSPU, a small pfet_01v8, holds MSF's source at VDD, so that MSF is off and the steps of COL, as the other rows of the column are read and reset, do not reach INT through MSF's gate. Note that an unselected pixel still passes a leakage current from VDD into COL through MSPU and the off switch. It does not depend on the pixel's own signal, and it rises steeply as COL falls: at ss and 85 C one pixel passes 0.19 nA at COL = 0.35 V and 34 nA at 0.2 V (benches/dev/msel_leak.cir).

The layout is 30 x 30 um. The row lines run across the bottom of the cell on metal3, outside the footprint of the MIM plates, so that the switched lines RSTB and SEL never pass under a plate. CINT (cap_mim_m3_1, 23 x 20 um) has its bottom plate on INT and its metal4 top plate on VSS, which shields INT from the pad. The compensation capacitor CC (cap_mim_m3_2, 19 x 19 um) is stacked above it, with its metal4 bottom plate on VSS and its metal5 top plate on AOUT. A metal2 sheet on VSS under CINT's bottom plate screens INT from the mirror's gate line DIN and from the inner nodes of the mirror's stacks, which stay on li below it. A metal4 sheet on VSS covers the pad, the stacks of IN and AOUT and the plates, and stops short of the row lines right of the pad, so that the tile meets the kit's density ceiling of 60 % on metal2 to metal4 (doc/tile_fill.md). CINT is drawn by the kit's generator and then cut back to its plate, because INT reaches the bottom plate on metal3 from the left and the generator's contact strip on the right would hold metal3 over that ceiling. A closed ring of p+ tap on VSS surrounds all devices. It is inset 0.315 um from the cell edge so that the implants of two abutted pixels keep their spacing, and its li runs out to the cell's edges so that abutted cells share VSS on metal.
