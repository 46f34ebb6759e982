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
| diff | 32.7 % | 35.1 % | none | 33 to 57 % | not checked |
| poly | 37.3 % | 37.3 % | none | none | not checked |
| li | 14.8 % | 19.1 % | 60 % | 35 to 60 % | passes |
| met1 | 5.3 % | 38.9 % | 60 % | 35 to 60 % | passes |
| met2 | 61.8 % | 61.8 % | 60 % | 35 to 60 % | fails (m2.pd.1d) |
| met3 | 61.3 % | 61.3 % | 60 % | 35 to 60 % | fails (m3.pd.1d) |
| met4 | 83.2 % | 83.2 % | 60 % | 35 to 60 % | fails (m4.pd.1d) |
| met5 | 37.0 % | 41.7 % | 76 % | 45 to 76 % | passes |

The filled figures are the deck's own (`signoff run signoff/bgmi.toml --only drc`, log build/signoff/bgmi/drc/bgmi_tile/density.log) on commit 76c420e, and the drawn ones are printed by layout/bgmi_fill.py in the same build. The tile passes the kit's KLayout deck and Magic's full rules with its fill.

Li stays below the band because diff and poly leave little room for li fill, and met5 stays below it because of the clearance from the plates. Neither is checked by the deck.

## Metal2 to metal4 over the ceiling

The drawn pixel alone used to put met2, met3 and met4 over the 60 % ceiling, and fill cannot lower a density. The pixel now keeps its metal4 VSS sheet only over the bump pad, under the AOUT strap and over CINT's footprint, with a strap to the VSS drop, and leaves the row lines right of the pad open. The metal2 shield is open left of CINT's plate above the AOUT strap, where no node lies below it, and the row lines are 0.30 um wide, the metal3 minimum. The merged areas, from the pixel and the row half (64 and 8 of them in the tile), are:

| layer | pixel | row half | tile, projected | tile, drawn by bgmi_fill.py |
| --- | --- | --- | --- | --- |
| met2 | 602.2 um² | 80.8 um² | 58.3 % | 58.2 % |
| met3 | 601.9 um² | 251.4 um² | 60.3 % | 60.2 % |
| met4 | 603.4 um² | 103.4 um² | 58.7 % | 58.6 % |

Met3 is still over the ceiling. CINT's bottom plate, with the generator's bottom-plate contact strip beside it, is 507 um² of the pixel's met3 and the row lines are most of the rest, so the row half or CINT's contact strip must give up the last 0.3 %.

## Effect on the extracted netlist

The table gives the capacitance that Magic extracts on one pixel's INT and DIN nets (pixel row 3, column 3, every capacitor on the net summed), before and after the fill. It comes from `signoff extract signoff/bgmi.toml bgmi_tile` on commit 76c420e, with the tile drawn without fill and with it.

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
