# Tile fill

The 8x8 tile (280 x 240 um) is the finished block, so it is the only cell that carries fill. The pixel, the row half and the slice are drawn and checked without fill and without density rules. The tile's density rules are turned on in signoff/bgmi.toml with `density = true` on its `[[cell]]` entry.

## Drawing the fill

`make layout` draws the tile with layout/bgmi_tile.tcl and then fills it in two steps:

1. layout/bgmi_fill.tcl reads the tile into Magic, flattens it and writes the pattern of the PDK's `wafflefill()` output style to build/layout/bgmi_tile_fill.gds. That style is the kit's own fill generator, so every square has the kit's size and spacing from the drawn shapes.
2. layout/bgmi_fill.py keeps the squares allowed by the table below, places them in the cell bgmi_tile_fill at the origin of bgmi_tile and writes build/layout/bgmi_tile.gds again. It prints each layer's density over the tile as it runs.

If either step fails, the tile's GDS is deleted, so an unfilled tile is never signed off by mistake. The fill is drawn on the fill datatype (28) of each layer. It is floating and touches no drawn shape, so LVS does not see it.

| layer | fill | clearance |
| --- | --- | --- |
| diff (23/28) | kit pattern | the kit's rules (0.5 um from diff and poly, n-well guard band) |
| poly | none | the kit has no poly density rule |
| li (56/28), met1 (36/28) | kit pattern | the kit's rules, and 1 um from any MIM plate that the metal2 shield does not cover and from any metal5 not over the metal4 sheet |
| met2, met3, met4 | none | these layers are over the density ceiling before any fill |
| met5 (59/28) | kit pattern | 3 um from every metal5 shape and from the capm and capm2 plates |

The MIM plates and CINT's shield must see no new metal between or over them, because any added capacitance on INT changes the integration gain. No fill is drawn on met2, met3 or met4, so nothing is added between the shield and CINT's bottom plate or around either plate. Met5 fill keeps 3 um from the plate edges, which is the waffle style's own coarse spacing from metal5, so no met5 fill lies over a plate or a bump pad. Right of the bump pad the pixel's metal4 VSS sheet stops at CINT's footprint, so met5 fill may lie over the row lines there. It is floating and no pixel node but the row lines is near it. Li and met1 fill lie below the metal2 shield, which screens CINT's bottom plate. The shield has holes at the AOUT and INT via stacks and the VCASN drop, and the metal4 sheet has holes at the IN and AOUT stacks. Fill keeps 1 um from these openings, and a shield edge counts as open for its outer 0.5 um.

## Density rules

Signoff runs the kit's KLayout density deck (libs.tech/klayout/drc/met_min_ca_density.lydrc) on every cell with `density = true`. The deck bounds each layer from above over the whole cell (li and met1 to met4 at 60 %, met5 at 76 %) and has no minimum and no windows. Magic's check_density.py in the PDK also holds 700 um windows, stepped by 70 um, to a band, but it refuses a layout smaller than one window. For the tile the band is therefore a guide only, because the tile shares each window with its neighbours on the die.

| layer | drawn | filled | deck ceiling | window band | deck result |
| --- | --- | --- | --- | --- | --- |
| diff | 33.7 % | 35.8 % | none | 33 to 57 % | not checked |
| poly | 38.1 % | 38.1 % | none | none | not checked |
| li | 15.0 % | 19.1 % | 60 % | 35 to 60 % | passes |
| met1 | 5.4 % | 38.6 % | 60 % | 35 to 60 % | passes |
| met2 | 58.5 % | 58.5 % | 60 % | 35 to 60 % | passes |
| met3 | 58.5 % | 58.5 % | 60 % | 35 to 60 % | passes |
| met4 | 57.8 % | 57.8 % | 60 % | 35 to 60 % | passes |
| met5 | 37.0 % | 41.7 % | 76 % | 45 to 76 % | passes |

The filled figures are the deck's own (`signoff run signoff/bgmi.toml`, log build/signoff/bgmi/drc/bgmi_tile/density.log, which prints each layer's clear area, so 0.415 there is 58.5 % of metal) on commit ec0c654 of 2026-12-21, and the drawn ones are printed by layout/bgmi_fill.py in the same build. The tile passes the kit's KLayout deck and Magic's full rules with its fill.

Li stays below the band because diff and poly leave little room for li fill, and met5 stays below it because of the clearance from the plates. Neither is checked by the deck.

## Metal2 to metal4

