# BGMI pixel datasheet

The pixel integrates its detector current on CINT for exactly 50 us and is read through its native source follower onto the column line. The rows of a tile run a rolling frame, so that every pixel integrates for the same time and no row waits for the others to be read.

## Rolling frame

Each column is shared by the 8 rows of the tile, and the rows take turns on it in slots of 6.7 us, so the frame lasts 53.6 us. During its slot a row is selected (SELB low) and the column's 0.5 uA sink is on. The row is read, reset and released inside its own slot, in this order.

| event, counted from the start of the row's slot | time |
| --- | --- |
| SELB falls, the column sink turns on | 0 |
| read of the signal level on COL, 50 us after the row's last release | 3.0 us |
| RSTB falls, right after the read | 3.0 us |
| RSTB rises, the integration window starts | 6.6 us |
| SELB rises, the column sink turns off | 6.7 us |
| next read of the row | 56.6 us |

| quantity | value | why |
| --- | --- | --- |
| integration window | 50.0 us, from the rise of RSTB to the read | sets the full-scale swing with CINT and 10 nA |
| reset | 3.6 us | at most 5 us, so that the read and the reset fit in the slot |
| settling before the read | 3.0 us | COL may have to fall by 0.45 V, and the 0.5 uA sink slews a 2 pF column at 0.25 V/us |
| slot | 6.7 us | (50 us + 3.6 us) / 8 |

RSTB is released only while its row is selected and COL has settled at the pixel's own reset level. A pixel whose reset ends while another row drives COL takes that row's level through the follower's gate capacitance (see case 2 in the design review table).

Do not reset every row at once and read them in turn. The later rows then integrate longer, and at the low MIM corner their INT runs under the mirror's floor (case 1 of the design review table).

## Slice figures

These figures come from `signoff run signoff/bgmi.toml` on commit 684536c of 2026-12-20, on sign-off's extracted slice (one row half and one pixel). The corner rows run at tt (27 C, 1.2 V), ss (85 C, 1.14 V) and ff (-40 C, 1.26 V), and the mismatch rows over seeds 1 to 40 at tt.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| iflat, change of the integration current from INT = 0.95 V to 0.45 V | at most 0.1 % | 0.039 % | 0.032 % | 0.057 % |
| col_inl, linearity of COL over the window | at most 0.1 % | 0.038 % | 0.033 % | 0.051 % |
| reset_mv, INT at the window's start against a long reset | at most 1 mV | 0.0014 mV | 0.0001 mV | 0.0018 mV |

| row | limit | over 40 samples |
| --- | --- | --- |
| fpn, sigma over mean of the full-scale output on COL | at most 2 % | 1.37 % |
| inl_mc | at most 0.1 % | worst 0.049 % |
| swing_mc | at least 0.4 V | least 0.482 V, mean 0.495 V |
| rin_mc | at most 10 kohm | worst 3.41 kohm |
| ipix_mc | at most 1 uA | worst 0.166 uA |
| bias_err_mc | at most 20 mV | worst 15.97 mV, sigma 4.18 mV, mean -0.84 mV |

A second set of 40 seeds (`signoff run signoff/bgmi.toml --only spec --seed 1001` on commit 5f4ff24, whose circuits and layouts are those of 684536c) gives fpn 1.48 %, inl_mc 0.052 %, swing_mc 0.477 V, rin_mc 4.02 kohm, ipix_mc 0.162 uA and bias_err_mc 9.83 mV, with a bias error sigma of 3.58 mV.

The same benches print the tile's figures on the slice too. At tt, ss and ff INL is 0.044 %, 0.037 % and 0.058 %, the swing 0.496 V at each corner, Rin 2.25, 2.87 and 1.88 kohm, and the bias error 0.93, 1.53 and 0.50 mV.

## Tile figures

