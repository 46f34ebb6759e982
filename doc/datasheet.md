# BGMI pixel datasheet

The pixel integrates its detector current on CINT for exactly 50 us and is read through its native source follower onto the column line. The rows of a tile run a rolling frame, so that every pixel integrates for the same time and no row waits for the others to be read.

## Rolling frame

Each column is shared by the 8 rows of the tile, and the rows take turns on it in slots of 6.7 us, so the frame lasts 53.6 us. During its slot a row is selected (SELB low, so that the row half drives SEL high) and the column's 0.5 uA sink is on. The row is read, reset and released inside its own slot, in this order.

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

RSTB is released only while its row is selected and COL has settled at the pixel's own reset level. With the earlier pixel a reset that ended while another row drove COL took that row's level through the follower's gate (case 2 in the design review table). The present pixel turns its follower off while the row is unselected, and the sequence is kept.

Do not reset every row at once and read them in turn. The later rows then integrate longer, and at the low MIM corner their INT runs under the mirror's floor (case 1 of the design review table).

## Slice figures

These figures come from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21, on sign-off's extracted slice (one row half and one pixel). The corner rows run at tt (27 C, 1.2 V), ss (85 C, 1.14 V) and ff (-40 C, 1.26 V), and the mismatch rows over sign-off's seeds 1 to 40 at tt.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| iflat, change of the integration current from INT = 0.95 V to 0.45 V | at most 0.1 % | 0.039 % | 0.032 % | 0.057 % |
| col_inl, linearity of COL over the window | at most 0.1 % | 0.033 % | 0.038 % | 0.046 % |
| reset_mv, INT at the window's start against a long reset | at most 1 mV | 0.0053 mV | 0.0057 mV | 0.0051 mV |

| row | limit | over 40 samples |
| --- | --- | --- |
| fpn, sigma over mean of the full-scale output on COL | at most 2 % | 1.64 % |
| inl_mc | at most 0.1 % | worst 0.056 % |
| swing_mc | at least 0.4 V | least 0.479 V, mean 0.499 V |
| rin_mc | at most 10 kohm | worst 3.19 kohm |
| ipix_mc | at most 1 uA | worst 0.166 uA |
| bias_err_mc | at most 20 mV | worst 8.08 mV, offset sigma 3.04 mV, mean -0.94 mV |

A second set of seeds (`signoff run signoff/bgmi.toml --only spec --seed 1001` on commit 4eacd66 of 2026-12-21, whose circuits and layouts are those of ec0c654) gives fpn 1.44 %, inl_mc 0.056 %, swing_mc 0.485 V, rin_mc 4.65 kohm, ipix_mc 0.163 uA and bias_err_mc 11.11 mV, with an offset sigma of 3.88 mV and a mean of -2.51 mV. On commit 684536c, with the earlier select switch and the first seeds, fpn was 1.37 % and bias_err_mc 15.97 mV. The devices that set both are unchanged, and adding devices to the pixel gives every instance a new mismatch draw, so these sets of 40 samples show the spread of the estimate itself.

The same benches print the tile's figures on the slice too. At tt, ss and ff INL is 0.054 %, 0.046 % and 0.058 %, the swing 0.500 V at each corner, Rin 2.25, 2.87 and 1.88 kohm, and the bias error 0.93, 1.53 and 0.50 mV.

## Tile figures

The tile rows come from the tile benches on sign-off's extracted 8x8 tile with its fill: benches/tile_dc.cir, benches/tile_ramp.cir with the three mismatch samples of fpn22 at tt, and benches/tile_column.cir, all from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21. A pixel is numbered 8 times its row plus its column.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| rin, worst pixel | at most 10 kohm | 2.241 kohm (row 4, column 4) | 2.862 kohm (row 3, column 5) | 1.879 kohm (row 5, column 4) |
| bias_err, worst pixel | at most 20 mV | 0.220 mV (row 1, column 2) | 0.585 mV (row 6, column 0) | 0.048 mV (row 1, column 7) |
| inl, worst pixel | at most 0.1 % | 0.061 % (pixel 2) | 0.046 % (pixel 30) | 0.078 % (pixel 0) |
| swing, least pixel | at least 0.4 V | 0.5005 V (pixel 7) | 0.5007 V (pixel 7) | 0.5005 V (pixel 7) |
| ipix | at most 1 uA | 0.084 uA | 0.084 uA | 0.084 uA |
| col_xtalk, worst column | at most 0.5 mV | 0.0010 mV (column 5) | 0.0011 mV (column 5) | 0.0009 mV (column 3) |
| col_xtalk_seq, worst column | at most 0.5 mV | 0.0013 mV (column 0) | 0.0010 mV (column 5) | 0.0028 mV (column 0) |