Fill cannot lower a density, so the drawn pixel itself must stay under the ceiling on metal2 to metal4, which no fill reaches. The pixel keeps its metal4 VSS sheet only over the bump pad, under the AOUT strap and over CINT's footprint, with a strap to the VSS drop, and leaves the row lines right of the pad open. The metal2 shield is open left of CINT's plate above the AOUT strap, where no node lies below it. The row lines are 0.30 um wide, the metal3 minimum, and CINT's generated bottom-plate contact strip is cut off after the kit's generator draws the capacitor, because INT reaches the bottom plate on metal3 from the left. The merged areas of the pixel and the row half (64 and 8 of them in the tile) are:

| layer | pixel | row half | tile |
| --- | --- | --- | --- |
| met2 | 603.7 um² | 85.5 um² | 58.5 % |
| met3 | 582.3 um² | 251.3 um² | 58.5 % |
| met4 | 593.7 um² | 103.4 um² | 57.8 % |

Before these changes the tile held 61.8 %, 61.3 % and 83.2 % (commit 76c420e), because the metal4 sheet covered 95.7 % of the pixel. The table compares the wiring capacitance that Magic extracts on the pixel of commit 141fd93, before the select switch was moved and the metals were thinned, with the pixel of commit 4eacd66, which has both changes. Each pixel was flattened and extracted alone with `ext2spice cthresh 0`, in scratch runs outside the repository and CI. The capacitance of the devices themselves, CINT's included, is not in these figures.

| pair | commit 141fd93 | commit 4eacd66 |
| --- | --- | --- |
| INT to the select line (SELB, now SEL) | 0.077 fF | 0.229 fF |
| INT to RSTB | 0.110 fF | 0.145 fF |
| INT to COL | 0.212 fF | 0.128 fF |
| INT to AOUT | 0.272 fF | 0.332 fF |
| INT to IN | 0.286 fF | 0.183 fF |
| INT to DIN | 0.007 fF | 0.006 fF |
| INT to VSS | 98.68 fF | 91.25 fF |
| IN to the select line | 0.003 fF | 0.209 fF |
| IN to RSTB | 0.009 fF | 0.014 fF |
| IN to COL | 0.057 fF | 0.158 fF |
| IN to AOUT | 1.050 fF | 1.016 fF |
| DIN to IN | 0.061 fF | 0.058 fF |
| DIN to AOUT | 0.117 fF | 0.117 fF |

The thinner shield, sheet and contact strip take 7.4 fF of wiring off INT, about 0.7 % of the integration capacitance, which accounts for most of the rise of the swing from 0.495 V to 0.501 V. The new select wiring, which runs from the SEL track up to MSEL's gate beside the follower, adds about 0.2 fF from SEL to both INT and IN, and 0.1 fF from COL to IN. Each select edge then moves about 0.25 fC, against 500 fC of full scale, always at the same points of the frame. These couplings are in the extracted tile on which every row was run again (doc/datasheet.md).

## Effect on the extracted netlist

The table gives the capacitance that Magic extracts on one pixel's INT and DIN nets (pixel row 3, column 3, every capacitor on the net summed), before and after the fill. It comes from `signoff extract signoff/bgmi.toml bgmi_tile` on commit 76c420e, with the tile drawn without fill and with it, on the pixel of that commit, before the select switch was moved and the metals were thinned. It has not been repeated on the present pixel.

| net | unfilled | filled | change |
| --- | --- | --- | --- |
| INT (int_3_3) | 104.24 fF | 101.14 fF | -3.0 % |
| DIN (xpix3_3_din) | 26.73 fF | 23.27 fF | -12.9 % |
| whole tile (bgmi_tile.wiring_fF, `--only pex`) | 20,147 fF | 19,527 fF | -3.1 % |

Note that these changes are caused by Magic's extraction, not by the fill. Magic reads the fill layers as screens between li and metal2 but gives the fill no capacitance of its own, so the extracted parasitics fall. Real floating fill adds capacitance. To bound it, one pixel with its share of the fill was extracted with the fill drawn as ordinary metal. The result is below, with floating fill estimated as each fill piece's coupling in series with the rest of its capacitance. This scratch extraction is not part of the repository or of CI.

| net | unfilled | floating fill | fill tied to ground |
| --- | --- | --- | --- |
| INT | 102.78 fF | 102.74 fF | 102.77 fF |
| DIN | 26.65 fF | 34.25 fF | 35.80 fF |

INT sees no change, because the shield and the metal4 sheet screen it from every fill square. DIN gains about 7.6 fF from the met1 fill above its li line. That is small against the gate capacitance of the eight mirror devices on DIN (160 um² of thin-oxide gate, over 1 pF), but the tile's benches run on Magic's netlist and so see DIN 3.5 fF lower instead. The slice is not filled, so the slice's benches are unchanged.