The tile rows come from the tile benches on sign-off's extracted 8x8 tile without fill: benches/tile_dc.cir (commit 0040e6c, `signoff run signoff/bgmi.toml --only spec`), benches/tile_ramp.cir (commit fdfd124, `signoff sim signoff/bgmi.toml ramp --corner tt,ss,ff` and the three mismatch samples of fpn22 at tt) and benches/tile_column.cir (commit d25eb09, `signoff sim signoff/bgmi.toml column --corner tt,ss,ff`), all of 2026-12-21. A pixel is numbered 8 times its row plus its column.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| rin, worst pixel | at most 10 kohm | 2.242 kohm (row 1, column 7) | 2.863 kohm (row 4, column 1) | 1.879 kohm (row 3, column 5) |
| bias_err, worst pixel | at most 20 mV | 0.220 mV | 0.585 mV | 0.048 mV |
| inl, worst pixel | at most 0.1 % | 0.148 % (pixel 56), not met | 0.130 % (pixel 0), not met | 0.169 % (pixel 56), not met |
| swing, least pixel | at least 0.4 V | 0.495 V | 0.495 V | 0.495 V |
| ipix | at most 1 uA | 0.084 uA | 0.084 uA | 0.084 uA |
| col_xtalk, worst pixel | at most 0.5 mV | 0.018 mV (row 2, column 7) | 0.020 mV | 0.018 mV |
| col_xtalk_seq, worst pixel | at most 0.5 mV | 0.0026 mV | 0.0044 mV | 0.0014 mV |

fpn22, the pixel FPN by equation (2.2) of "Readout Integrated Circuit for Infrared Detector Array" over the 64 pixels, is 1.11 %, 1.45 % and 1.30 % over the three mismatch samples at tt, against at most 2 %. The stretch row linearity_9998 reads the same figure as inl against 0.02 % and is not met.

INL on the tile is about three times the slice's (0.044 %, 0.037 % and 0.058 %), and the row stands in signoff/pending. At tt every pixel lies between 0.143 % and 0.148 %, and the three mismatch samples give 0.162 % to 0.174 %. In the rolling frame COL moves by about 0.41 V twice in each of the other seven rows' slots, and each unselected pixel's follower couples COL into its INT through MSF's gate (2.1 fF to 2.8 fF, case 2 of the design review table). Against about 1 pF on INT each step is about 1 mV, or 0.2 % of the swing, and the samples of INT, 2.5 us apart, land on different points of that 6.7 us pattern. The slice bench, with one pixel on its column, cannot show it. benches/dev/col_steps.cir runs the slice ramp with COL pulled to 0.45 V and 0.86 V in turn in each of the other rows' slots while the pixel is unselected, and INL rises from 0.044 % to 0.130 % at tt on the extracted slice (`signoff sim signoff/crossings.toml col_steps --corner tt --samples 0` on commit d60bb76 of 2026-12-21). The column steps alone account for most of the tile's INL. The read itself takes INT only at the release and at the read, when COL carries the pixel's own level, so the steps move the intermediate samples of INT more than the output. The row is defined on those samples, so it stays unmet until the pixel keeps COL away from INT, for example with a switch between MSF's source and COL or a shield between MSF's gate and source wiring.

The tile is filled by layout/bgmi_fill.tcl and layout/bgmi_fill.py before sign-off (doc/tile_fill.md), and its density check fails on metal2, metal3 and metal4, which the pixel covers above the kit's 60 % before any fill. The figures above were taken before the fill. The fill changes the extracted capacitance of INT by -3 % and of DIN by -13 % in Magic's extraction, which treats the fill as a screen, so the rows were not run again after the fill.

## Crossings

The crossings run the slice benches outside CI, with `signoff sim signoff/crossings.toml slice_ramp --corner NAME --samples 0` (and `slice_dc` for the temperature crossings), on the extracted slice of commit 684536c of 2026-12-20. The MIM corners set the kit's resistors and capacitors both high or both low.

| corner | INL | swing | col_inl | reset_mv |
| --- | --- | --- | --- | --- |
| ss, -40 C, 1.14 V | 0.040 % | 0.496 V | 0.058 % | 0.033 mV |
| ff, 85 C, 1.14 V | 0.056 % | 0.496 V | 0.046 % | 0.0014 mV |
| tt, MIM high | 0.045 % | 0.446 V | 0.024 % | 0.0008 mV |
| tt, MIM low | 0.044 % | 0.555 V | 0.058 % | 0.0019 mV |
| ss, MIM high | 0.038 % | 0.446 V | 0.019 % | 0.0023 mV |
| ss, MIM low | 0.038 % | 0.555 V | 0.060 % | 0.0009 mV |
| ff, MIM high | 0.057 % | 0.446 V | 0.037 % | 0.0014 mV |
| ff, MIM low | 0.059 % | 0.555 V | 0.071 % | 0.0023 mV |

At ss, -40 C and 1.14 V the slice dc bench gives Rin 1.92 kohm, a bias error of 0.13 mV and iflat 0.047 %. At ff, 85 C and 1.14 V it gives 5.27 kohm, 2.23 mV and 0.054 %. The swing has its least margin at the MIM high corner, 0.446 V against 0.4 V, and INT ends lowest at the MIM low corner, near 0.40 V.