| sample at tt | fpn22 (at most 2 %) | inl | swing | ipix |
| --- | --- | --- | --- | --- |
| 1 | 1.287 % | 0.065 % (pixel 9) | 0.4854 V (pixel 52) | 0.0843 uA |
| 2 | 1.641 % | 0.064 % (pixel 45) | 0.4854 V (pixel 63) | 0.0847 uA |
| 3 | 1.309 % | 0.065 % (pixel 26) | 0.4844 V (pixel 42) | 0.0846 uA |

The CI run of commit 7bfd384, whose tile ramp takes steps of up to 100 ns (doc/tile_ramp.md), gave INL 0.0605 %, 0.0455 % and 0.0778 % at tt, ss and ff, fpn22 1.287 %, 1.642 % and 1.310 % over the samples, and every other tile row within one unit of the last digit printed above.

The same command with `--seed 1001` gives fpn22 1.412 %, 1.543 % and 1.404 %, INL 0.069 % at most and a swing of 0.480 V at least over its three samples.

fpn22 is the pixel FPN by equation (2.2) of "Readout Integrated Circuit for Infrared Detector Array" over the 64 pixels. The stretch row linearity_9998 reads the same figure as inl against 0.02 % and is not met, because the slice alone reads 0.046 % to 0.058 %.

The margins are 0.022 % of full scale on inl (at ff), 0.084 V on the swing in the worst sample, 0.36 % on fpn22 in the worst sample, 7.1 kohm on Rin and 19.4 mV on the bias error. The column rows read a few microvolts against 0.5 mV.

Each unselected pixel holds its follower's source at VDD, so the steps of COL, as the other rows of the column are read and reset, no longer reach INT. With the earlier pixel, whose follower stayed joined to COL, the tile's INL was 0.130 % to 0.169 %, three times the slice's. On the present pixel, benches/dev/col_steps.cir, the slice ramp with COL pulled to 0.45 V and 0.86 V in turn in each of the other rows' slots, reads 0.055 % at tt against 0.054 % for the slice alone (`signoff sim signoff/crossings.toml col_steps --corner tt --samples 0` and `signoff sim signoff/bgmi.toml slice_ramp --corner tt,ss,ff --samples 0` on the pixel of commit ec0c654, 2026-12-21).

The tile is filled by layout/bgmi_fill.tcl and layout/bgmi_fill.py before sign-off, and it passes the kit's density deck (doc/tile_fill.md). Magic's extraction treats the fill as a screen, which lowers the extracted capacitance of DIN by about 13 % and of INT by about 3 %, while real floating fill adds capacitance to DIN. The rows above are taken on Magic's netlist of the filled tile.

## Crossings

The crossings run the slice benches outside CI, with `signoff sim signoff/crossings.toml slice_ramp --corner NAME --samples 0` (and `slice_dc` for the temperature crossings), on the extracted slice of commit 4eacd66 of 2026-12-21, whose circuits and layouts are those of ec0c654. The MIM corners set the kit's resistors and capacitors both high or both low.

| corner | INL | swing | col_inl | reset_mv |
| --- | --- | --- | --- | --- |
| ss, -40 C, 1.14 V | 0.053 % | 0.499 V | 0.055 % | 0.039 mV |
| ff, 85 C, 1.14 V | 0.049 % | 0.500 V | 0.075 % | 0.0047 mV |
| tt, MIM high | 0.052 % | 0.449 V | 0.019 % | 0.0056 mV |
| tt, MIM low | 0.054 % | 0.559 V | 0.055 % | 0.0051 mV |
| ss, MIM high | 0.046 % | 0.449 V | 0.046 % | 0.0076 mV |
| ss, MIM low | 0.036 % | 0.559 V | 0.053 % | 0.0049 mV |
| ff, MIM high | 0.056 % | 0.449 V | 0.032 % | 0.0053 mV |
| ff, MIM low | 0.060 % | 0.559 V | 0.066 % | 0.0049 mV |

At ss, -40 C and 1.14 V the slice dc bench gives Rin 1.92 kohm, a bias error of 0.13 mV and iflat 0.047 %. At ff, 85 C and 1.14 V it gives 5.26 kohm, 2.23 mV and 0.054 %. The swing has its least margin at the MIM high corner, 0.449 V against 0.4 V, and INT ends lowest at the MIM low corner, near 0.39 V. col_inl has its least margin at ff, 85 C and 1.14 V, 0.075 % against 0.1 %, where the select switch's resistance and leakage are highest.
